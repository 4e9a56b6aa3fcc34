trasink: review table
=====================

The faults found in the plan (../shared/design-review.md, DR-1 to DR-10) and the cases
of the second review of the plan (R2-1 ...), each with the failing case in short, its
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
       ``make -f rtl/seq.mk seq_pd``. The seqflow script is not built (pending).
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
       fast_hot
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
     - psrr bench at 1 MHz and 10 MHz. The planted fault that returns the
       decoupling to VSS is not built yet (pending).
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
       sides), by pulses in a transient; ``trameas loop`` does the same from an AC
       record.
     - tests/test_trameas_loop.py and tests/test_trameas_txloop.py: a known two-pole
       loop with capacitance on both sides of the break reads its true 42.8 degrees,
       and the series injection alone reads the wrong 76.8
