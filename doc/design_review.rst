trasink: review table
=====================

The faults found in the plan (../shared/design-review.md, DR-1 to DR-10), the cases of
the second review (R2-1), and those of the third (R3-1 to R3-10, found on the first circuit,
and R3-11 to R3-14, found by a reading of the revised plan by a reviewer given only the
specification and that plan, by hand calculation without simulation), each with the failing case in short, its
severity, the fix in this circuit (or the reason for none) and the bench, test or run
that covers it. "Bench" means ``signoff sim signoff/trasink.toml BENCH`` and the same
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
