# The kit's Liberty marks the clock gate dont_use, and nothing may be put on clk
# ahead of the clock stop or between it and the clock gate. Both cells and both
# nets are made dont_touch only once the power grid has connected their supply
# pins, because global_connect skips dont_touch instances.
foreach {name master} {u_clk_stop sg13g2_and2_1 u_cg sg13g2_lgcp_1} {
  set inst [get_cells $name]
  if { [llength $inst] != 1 || [get_property $inst ref_name] ne $master } {
    error "$name ($master) is missing from the netlist"
  }
  set_dont_touch $inst
}
set block [ord::get_db_block]
[[$block findBTerm clk] getNet] setDoNotTouch 1
[[[$block findInst u_clk_stop] findITerm X] getNet] setDoNotTouch 1
