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

# clock gate alone on clk
set block [ord::get_db_block]
set gates {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "sg13g2_lgcp_1"} {
    lappend gates $inst
  }
}
if {[llength $gates] != 1} {
  fail "the routed netlist holds [llength $gates] sg13g2_lgcp_1 instead of u_cg alone"
}
set gate_clk "[[lindex $gates 0] getName]/CLK"
set port [$block findBTerm clk]
if {$port eq "NULL" || [$port getNet] eq "NULL"} {
  fail "the routed netlist has no clk port"
}
set net [$port getNet]
set loads {}
foreach iterm [$net getITerms] {
  lappend loads "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
}
if {$loads ne [list $gate_clk] || [llength [$net getBTerms]] != 1} {
  fail "clk drives [join $loads {, }] instead of $gate_clk alone"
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
