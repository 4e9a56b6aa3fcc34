trasink: review table
=====================

The faults found in the plan (../shared/design-review.md, DR-1 to DR-10), the cases of
the second review (R2-1), and those of the third (R3-1 to R3-10, found on the first circuit,
and R3-11 to R3-14, found by a reading of the revised plan by a reviewer given only the
specification and that plan, by hand calculation without simulation), each with the failing case in short, its
severity, the fix in this circuit (or the reason for none) and the bench, test or run
that covers it. R4-1 to R4-18 are the review of the signed-off macro with its runs; a row
reads "open" until the change that fixes it is built. R5-1 to R5-14 are a reading of the
first power-down revision (R5: longer PMOS in the latches, ctrl_buf and the headers, the
clock stopped ahead of the clock gate) and R5b-1 to R5b-10 of the second (R5b: cuts in the
output stage's return and keep-alive), each by a reviewer given only the specification and
the revised plan, working concrete cases by hand. R5b was simulated in the working tree
before its reading; the reading found R5b-1, which was fixed before anything was committed.
R5c-1 to R5c-9 are the same reading, by hand calculation only, of the third revision's first
form (R5c: the keep-alive's cut moved to its sink's source at 8/0.13 um, the return's cut
still between its sink and cascode); the fix of R5c-1, the return's cut matched at its own
sink's source, was built after the reading.
"Bench" means ``signoff sim signoff/trasink.toml BENCH`` and the same
bench inside ``signoff run signoff/trasink.toml``; figures are on the pending list or in
the README's table with their corner and run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix in this circuit
     - Covered by
   * - DR-1
     - A static sweep with transparent master-slave latches leaves a bit at a mid level
       or metastable; a mid-level driver splits the MSB's current.
     - blocks rows 1, 2
     - Every code of the linearity bench is loaded by a real STB edge in one transient
       (counters on the data pins); the loop bench (a transient) loads its two codes
       by strobe edges too. An AC form with node sets was tried and dropped: gmin
       stepping chose the latch states (doc/failures.md).
     - linearity bench (``trameas gates --all-codes`` fails a code whose gates are not
       within 10 % of a rail); loop bench (``trameas gates``); tests/test_trameas_gates.py
   * - DR-2
     - Clamp release with the code already on the switches kicks the gate line by
       about 40 LSB; RDY before it has settled.
     - risks row 5
     - PARK from the sequencer holds every bit on the dump side (latch_driver forces
       the output gate low, the dump gate high) until after REL_CLAMP; RDY after PARK.
     - wakeup bench at mid-scale and full scale, printing sum_vx_park_mid_mv and
       sum_vx_park_fs_mv
   * - DR-3
     - Power-down current misses the clock tree, unit leakage through conducting
       switches, decap fill and the bench's own clock driver.
     - blocks row 6
     - Kit clock gate sg13g2_lgcp_1 instantiated on the CLK port of rtl/sequencer.sv;
       PD forces both switch gates of each bit to VSS; a PMOS header opened in PD cuts
       the dump drains from VDD, and vddf is cut from VDD and held at VSS in PD (the
       off switches and drivers leaked 0.3 uA at fast_hot without them); bench drivers
       on their own source. No fill is drawn yet.
     - pd bench (sequencer as synthesised kit-cell transistors, CLK running);
       ``make -f rtl/seq.mk seq_pd``; the seqflow bench (scripts/seqflow), which keeps
       the clock gate through the kit's OpenROAD flow with fill cells that hold no decap,
       and fails if the routed netlist has lost the gate or puts a cell ahead of it on CLK.
   * - DR-4
     - With 2 uA in IREF during power-down the kept-on diode mirrors into legs pulled
       to VDD: 2 to 30 uA.
     - risks row 6 in use
     - Each leg of the IREF diode in ref_mirror and bias_gen is cut at its drain by a
       series switch opened in PD.
     - pd bench, figure i_pd_iref_ua, held to 1 uA by the project's own row
       pd_current_iref in signoff/trasink.toml
   * - DR-5
     - The keep-alive return has no headroom at code 0, fast_hot; code 0 delivers
       0.1 to 0.3 uA and the first steps bend.
     - risks rows 1, 2
     - The return is an uncascoded weak-inversion PMOS pair in out_stage, set below the
       keep-alive so the load always carries a small current.
     - loop bench prints vsd_return_code0_v; linearity bench covers codes 0 to 4 at
       fast_hot; the model bench measures the pin current at code 0 against the voltage
       on IOUT (the return's bend, about 0.2 LSB at fast_hot) and carries it in the model
   * - DR-6
     - A code step moves the dumped drains and SUM more than the settling budget
       allows.
     - risks row 4
     - The dump gate level is a replica (bias_gen: dump diode on the same resistor as
       the cascode bias) so dumped drains sit near VX.
     - settling bench at every corner
   * - DR-7
     - The gate line's pole gives no filtering at 1 MHz; a PMOS mirror gain turns gate
       parasitics into output ripple.
     - risks row 3
     - Gain in the NMOS mirror (unit array); the PMOS stage of ref_mirror is 1:1,
       cascoded, its gate node decoupled to VDD by a 2 pF kit MIM.
     - psrr bench at 1 MHz and 10 MHz; the planted fault psrr_vpg_to_vss, which
       returns the decoupling to VSS, fails psrr_1mhz.
   * - DR-8
     - A long low-VT output cascode cannot give an 8 MHz crossover.
     - risks rows 3, 4, function at slow_cold
     - Output cascode L = 1 um (from the gm/ID tables' crossover), 100 um wide;
       VGC at full scale 0.732 V at slow_cold (VDD 1.08 V), 0.650 V at typical, read
       from the loop bench's full-scale record in the clean-clone CI run.
     - loop bench (phase margin and crossover), function bench at slow_cold
   * - DR-9
     - The switch gate level was missing from the headroom stack: an MSB switch at
       slow_cold needs a gate near 0.9 to 1.0 V.
     - risks rows 1, 2, function at slow_cold
     - The output-side high level vddf is VDD through a kit rppd 10 kOhm and a 10 pF
       MIM (bias_gen).
     - linearity and function benches at slow_cold; psrr bench
   * - DR-10
     - CI time left out fault reruns, layout and the flow.
     - minor
     - One linearity run and one whole CI run are timed and written in the README.
     - the CI log (``.ci/run`` prints the time of each step)
   * - R2-1
     - Breaking the loop at VGC with a series source alone reads T(1 + C2/C1) + C2/C1:
       77 degrees where the loop has 43 (both sides of the break are loaded).
     - could pass both phase-margin rows on a failing loop
     - The loop bench (benches/looptran.sp) measures by Middlebrook's double injection
       (series voltage and shunt current at the same break, every load in place on both
       sides), by pulses in a transient.
     - tests/test_trameas_txloop.py: a known two-pole loop with capacitance on both
       sides of the break reads its true 42.8 degrees, and the series injection alone
       reads the wrong 76.8
   * - R3-1
     - VX is set by VG: the gate-line diode's cascode is in triode at every corner, an MSB unit keeps 35 to 60 mV above vdsat at fast_hot, and settling takes 236 ns at fast_hot and 349 ns at ff, 1.08 V, 85 C.
     - high, row 4
     - The diode is closed through an 80 kOhm level shift carried by 4 diode units on VG, so MC's drain sits 0.25 V above VG; VX is set by vx_set, a VT-cancelling pair of long NMOS devices that rises with temperature as the units' vdsat does; a diode-connected NMOS across the shift charges VG at wake-up. The revised plan was read again by a reviewer (R3-11 to R3-14).
     - bias bench (MC and MSB unit VDS - vdsat at codes 0, 128, 255); settling bench at every corner; ``make crossings`` (doc/crossings.md)
   * - R3-2
     - Supply rejection has 2 % margin at slow_cold: the 1:1 PMOS stage sits below its vdsat and vddf's corner is 1.3 MHz.
     - high, row 3
     - The stage runs at VSD 0.24 V with L = 1 um (0.07 to 0.08 V above vdsat; 0.1 V was not reached, see the bias bench); vddf at 0.2 MHz, shorted while PARK is high; bias_gen's legs cascoded; vbc filtered at 0.2 MHz; the stage's cascode kept narrow. 1 MHz: 0.183 / 0.227 / 0.155 LSB; the 0.17 LSB target is missed at typical and slow_cold and the 10 MHz stretch row at both (doc/failures.md, signoff/pending).
     - psrr bench at every corner; the planted fault psrr_vpg_to_vss
   * - R3-3
     - The gated psrr figure was the fitted 1 MHz sine, not the peak movement, and code 255 was never checked.
     - medium, row 3
     - ``trameas ripple`` gates half the peak-to-peak over whole periods after a linear drift is removed, prints the fitted amplitude beside it, and fails unless the mean is code 255 within 10 LSB.
     - tests/test_trameas_ripple.py (third harmonic at 0 and 180 degrees, drift, not full scale, missing file); psrr bench
   * - R3-4
     - The dump-side replica missed DR-6: dumped drains +64 / +27 mV from VX at fast_hot, code 0.
     - medium-high, rows 1, 4
     - A replica dump switch at the dump switches' VDS, density and finger width (one 6.4 um finger, drain on VDD through a header of the dump header's density), held at VX by a second OTA instance driving vdump; the dump switches of bits 0 to 3 widened against their narrow-finger VT. Offsets -5.9 to +6.5 mV at typical and slow_cold; at fast_hot bits 0 and 1 sit +16 and +13 mV.
     - bias bench (dump_offset_bitN_mv at every corner)
   * - R3-5
     - The OTA's output was below its floor at code 0, fast_hot (VGC 0.34 V, floor 0.41 V).
     - medium, rows 1, 2
     - Folding sinks at gm/ID ~15 and cascodes near weak inversion put the floor near 0.28 V; VX raised at the hot corners lifts the code-0 VGC. SUM - VX is within 1 mV at typical but 2.15 mV at fast_hot code 0 and 2.13 mV at slow_cold code 255: the ±1 mV target is missed (the OTA's gain fell with its larger output currents).
     - bias bench (sum_vx_code0_mv, sum_vx_code255_mv at every corner)
   * - R3-6
     - A wrong latched bit at fast_hot, sample 3, was called numerical without a record; the latch bench could not show a fault.
     - high, rows 1, 2
     - Found numerical: a periodic PULSE strobe without a breakpoint at the end of its edge at that period (doc/failures.md). Every bench source is PWL with every edge written out. The latch bench runs 257 strobes (every bit both ways), the real switches and bias_gen levels as load, three mismatch samples a corner and the default trtol.
     - latch bench, row latch_hold (3 samples a corner): 0 wrong codes; a copy with a transparent slave reads 18 wrong of 37
   * - R3-7
     - Every linearity run must give its figure, settled, at a CPU cost CI can carry.
     - high, rows 1, 2
     - PWL sources (an edge's breakpoint is no longer lost), the bus moving as STB falls (the latch bench's hold case) so that a code's edges come in two bursts, a 250 ns maximum step in the settled stretches, Sparse 1.3 in place of KLU (KLU kept the pivots of its first factorization after a failed Newton step), the default trtol with chgtol=1e-13 (trtol=20 let steps of 0.1 ns cross the latches' clock edges, and 3 or 4 of 30 runs stopped), and the 256 samples read by one interpolation: every run of the clean-clone run gives its figure. The sampled codes agree within 1e-4 LSB with runs of twice the code period at fast_hot and at ff, 1.08 V, 85 C, two samples each (doc/period.md, ``make period``). Still open: a run costs 5.8 CPU-minutes in CI (8 to 12 before), and the whole CI run 229 CPU-minutes against about 200; four attempts at cheaper runs are in doc/failures.md (signoff/pending, ci_budget).
     - linearity bench, 10 samples x 3 corners; ``make period``
   * - R3-8
     - Benches accepted a macro that never woke: RDY at any time, codes 127/128 not judged, the step not required to be full scale.
     - medium, rows 4, 7, function
     - RDY is measured only up to the first strobe edge and the figures rest on it; ``trameas codes`` holds supply's codes to 127/128 within 10 LSB; ``trameas settling --expect-code 255`` holds the step's final value.
     - function, supply and settling benches; tests/test_trameas_codes.py, tests/test_trameas_settling.py
   * - R3-9
     - The linearity worst-case test had the larger negative in both orders; the AC loop code served no bench; decks ran outside sign-off.
     - low
     - The larger-positive case in both orders added; the AC loop module, verb and tests removed; seq_try and seq_pd are [[bench]] entries run with ``signoff sim``; tools/trameas/README.md rewritten.
     - tests/test_trameas_linearity.py, tests/test_trameas_txloop.py; ``signoff sim signoff/trasink.toml seq_pd --corner fast_hot``
   * - R3-10
     - signoff/pending lacked the datasheet, the area report and the own LU.b and spacing scripts; the README claimed .ci/run installs every package.
     - low
     - Rows added to signoff/pending; the README says what .ci/run installs and what the machine must provide.
     - signoff/pending; README
   * - R3-11
     - BOOST mirrors MP2, whose leg cascode has its gate on vbc, which is at VSS at the start of BOOST: the boost current starts late in its window.
     - row 5 margin
     - Confirmed in part by simulation: vbc rises within BOOST since its diode runs at 8 uA, and the wake-up is 1.73 / 1.71 / 2.03 us. Shorting the leg cascode during BOOST was tried and moved the typical wake-up to 2.82 us (the line overshoots); not adopted.
     - wakeup bench at every corner
   * - R3-12
     - The output cascode leaves saturation at ss, 1.08 V, 85 C: VX about 0.35 V against IOUT 0.52 V and a cascode vdsat of 0.17 V.
     - rows 2, 3 at a crossing
     - Confirmed: the bias bench at that crossing reads the cascode near zero margin at full scale. Not fixed in this version: lowering vx_set costs the unit margin at slow_cold, and a wider cascode costs loop bandwidth (DR-8); listed in signoff/pending.
     - ``make crossings`` (doc/crossings.md)
   * - R3-13
     - The reference diode's cascode cannot saturate at typical and fast_hot, so the diode and leg drains differ by tens of mV and full scale moves by about 1 to 2 %.
     - minor (full scale has no row)
     - No change: full scale is 199.98 / 198.4 / 203.1 uA at the three corners (bias bench), inside the function rows.
     - bias bench (iout_code255_ua); function bench
   * - R3-14
     - The 8 MHz clock running into the sequencer's flops in power-down would exceed row 6 by itself.
     - row 6
     - Already covered: the kit clock gate sg13g2_lgcp_1 is the only cell on the free-running clock and is closed in power-down (DR-3); the revised plan had left it out.
     - pd bench; seq_pd bench (0.345 uA at fast_hot)
   * - R4-1
     - No netlist or model at the macro's pins: no ``.subckt`` with CLK and RDY, every bench closes the output loop with ``vgc vgc`` and wires the sequencer itself, and the model's ports are the sequencer's outputs.
     - high
     - Open.
     - open
   * - R4-2
     - The wake-up row passes a macro that wakes to the wrong code: a trace that settles at I(0) reads t_wake 1.52 us, one that settles at code 1 reads 1.56 us; t_rdy is measured and used by nothing.
     - high, row 5
     - Open.
     - open
   * - R4-3
     - The supply bench's code check cannot tell 127 from 128: latches that never reload read 0.765 LSB against a 10 LSB tolerance and pass.
     - medium, row 7
     - Open.
     - open
   * - R4-4
     - The dump amplifier's loop (OTA, vdump, replica follower, rs) and the gate-line diode's loop (MC, the level shift, the diode units) are feedback loops whose stability no bench shows.
     - medium-high
     - Open.
     - open
   * - R4-5
     - The fault msb_127_units patches the layout script, so it is a layout fault; the specification asks two circuit faults, one of which moves a figure of the model.
     - medium
     - Open.
     - open
   * - R4-6
     - lub.py counts a p+ tie without contacts as a tie (the middle tie row with its 169 contacts removed reads 0 violations), and exits clean when it finds no N+ area.
     - high, layout check
     - Open.
     - open
   * - R4-7
     - No check guards the common-centroid placement: pairs mirrored about one axis only pass LVS and every row, and move the MSB's centroid 1.27 um (0.03 LSB at the 127 to 128 step for 1 mV/100 um).
     - moderate
     - Open.
     - open
   * - R4-8
     - The 1 MHz ripple reaches the output through VG (66 uV at slow_cold): XMRS1 takes 160 to 184 mV, not 10 mV, leaving MRC1 89 mV above vdsat; vbc carries 242 uV after its filter, whose resistor is 99 kOhm, not 200 kOhm; at 10 MHz SUM moves 1.83 mV and IOUT's own capacitance adds most of the rest.
     - high, row 3
     - Open.
     - open
   * - R4-9
     - pd_current reads 0.973 uA at fast_hot at one latched code without mismatch, and up to 0.99994 uA over 5 mismatch samples: the sequencer about 0.35 uA (0.11 the clock gate's clock input), the latches 0.29 (every PMOS at L = 0.13 um), the dump header 0.063.
     - high, row 6
     - Revisions R5 and R5b (below): the latches' and ctrl_buf's PMOS and the headers at L = 0.25 um, the dump header 40/0.25 um, the clock stopped by a kit AND gate ahead of the clock gate in power-down, cuts in the keep-alive and the return. The pd bench prints each block's share on its own supply branch at codes 0 and 255 (the core typed out with a VDD pin for each block by benches/gen_core_split.py), and the own row pd_current_mismatch holds 10 mismatch samples at fast_hot.
     - pd bench (rows pd_current, pd_current_iref, every corner: 0.607 uA at fast_hot), pd_mismatch bench (row pd_current_mismatch, 10 samples at fast_hot: 0.606 to 0.623 uA), both in the clean-clone run of e729205; ``make crossings`` on that circuit (at most 0.607 uA at 85 C, doc/crossings.md)
   * - R4-10
     - The 80 kOhm level shift falls with temperature (0.21 V at fast_hot, where MC needs most; 0.27 V at slow_cold), and XMLSC, commented off, carries 0.2 uA at fast_hot.
     - medium
     - Open.
     - open
   * - R4-11
     - The OTAs sit outside their commented operating points: the main OTA's output cascode 3 mV above vdsat at fast_hot, code 0 (the cause of SUM - VX = 2.15 mV); the dump instance's folding sinks 5 to 13 mV above vdsat at slow_cold; the PMOS mirror loads 40 to 65 mV into triode in both.
     - medium
     - Open.
     - open
   * - R4-12
     - XCF (82 x 82 um) is over the kit's largest MIM device (MIM.g, 5625 um2).
     - low
     - Open.
     - open
   * - R4-13
     - Comments that the numbers contradict: XRBC's 200 kOhm, XMPC's VSD of 0.24 V (0.182 V at slow_cold), the README's estimated 1 pF on the gate line, XMLSC "off".
     - low
     - Open.
     - open
   * - R4-14
     - The README reads as a design log, and the datasheet as a sign-off report without an electrical-characteristics or timing table; both link a folder that the macro's user does not have; the bias table is from a netlist with 16 dummies.
     - medium
     - Open.
     - open
   * - R4-15
     - The transposed-code-bit test swaps the rows of codes 127 and 128, not a bit; latch_hold runs at typical only in CI; the DRC groups not run (antenna, density) and the capacitance-only extraction stand in the README but not in signoff/pending.
     - low
     - Open.
     - open
   * - R4-16
     - The model's time constants are built in (tau 10 ns, tau_wake 0.2 us) and the sequencer's bench runs on them, so its current checks cannot fail.
     - medium
     - Open.
     - open
   * - R4-17
     - CI costs 287.7 CPU-minutes and 2454 s on 8 cores; on a 2-core machine that is at least 144 minutes, and a CI run past 120 minutes does not land.
     - high, every landing
     - The locked rows dnl and inl take their figures from the real-number model with each sample's block runs on the extracted array (the specification's check for records too long for CI); the model bench keeps its 9 transistor sweeps, whose own DNL and INL are held by the own rows dnl_transistors and inl_transistors, and the model's DNL agreement by dnl_agreement; ``make linearity_full`` runs the 30 transistor sweeps outside CI.
     - ``.ci/run`` on a clean clone of e729205: 119.5 CPU-minutes and 1160 s on 8 cores as it prints them, SIGNOFF PASS on both configurations (131.3 CPU-minutes and 1337 s on 2e14bf4, 144.0 and 1492 s on b01487b, the same figures); doc/linearity_full.md
   * - R4-18
     - Powered up with PD at 0, the sequencer's flops can start where RDY is 1 and the bias stays off.
     - medium
     - Documents only: hold PD at 1 while VDD comes up.
     - datasheet and README Ports tables; no bench
   * - R5-1
     - The revision's estimate of the latches' power-down share (about 90 nA at fast_hot) holds only if every leaking PMOS is lengthened; the keepers and the drivers stay at L = 0.13 um, so the share stays near 150 nA.
     - high
     - Accepted: the pd bench reads the latches at 150 nA (code 0) and 125 nA (code 255) at fast_hot; the cuts of R5b in the output stage's return and keep-alive bring the total under the 0.7 uA target without the keepers.
     - pd bench (its per-block shares at codes 0 and 255)
   * - R5-2
     - At slow_cold the longer PMOS of the transmission gates may lose the write against a static keeper.
     - high
     - No static keeper: the keepers are clocked through TG2 and TG4 and open while the latch is written, so the write does not fight them.
     - latch bench (row latch_hold, 3 samples at each corner)
   * - R5-3
     - With the clock stopped by an AND gate on PD, a release while CLK is high passes a shortened first pulse, so EN_BIAS comes 0.5 to 2 clock periods after the release, not at a fixed count.
     - medium
     - The shortened pulse can only clock the synchroniser's first flop (every other flop has D = Q at the reset code); the README states 0.5 to 2 periods.
     - seqbench (releases at eight phases of CLK, prints the EN_BIAS delay in periods); seq_try (RTL against cells)
   * - R5-4
     - The power-down row over mismatch may be run without the sequencer, which carries a third of the current.
     - medium
     - Not so: benches/pd_mismatch.sp holds the synthesised sequencer with its clock running. The row keeps the specification's 1 uA; 0.7 uA is the design target.
     - pd_mismatch bench (row pd_current_mismatch, 10 samples at fast_hot)
   * - R5-5
     - The plan's 1.4 nA/um for the PMOS off-current at fast_hot disagrees with the kit: a single device reads 4.24 nA/um at L = 0.13 um.
     - low
     - The revision was sized on single-device runs at fast_hot (0.67 nA/um at L = 0.25 um); the plan's figure is not used.
     - pd bench (shares)
   * - R5-6
     - The dump header's gate capacitance at 40/0.25 um with 8 fingers is 90 to 115 fF, not the 60 fF the revision assumed, so the header opens more slowly at wake-up.
     - low
     - The header's gate is EN_BIAS's complement, so it opens about 1.6 us ahead of RDY.
     - wakeup bench (rows wakeup, every corner)
   * - R5-7
     - A planted fault on the clock gate could be masked by the clock stop.
     - low
     - Not applicable: the planted logic fault (rel_clamp_early) acts on the decode, behind both.
     - fault rel_clamp_early
   * - R5-8 to R5-13
     - Cases worked through in the reading that found no fault; their working is not kept here.
     - none
     - None needed.
     - the benches of the rows they touch, in the clean-clone run
   * - R5-14
     - The new mismatch row adds runs to a CI already over its budget.
     - medium
     - pd_mismatch is one macro at code 0 over four clock periods, about 4 CPU-minutes for its 10 samples, counted in CI's printed CPU time.
     - ``.ci/run`` (CPU-minutes as it prints them)
   * - R5b-1
     - A PMOS in series with the output stage's return, opened by EN, leaves the return's cascode too little headroom at slow_cold: the return starves and the code error at code 0 grows.
     - high
     - The cut is an NMOS (XMRNS, gate EN) on the return's NMOS side: first between the sink and its cascode (1/0.13 um), then at the sink's source, matched to the keep-alive's cut (R5c).
     - function bench (every corner), psrr bench
   * - R5b-2
     - The same starved return moves the ripple path of row 3.
     - high
     - As R5b-1.
     - psrr bench (row psrr_1mhz, every corner)
   * - R5b-3 to R5b-8, R5b-10
     - Cases worked through in the reading that found no fault; their working is not kept here.
     - none
     - None needed.
     - the benches of the rows they touch, in the clean-clone run
   * - R5b-9
     - The mismatch row was defined twice, once for the core alone and once for the macro.
     - low
     - One row: the macro with its sequencer at code 0, the higher of codes 0 and 255 in the pd bench.
     - pd_mismatch bench
   * - R5c-1
     - With the cut at the keep-alive sink's source only, the cut's drop (about 1 mV) degenerates the keep-alive but not the return, so the 0.5 uA the load carries at code 0 falls to 0.36 to 0.43 uA across the corners (hand estimate).
     - low
     - The return's cut is matched to the keep-alive's: XMRNS 8/0.13 um at XMRN's source, so both sinks lose the same share.
     - function bench (code 0, every corner); psrr bench
   * - R5c-2
     - EN's 20 mV of supply ripple changes the cut's resistance and so the keep-alive's current: about 5 nA (0.006 LSB) at slow_cold at 8/0.13 um, 40 nA at 1/0.13 um (hand estimate, consistent with the 0.018 LSB measured).
     - holds
     - With the matched return cut the two paths enter IOUT with opposite signs.
     - psrr bench (row psrr_1mhz: 0.186, 0.228 and 0.156 LSB at typical, slow_cold, fast_hot)
   * - R5c-3
     - At 10 MHz XMKAS's gate capacitance (about 15 fF) injects EN's ripple into ka, which its 80 to 140 Ohm to VSS turns into under 0.3 nA.
     - holds
     - None needed.
     - psrr bench (psrr_10mhz, printed)
   * - R5c-4
     - In the earlier placement XMRNS between sink and cascode had 0.12 to 0.18 V of overdrive at slow_cold, so r3 moved 2 to 4 mV; its path to IOUT was 0.1 to 1.3 nA.
     - holds
     - Superseded by the placement at the source.
     - psrr bench
   * - R5c-5
     - XMRN's headroom at ss, 1.08 V, 85 C with a cut above it: 80 to 110 mV above vdsat, of which the cut took 22 mV; not shown at slow_cold.
     - low
     - With the cut at the source, XMRN keeps its whole VDS and its source rises about 1 mV. The devices' operating-point margins are design targets (signoff/pending, target_margins).
     - bias bench (schematic)
   * - R5c-6
     - Power-down leakage through each cut: the 8 um cuts' stacks leak about 0.6 nA each at fast_hot (hand estimate).
     - holds
     - None needed.
     - pd bench (0.607 uA), pd_mismatch bench (0.606 to 0.623 uA over 10 samples)
   * - R5c-7
     - At wake-up EN rises about 1 us before REL_CLAMP, so both cuts conduct before the loop starts and neither starves SUM or the return.
     - holds
     - None needed.
     - wakeup bench (every corner)
   * - R5c-8
     - The jumps seen with KLU at a 10 ns step are 5 to 10 times the margin left at slow_cold; a 10 ns step samples 10 MHz only ten times a period.
     - medium
     - The psrr deck uses the sparse solver; its slow_cold run with a 1 ns step (0.5 ns at 10 MHz) reads 0.2283 and 0.3166 LSB against 0.2284 and 0.3175 at the deck's steps, and the 1.5 to 3 us window before the ripple moves less than 0.01 LSB at every corner.
     - psrr bench; doc/failures.md
   * - R5c-9
     - The return draws 17.8 uA from VDD (diode and mirror), against the plan's 10 uA line for the keep-alive return.
     - low
     - The plan's budget line is the plan's; row 7 keeps its margin.
     - supply bench (row supply_current)
