set clk_period 125.0
set io_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_input_delay -clock clk -max $io_budget [get_ports pd]
set_input_delay -clock clk -min 0.0 [get_ports pd]
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# pd is asynchronous. While it is high clk_run and gclk are held low, and at the
# first gated edge after its release only the synchroniser's first flop changes,
# so no hold or removal check from pd is real.
set_false_path -hold -from [get_ports pd]

# pd stops clk at u_clk_stop at any phase by design, so no clock gating check
# is inferred there. Synthesis reads this file with an SDC reader that has no
# such command; OpenSTA, which times the routed layout, has it.
if {[info commands set_disable_inferred_clock_gating] ne ""} {
  set_disable_inferred_clock_gating [get_cells u_clk_stop]
}
