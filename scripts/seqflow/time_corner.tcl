# Environment (set by run.sh): SEQFLOW_CORNER, SEQFLOW_LIBS (its Liberty),
# SEQFLOW_RESULTS (the flow's results folder), SEQFLOW_SDC.

proc fail {reason} {
  puts stderr "seqflow: $reason"
  exit 1
}

set corner $::env(SEQFLOW_CORNER)
set results $::env(SEQFLOW_RESULTS)

foreach lib $::env(SEQFLOW_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb

# clock stop alone on clk, clock gate alone behind it
set block [ord::get_db_block]
set gates 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "sg13g2_lgcp_1"} {
    incr gates
  }
}
foreach {name master} {u_clk_stop sg13g2_and2_1 u_cg sg13g2_lgcp_1} {
  set inst [$block findInst $name]
  if {$inst eq "NULL" || [[$inst getMaster] getName] ne $master} {
    fail "$name ($master) is missing from the routed netlist"
  }
}
if {$gates != 1} {
  fail "the routed netlist holds $gates sg13g2_lgcp_1 instead of u_cg alone"
}

proc pins_on {net} {
  set pins {}
  foreach iterm [$net getITerms] {
    lappend pins "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
  }
  return [lsort $pins]
}

set port [$block findBTerm clk]
if {$port eq "NULL" || [$port getNet] eq "NULL"} {
  fail "the routed netlist has no clk port"
}
set clk_net [$port getNet]
if {[pins_on $clk_net] ne {u_clk_stop/A} || [llength [$clk_net getBTerms]] != 1} {
  fail "clk drives [join [pins_on $clk_net] {, }] instead of u_clk_stop/A alone"
}
set run_net [[[$block findInst u_clk_stop] findITerm X] getNet]
if {$run_net eq "NULL"} {
  fail "u_clk_stop/X drives nothing"
}
if {[pins_on $run_net] ne {u_cg/CLK u_clk_stop/X} || [llength [$run_net getBTerms]] != 0} {
  fail "[$run_net getName] reaches [join [pins_on $run_net] {, }] instead of u_cg/CLK alone"
}

# constraints and parasitics
read_sdc $::env(SEQFLOW_SDC)
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

with_output_to_variable annotation { report_parasitic_annotation }
if {![regexp {Found 0 unannotated drivers.*Found 0 partially unannotated} $annotation]} {
  fail "nets without parasitics at $corner: $annotation"
}
if {![check_setup -verbose]} {
  fail "check_setup found unconstrained or unclocked paths at $corner"
}

# worst slacks, in seconds from the timer
foreach {check side} {setup max hold min} {
  set slack [sta::worst_slack_cmd $side]
  if {abs($slack) > 1e-6} {
    fail "no $check check was timed at $corner"
  }
  puts [format "%s_slack_%s_ns = %.4f" $check $corner [expr {$slack * 1e9}]]
}
