* sequencer_cosim: the wake-up sequencer's RTL (rtl/sequencer.sv) run by
* Icarus Verilog inside ngspice 45's d_cosim, with real kit-cell output edges.
*
* Port order:  clk pd en_bias boost en_loop rel_clamp park rdy VDD VSS
*
* The .vvp path. d_cosim hands sim_args to Icarus as they stand, so a
* relative path is taken from the folder ngspice runs in, and the sign-off
* tool runs each deck in a folder of its own and puts the project root in for
* $ROOT in the deck file only, not in the files the deck includes. So this
* file holds no path and no d_cosim .model: the A-device below names the model
* "sequencer_vvp", and the deck that includes this file defines it at its top
* level, where $ROOT is substituted. ngspice looks a model up from the
* subcircuit outwards, so a top-level .model serves an A-device inside a
* subcircuit (the pattern of ngspice's own d_cosim examples, where 555.cir
* holds the .model and the shared file the A-device). Every bench that uses
* this subcircuit must contain, at its top level:
*
*   .include $ROOT/spice/sequencer_cosim.spice
*   .model sequencer_vvp d_cosim simulation="ivlng" delay=0.1n
*   + sim_args=["$ROOT/build/seq/sequencer.vvp"]
*
* (build/seq/sequencer.vvp is made by "make -f rtl/seq.mk seq"; d_cosim's
* own output delay defaults to 1 ns, hence delay=0.1n.)
*
* Tested with ngspice 45 and Icarus 13:
*  * d_cosim inside this subcircuit with the model at the deck's top level:
*    works (benches/seq_try.sp); the RTL's edges land within 0.3 ns of the
*    synthesised transistor netlist's.
*  * the .model inside an included file with a relative sim_args, ngspice run
*    from another folder: Icarus prints "sequencer.vvp: Unable to open input
*    file", d_cosim only warns ("mismatched XSPICE/co-simulator input counts:
*    2/0") and the simulation runs on with every output stuck at 0. A bench
*    must therefore check that its events happen (seq_try does).
*  * two d_cosim/ivlng instances in one circuit: Icarus says "This VVP
*    simulation has already run and can not be reused" and ngspice crashes
*    (segmentation fault). libvvp holds one simulation per process: one
*    sequencer_cosim instance per ngspice run.
*  * Icarus starts the inputs at 0 and takes pd = 1 from SPICE at time 0 as
*    an edge, so the flops are reset from the start (in a plain Icarus bench,
*    "logic pd = 1'b1;" makes no edge and leaves the flops at X: drive pd
*    from an initial block or after time 0).

* Inside the subcircuit:
*  * inputs: adc_bridge against mid-supply, (V(VDD)+V(VSS))/2, made by an
*    ideal VCVS so that it draws nothing from VDD and follows the supply
*    over 1.08 to 1.32 V; bridge delays 0.1 ns instead of the 1 ns default.
*  * outputs: dac_bridge (0/1, 0.1 ns edges) scaled to the rails by a
*    B-source, then one sg13g2_buf_1 per output on VDD/VSS, so the analog
*    circuit sees a kit-cell edge and a kit-cell drive, and VDD carries the
*    buffers' switching charge. The input of each buffer sits exactly at a
*    rail, so its static current is the cell's leakage only.
*  * no kit load on clk and pd (the bridges draw nothing); the RTL itself
*    draws nothing from VDD.

.subckt sequencer_cosim clk pd en_bias boost en_loop rel_clamp park rdy VDD VSS

* Mid-supply threshold for both inputs.
emid mid VSS VDD VSS 0.5

* Analog inputs to digital: above mid-supply is 1.
ain [%vd(clk mid) %vd(pd mid)] [d_clk d_pd] seq_cosim_adc
.model seq_cosim_adc adc_bridge (in_low=0 in_high=0
+ rise_delay=0.1n fall_delay=0.1n)

* The RTL: one input vector (clk pd), one output vector, in the order of the
* module's ports. Model sequencer_vvp: defined by the deck (see above).
aseq [d_clk d_pd] [d_en_bias d_boost d_en_loop d_rel_clamp d_park d_rdy]
+ sequencer_vvp

* Digital to analog, 0 or 1 V, then scaled to the rails.
aout [d_en_bias d_boost d_en_loop d_rel_clamp d_park d_rdy]
+ [u_en_bias u_boost u_en_loop u_rel_clamp u_park u_rdy] seq_cosim_dac
.model seq_cosim_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5
+ t_rise=0.1n t_fall=0.1n)

b_en_bias   a_en_bias   VSS V = V(u_en_bias)   * V(VDD,VSS)
b_boost     a_boost     VSS V = V(u_boost)     * V(VDD,VSS)
b_en_loop   a_en_loop   VSS V = V(u_en_loop)   * V(VDD,VSS)
b_rel_clamp a_rel_clamp VSS V = V(u_rel_clamp) * V(VDD,VSS)
b_park      a_park      VSS V = V(u_park)      * V(VDD,VSS)
b_rdy       a_rdy       VSS V = V(u_rdy)       * V(VDD,VSS)

* Output drivers: the kit's smallest buffer, as a synthesised netlist would
* drive these nets (X A VDD VSS).
xo_en_bias   en_bias   a_en_bias   VDD VSS sg13g2_buf_1
xo_boost     boost     a_boost     VDD VSS sg13g2_buf_1
xo_en_loop   en_loop   a_en_loop   VDD VSS sg13g2_buf_1
xo_rel_clamp rel_clamp a_rel_clamp VDD VSS sg13g2_buf_1
xo_park      park      a_park      VDD VSS sg13g2_buf_1
xo_rdy       rdy       a_rdy       VDD VSS sg13g2_buf_1

.ends sequencer_cosim
