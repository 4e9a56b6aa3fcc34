# The kit's Liberty marks the clock gate dont_use, and nothing may be put ahead
# of it on clk. It is made dont_touch only once the power grid has connected its
# supply pins, because global_connect skips dont_touch instances.
set gate [get_cells u_cg]
if { [llength $gate] != 1 || [get_property $gate ref_name] ne "sg13g2_lgcp_1" } {
  error "u_cg (sg13g2_lgcp_1) is missing from the netlist"
}
set_dont_touch $gate
[[[ord::get_db_block] findBTerm clk] getNet] setDoNotTouch 1
