# Synthesis of the trasink wake-up sequencer onto the IHP SG13G2 standard cells.
# Run by rtl/seq.mk from the project root:  yosys -c scripts/seq/synth.tcl
# Environment: SEQ_LIB (Liberty file), SEQ_RTL (SystemVerilog source),
#              SEQ_OUT (output folder).
#
#  * read_liberty -lib: every kit cell is a blackbox, so the clock stop
#    (sg13g2_and2_1) and the clock gate (sg13g2_lgcp_1), which the RTL
#    instantiates by hand on the clock, stay exactly as written: they are never
#    flattened, replaced or optimised away.
#  * dfflibmap maps every flop onto sg13g2_dfrbp_1 (asynchronous, active-low
#    RESET_B); the kit's other sequential cells are excluded with -dont_use.
#  * abc maps the logic on the typical Liberty corner. Decap, fill, antenna
#    and sighold cells have no function and cannot be picked; they and the
#    other non-logic cells are excluded explicitly all the same.
#  * hilomap puts the constants on tie cells (one tiehi, one tielo at most).

yosys -import

set lib $::env(SEQ_LIB)
set rtl $::env(SEQ_RTL)
set out $::env(SEQ_OUT)

# Cells that must never appear in the netlist.
set dont_use {
    sg13g2_decap_* sg13g2_fill_* sg13g2_antennanp sg13g2_sighold
    sg13g2_dfrbp_2 sg13g2_dfrbpq_* sg13g2_sdf* sg13g2_dlh* sg13g2_dll*
    sg13g2_slgcp_1 sg13g2_lgcp_1 sg13g2_dlygate*
}
set du_args {}
foreach c $dont_use { lappend du_args -dont_use $c }

read_liberty -lib $lib
read_slang $rtl --top sequencer
hierarchy -check -top sequencer

synth -top sequencer -flatten
# Bring every flop to the kit's own polarity (rising clock, active-low reset
# to 0) while it is still a generic cell, then merge the one $_NOT_ per flop
# that this adds on pd: otherwise each reaches abc as its own output and comes
# back as its own inverter (one inverter on pd per flop instead of one).
dfflegalize -cell {$_DFF_PN0_} 01
opt_merge
opt_clean
dfflibmap -liberty $lib {*}$du_args
abc -liberty $lib {*}$du_args
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
# Short names for the anonymous cells and nets (public names are kept);
# "yosys rename", as a bare "rename" is the Tcl command of that name.
yosys rename -enumerate -pattern g% t:*
yosys rename -enumerate -pattern n% w:*

# The clock gate must still be there, exactly once, and so must the clock stop
# and the hand-instantiated output decode cells (they make the outputs
# glitch-free).
select -assert-count 1 t:sg13g2_lgcp_1
foreach inst {u_clk_stop u_cg u_boost u_rel_n u_rel u_park u_rdy} {
    select -assert-count 1 c:$inst
}
select -assert-count 1 c:u_clk_stop t:sg13g2_and2_1 %i
select -assert-count 1 c:u_cg t:sg13g2_lgcp_1 %i

# The clock stop's enable must be one inverter of pd, on the same net as every
# flop's reset, so that abc has not rebuilt it from other logic.
select -assert-count 1 w:pd {%co:+[A]} t:sg13g2_inv_1 %i {%co:+[Y]} {%co:+[B]} c:u_clk_stop %i
select -assert-none t:sg13g2_dfrbp_1 c:u_clk_stop {%ci:+[B]} c:u_clk_stop %d {%co:+[RESET_B]} %d
# Nothing but kit cells.
select -assert-none t:$*

check -assert
tee -o $out/sequencer_stat.txt stat -liberty $lib
write_json $out/sequencer_syn.json
write_verilog -noattr -noexpr $out/sequencer_syn.v
