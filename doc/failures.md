# trasink: design failures

Each failure met while building the circuit: what failed, its cause, its fix. Figures are
from `signoff sim signoff/trasink.toml BENCH --corner CORNER` on the schematic unless a line
says otherwise. The entries after "Second circuit" belong to the circuit of this version.

## Full scale 106 uA instead of 200 uA (bias_gen, ref_mirror)
- Failed: the first function run at typical delivered about 106 uA at code 255.
- Cause: the vbcp diode in bias_gen was drawn 10 um wide where the PMOS cascode's bias
  needs 1 um; its VSG was too small, the 1:1 PMOS cascode of ref_mirror went into triode
  and the NMOS gain stage received about half of the reference.
- Fix: vbcp diode W = 1 um, L = 2 um. Full scale 202.9 uA at typical; after it, the
  reference leg was trimmed from 64 to 63 fingers (the mirror's systematic gain error).

## Settling time read on a false edge (benches/settling.sp)
- Failed: the first settling figure was taken from an edge at 0.75 us, before the code
  step.
- Cause: the strobe table had an extra edge while the output was still waking; the
  measurement took the first rising strobe edge.
- Fix: the bench loads code 0 first, waits, then the one step edge; trameas settling is
  given the edge direction and checks that the output rises after it.

## ngspice `meas avg` gives 0 over a window of one or two points
- Failed: per-code averages in the first linearity deck were 0 for some codes.
- Cause: `meas ... avg from= to=` over a window that holds one or two time points returns
  0 in ngspice 45, with no error.
- Fix: codes are sampled with `meas ... find ... at=` at 0.95 of each code's time; no
  short-window average is used anywhere.

## Mismatch samples stopped with "timestep too small" at node iref (linearity)
- Failed: with method=trap, 8 of 10 mismatch samples of the linearity transient stopped.
- Cause: trapezoidal ringing at the high-impedance reference node (2 pF, 50 MOhm) on
  each strobe edge.
- Fix: `method=gear` and `trtol=20` in the linearity deck (`option klu` for speed). Replaced later, when the
  latch changed: see the last entries.

## A DC sweep lost the latch states (first form of the linearity bench)
- Failed: a swept-source DC continuation over the codes set wrong switch levels.
- Cause: DC continuation carries the latches' bistable nodes from one point to the next;
  the master-slave latches settle into whatever state the continuation reaches (DR-1).
- Fix: every code is set by a real strobe edge in a transient; `trameas gates` fails a
  code whose switch gates are not within 10 % of their rails.

## Loop operating point at slow_cold: Newton NaN, gmin stepping flips latches
- Failed: the AC loop bench at slow_cold: direct Newton iteration gives NaN (first node
  reported: iref); dynamic gmin stepping converges but some latches come out in the
  wrong state, so `trameas gates` fails the run.
- Cause: the code is held in the operating point by .nodeset of the latch nodes; gmin
  stepping starts far from that point at 1.08 V, -20 C, where the latches' loop gain
  lets the stepping choose either state.
- Tried: itl1, gminsteps=0 (ngspice then falls back to a transient operating point,
  which the bench refuses), node sets on 97 nodes, .ic (the DC operating point ignores
  it outside a transient), rshunt, a Thevenin form of IREF. None held.
- Fix: the loop is measured in a transient (benches/looptran.sp) where each code is
  loaded by a strobe edge, so no operating point has to hold a latch (see below: the same
  AC trouble then showed at every corner, and the AC deck was removed).

## Sequencer power-down current 0.487 uA at fast_hot (rtl/sequencer.sv)
- Failed: the first synthesised sequencer drew 0.487 uA in power-down with the clock
  running (fast_hot), above its 0.40 uA share of row 6.
- Cause: too many flops and their leakage; the clock reached flops through cells
  ahead of the clock gate.
- Fix: the counter and state were cut to 6 flops behind the kit clock gate
  (sg13g2_lgcp_1); 0.345 uA at fast_hot (`signoff sim signoff/trasink.toml seq_pd --corner
  fast_hot`, the synthesised cells as transistors). An earlier figure, 0.358 uA, came from
  a deck run outside sign-off, which the project no longer has.

## Wake-up: a slow tail after PARK (wakeup bench, typical)
- Failed: t_wake_us could not be measured at typical: when PARK dropped (2.56 us) the
  mid-scale output stood at 107 uA (+9 LSB) and came back over several microseconds,
  never inside 0.5 LSB for 1 us before the end of the 7 us window.
- Cause: in bias_gen the dump-side level vdump (10 pF kit MIM) was charged by its 2 uA
  replica leg alone: 0.2 V/us, 3.8 us to reach its 0.75 V. vdump shares the 0.28 V node
  rx with the cascode bias vbc, so vbc and with it VX and SUM crept up with vdump; the
  unit drains moved and the output with them.
- Fix: the replica leg is 8 uA (PMOS leg 12 um, replica diode 4.08 um at the same
  density), rx is 28 kOhm for the new 10 uA (0.28 V as before). Run
  `signoff sim signoff/trasink.toml wakeup --corner typical`: t_wake_us = 2.05 us
  (mid-scale) and 2.26 us (full scale), |SUM - VX| at PARK 0.46 mV.

## Transient loop measurement: the operating point still drifted under the injections
- Failed: benches/looptran.sp (1 us windows, injections 2 us after each code's strobe
  edge): `trameas txloop` refused the records. At slow_cold, code 0, vgc drifted by
  0.2 mV over a window while the response at the break is about 0.05 mV; at typical and
  fast_hot, full scale, it drifted by 20 uV with a ~0.5 us time constant.
- Cause: part of the code step still settling when the pulses came; the check that
  refused it is right (a drift read as a response gives a wrong margin). A first form of
  the check compared the tail with the peak of the pulse itself and let a truncated
  window pass (48.7 degrees read on the 42.8 degree test loop); it now compares with the
  largest value after the pulse.
- Fix: the injections come 4 us after code 0's edge and 5 us after code 255's, with
  2.5 us windows and a 0.5 ns step in the records (a 0.5 ns maximum step everywhere at
  first; later 20 ns in the waits, entry on CI's cost). Both loop rows are met at all three corners
  in the clean-clone CI run (68.8 to 70.3 degrees at code 0, 73.9 to 75.4 at full scale).

## Switch gates off their rails at some codes (linearity bench, every corner)
- Failed: in the first whole sign-off run, 7 of 10 typical samples (and some at the other
  corners) stopped in `trameas gates`: bit 0 read as dumped at codes 15, 31, 43, 57 ...,
  the codes after which several bits change at once.
- Cause: in the bench, not the latch: the strobe fell at (k + 0.9) tc, the same instant as
  the data bus moved to the next code, so the slave latch closed while the master already
  passed the new bit (zero hold time). The function and supply benches had the same
  timing (strobe falling as the data changed).
- Fix: the strobe is high for 0.25 tc in the linearity bench and for 150 ns in the
  function and supply benches, so the data change 75 to 100 ns after the slave has closed.
  The gates check that found it stays in the bench.

## Latch: zero hold time on the falling edge of STB (latch_driver)
- Failed: the same gates failure showed that the latch itself let data through when it
  changed at the falling edge of STB: the master's PMOS (gate on stb, straight from the
  pin) opened at once while the slave's PMOS (gate on the local stbb) closed one inverter
  later, so both were open for an inverter delay.
- Cause: one clock phase taken from the pin and the other from a local inverter.
- Fix: both phases are made locally (stbb = not stb, stbi = not stbb), the master opens on
  stbb and closes its PMOS on stbi, the slave the other way round, and an input inverter
  adds a gate delay between the pin and the master.

## Wrong bits in the linearity transient with trtol=20 and a 100 ns step
- Failed: with the new latch, the linearity transient (gear, trtol=20, 100 ns maximum
  step) latched wrong bits at 6 to 16 codes a sample, and two samples stopped with
  "timestep too small" at a data buffer; a deck of the eight latches alone, with the
  same options, gave the same codes wrong, and none with the default trtol.
- Cause: numerical: the loose truncation tolerance let the integrator step across the
  latch's regeneration.
- Fix: 20 ns maximum step with trtol=20: all 256 codes right in a mismatch sample
  (DNL 0.16 LSB, INL 0.15 LSB, typical, sample 2); the gates check stays as the guard.

## Linearity runs stopped with "timestep too small" at the reference node
- Failed: in the whole sign-off run, 5 of 30 linearity runs (fast_hot samples 2 and 6,
  slow_cold samples 4, 7 and 9) stopped at a strobe edge: "timestep too small", trouble
  with node iref (once ld).
- Cause: numerical: the integrator fails at the minimum step at the high-impedance
  reference node (2 pF and 50 MOhm, the source's model) when the gate line is kicked.
  Tried on the failing samples, each to just past its failing edge: itl4=100 (fails);
  rshunt=1e9 with gear (passes slow_cold sample 4, fails fast_hot sample 6); gear with
  gmin=1e-11 or a smaller abstol (fail); trapezoidal with the default trtol, with and
  without rshunt (both pass both).
- Fix: `method=trap rshunt=1e9` with a 20 ns maximum step in the linearity deck (1 GOhm
  from each node to ground, at most 1.3 nA a node: under 0.002 LSB). In the next whole
  run 3 of 30 runs (slow_cold samples 4 and 6, typical sample 8) still stopped the same
  way, at other edges. Slower edges of the bench's pulse sources (1 ns instead of 200 ps,
  into the same kit buffers) let slow_cold samples 4 and 6 run past their failing edges,
  as did gear with the default trtol or a 10 ns maximum step. The whole run after that
  (trapezoidal, rshunt, 1 ns edges) stopped 9 of 30 runs (7 of them at slow_cold), at iref
  or ld. Gear with the default trtol, rshunt and 1 ns edges ran typical sample 6 past
  its failing edge, but at about 1000 s a run (30 runs per whole sign-off); backward
  Euler (maxord=1) was slower still. Kept: gear with trtol=20 (about 460 s a run),
  rshunt=1e9, 1 ns source edges and a 20 ns maximum step; the pending list holds the
  runs that still stop, if any.

## Loop operating point: gmin stepping chooses the latch states at every corner
- Failed: in the whole sign-off run, the AC loop bench failed its gates check at every
  corner (code 0 read as full scale at typical), after the latch gained its input
  inverter and second clock phase; with the old latch or the old bias the same run also
  needed gmin stepping and also landed with wrong bits at one of its two codes.
- Cause: direct Newton iteration from the node sets does not converge on this circuit;
  dynamic gmin stepping then starts from a state where the latches' loop gain lets it
  pick either level. The earlier typical pass was that choice falling the right way.
- Fix: the loop rows are measured by the transient bench (benches/looptran.sp, the bench
  named loop), where each code is loaded by a strobe edge and no operating point has to
  hold a latch; the AC deck is removed.

## Power-down current 1.086 uA at fast_hot (row pd_current, limit 1 uA)
- Failed: the pd bench at fast_hot: 1.046 uA from VDD and 39 nA into IOUT, with the
  sequencer's 0.36 uA in it. An operating point with each block on its own supply source
  gave: latches 292 nA, switches 206 nA, bias_gen 113 nA, ota 53 nA, out_stage 15 nA,
  ref_mirror 14 nA, ctrl_buf 7 nA.
- Cause: with both switch gates at VSS the off dump switches (102 um at L = 0.13 um, drain
  on VDD) fed the unit drains, and the off long units leaked it to VSS; the output-side
  drivers' PMOS (source on vddf, which stayed at VDD) leaked through bias_gen's vddf.
- Fix: a PMOS header between VDD and the dump drains, opened in PD (switches 63 nA), and
  vddf cut from VDD and held at VSS in PD (bias_gen 13 nA): the same operating point then
  gives 458 nA for the analog blocks.

## Second circuit

## VX followed VG, so the units left saturation at the hot corners (ref_mirror)
- Failed: the gate-line diode's cascode MC had its drain on VG. At fast_hot VG is 0.32 V and
  the units' vdsat 0.22 V, so MC sat in triode and VX followed VG; an MSB unit kept 35 to
  60 mV above vdsat, and a 0 to 255 step took 236 ns at fast_hot and 349 ns at ff, 1.08 V,
  85 C (first circuit, clean-clone run and single runs).
- Cause: with MC's drain on the gate line, VX cannot lie above VG - vdsat(MC), while the
  units need VX about 0.1 V above their vdsat, which rises with temperature.
- Fix: the diode is closed through an 80 kOhm level shift (MC's drain 0.25 V above VG, the
  shift current carried by 4 diode units on VG), and VX is set by its own level, vx_set,
  made of two long NMOS devices whose VT cancels (0.28 V cold to 0.34 V hot). A level set
  by a resistor from the reference was tried first on paper and dropped: the kit pairs the
  low resistor with the hot corner, where VX must be highest. The bias bench prints the
  margins (unit 0.107 to 0.125 V above vdsat); settling is 44 to 45 ns at every corner.

## Full scale 191 uA at slow_cold after the new VX (ref_mirror)
- Failed: with VX lowered to 0.27 V at slow_cold the full scale fell to 191.2 uA.
- Cause: the x9.4 NMOS leg's drain sat at 0.22 V while the reference diode's sat at its
  gate, 0.40 V: the leg's channel-length modulation cost 4.4 % of the ratio.
- Fix: the reference diode gets a cascode at the leg cascode's density, so both drains sit
  at the same voltage (full scale 198.4 to 203.1 uA over the three corners).

## The dumped drains sat 30 to 40 mV below VX in the low bits (switches, bias_gen)
- Failed: with the replica at the switches' VDS, bits 0 to 2 still sat 11 to 32 mV below
  VX and bits 4 to 7 13 mV above, at typical.
- Cause: the narrow-width VT of the dump switches: bit 0's finger is 0.4 um, bits 4 to 7
  use 6.4 um fingers, and the replica had one 3.06 um finger.
- Fix: the replica is one 6.4 um finger at the MSB's density, and the dump switches of bits
  0 to 3 are widened (1.0, 1.6, 2.4, 4.0 um). Offsets now -5.6 to +16 mV over the three
  corners (bias bench); bit 0 at fast_hot is the one outside 10 mV.

## Supply rejection 0.34 LSB at slow_cold with the new bias (bias_gen, ref_mirror)
- Failed: the first form of the new bias gave psrr_1mhz 0.34 LSB at slow_cold and 0.27 at
  typical (limit 0.25), against 0.25 and 0.15 for the first circuit.
- Cause: found by pinning nodes with large capacitors in copies of the psrr deck and by
  reading each branch's ripple current: (1) bias_gen's PMOS legs were uncascoded, so their
  currents moved by 1 % at 1 MHz, and vx_set and vbc with them (1 mV on VX and SUM); (2) the
  1:1 PMOS stage's cascode had been widened to 120 um for headroom, and its drain junction
  (well at VDD) injects the supply ripple into vgd, which the diode turns into VG ripple;
  (3) vbc's remaining ripple reached the reference leg, MC and the return through their
  cascode gates.
- Fix: every bias_gen leg cascoded on vbcp, the stage's cascode back to 40 um, and vbc
  filtered at 0.2 MHz (200 kOhm, 4 pF, shorted while PARK is high): 0.183 LSB at typical,
  0.227 at slow_cold, 0.155 at fast_hot. The first form of the leg fix (L = 8 um legs and
  1 pF on vbpb) gained little and slowed the wake-up; it was replaced by the cascodes.
  35 pF of MOS capacitance on VG gave 0.148 LSB at slow_cold but made the wake-up miss at
  fast_hot (next entries); it is not in the circuit.

## A follower drawing from vbc made VX undetermined (bias_gen)
- Failed: VX went to 0.60 V when the vx_set follower took its drain current from vbc
  instead of VDD (an attempt to keep the follower's drain off the supply ripple).
- Cause: the follower and the vbc diode then ran in parallel between the same two nodes,
  fed by one current and drained by another, so nothing set their split.
- Fix: reverted; the follower's drain is on VDD through a power-down header.

## Wake-up 3.4 us after the new bias (ref_mirror, bias_gen)
- Failed: t_wake_us 3.44 at typical (limit 3); VX stood 0.21 V high when PARK dropped.
- Cause: at EN_BIAS the power-down bypass of the new reference cascode opened while vbc was
  still at VSS, so IREF charged the legs' gates and overdrove every bias; the iref node then
  settled through the 2 uA diode with about 12 pF of long-L gates on it (0.55 us).
- Fix: the reference cascode stays bypassed while BOOST is high; only two small L = 5 um
  legs hang on iref, the large sinks on a secondary diode; the PMOS legs back to L = 2 um
  under their cascodes; vbc's diode runs at 8 uA so vbc and its filter are up within BOOST.

## Wake-up: the gate line charged at 0.13 V/us through the level shift (ref_mirror)
- Failed: after BOOST, VG could only charge through the 80 kOhm shift resistor, about
  10 uA; with the 35 pF MOS capacitor tried on VG the wake-up took 3.26 us at slow_cold.
- Cause: the shift resistor lies between the PMOS stage and the gate line.
- Fix: a diode-connected NMOS (W = 0.5 um, L = 1 um) across the resistor, off at the 0.25 V
  shift, carries the stage's current into VG while VG is far below its value. A switch
  shorting the resistor while PARK was high was tried first: at fast_hot it held MC in
  triode until PARK and moved VG by 13 mV when it opened (2.98 us). A stronger BOOST with
  the 35 pF capacitor overshot VG at fast_hot (0.45 against 0.32 V), and the line can only
  discharge through the 4 shift units (2.9 to 3.6 us). Kept: no extra capacitor, BOOST at
  2 x MP2, the clamp: 1.73 us typical, 1.71 slow_cold, 2.03 fast_hot.

## Wake-up 2.82 us with the leg cascode shorted during BOOST (ref_mirror)
- Failed: shorting the reference leg's cascode while BOOST is high, so that the boost leg
  starts at count 0, moved the typical wake-up from 1.74 to 2.82 us.
- Cause: the boost leg then delivered its full current for all four counts and overdrove
  the gate line, which discharges only through the 4 shift units.
- Fix: not adopted; BOOST starts once vbc is up, and the wake-up row is met at every corner.

## Power-down current 1.57 uA at fast_hot with the new blocks (bias_gen, ota)
- Failed: pd_current 1.57 uA at fast_hot (limit 1 uA).
- Cause: an operating point with each block on its own supply source: bias_gen 374 nA, of
  which 353 nA through the vx_set follower (W/L 7.6, L = 10 um: VT about 0.12 V at ff,
  85 C) with its drain on VDD; each OTA instance 184 nA, through NMOS legs whose drains the
  power-down pull-ups held at VDD (the folding sink under x, and the two 5 uA bias legs).
- Fix: a PMOS header on the follower's drain, x pulled to VSS instead of VDD, and drain-side
  cut switches in the two bias legs: 0.973 uA (bias_gen 35 nA, each OTA 53 nA). The rest
  is the eight latches (292 nA), the dump header (63 nA) and the sequencer.

## Wrong latched bit at fast_hot, sample 3, in the linearity run (benches)
- Failed: in the whole sign-off run the gates check of the linearity bench failed at
  fast_hot, mismatch sample 3: bit 1 stayed on the output side at codes 36, 52 and 76.
  `signoff sim signoff/trasink.toml linearity --corner fast_hot --samples 3` repeated it.
- Cause: numerical. The strobe was a periodic PULSE source, and at some periods ngspice set
  no time point at the end of its edge: at period 36 the first step after the edge began
  was 250 ps (100 ps at the others) and the next, 424 ps, spanned the whole edge, which left
  bit 1's master in the wrong state (0.33 V against 1.32 V); trtol=20 accepted the step.
  The same deck with the strobe as PWL, or with the default trtol, latched code 36 right.
  A resistor-loaded test deck of an 8 MHz PULSE clock missed the breakpoint at 14 of 262
  edges, and PWL with r= repeat at 5 to 17.
- Fix: every bench's clocks and strobes are PWL with every edge written out
  (benches/pulse_train.spice, typed out by benches/gen_pulse_train.py) or a few single PWL
  edges; the latch bench (all 257 strobes, real switch load, mismatch, default trtol) reads
  0 wrong codes at every corner.

## Linearity runs: 8 to 12 CPU-minutes each, and 11 of 30 without a figure (benches/linearity.sp)
- Failed: in the first circuit's clean-clone run each linearity run took 460 to 760 s and
  11 of the 30 gave no figure (10 stopped with "timestep too small" at iref or ld, one
  latched a bit wrong); the 30 runs were 293 of CI's 339 CPU-minutes.
- Cause: the periodic PULSE sources lost edge breakpoints (entry above); the strobe and data
  edges of a code came at three separate instants; KLU kept the pivots of its first
  factorization after a failed Newton step at an edge; the samples were read by 4,600 `meas`
  calls.
- Fix: PWL sources, the edges of a code in one burst, a 250 ns maximum step in the settled
  stretches, Sparse 1.3, chgtol=3e-13, and one interpolation for the 256 samples: about
  3 CPU-minutes a run; the whole CI run is 168 CPU-minutes. In the clean-clone run of this
  version 4 of 30 runs still stop (slow_cold samples 1, 4, 6 at iref, typical sample 9 at
  ld), so rows 1 and 2 stay in signoff/pending.

## Linearity runs: 3 or 4 of 30 still stopped at a strobe edge (benches/linearity.sp)
- Failed: with trtol=20, 3 or 4 of the 30 linearity runs stopped with "timestep too small"
  (slow_cold samples 1, 4, 6 and typical sample 9 at chgtol=3e-13; slow_cold samples 3, 9
  and 10 at chgtol=1e-13), each 0.2 to 0.7 ns after a strobe edge of the source.
- Cause: numerical. Printed at slow_cold sample 3 (`signoff sim ... linearity --corner
  slow_cold`, then the run's deck to 37.1 us): the steps were 60 to 130 ps across the clock
  inverters' edges, which the kit buffer delays past the source's last breakpoint, the
  latch nodes overshot the supply by up to 85 mV, and the next step did not converge at any size.
  The failing edge moved with every change of options (itl4, rshunt, pivrel, pivtol, gmin
  did not help); backward Euler passed but cost twice the time, and breakpoints written
  after each strobe edge passed the seven failing runs but cost 38 % more.
- Fix: the default trtol with chgtol=1e-13. Every run of the ten slow_cold and ten typical
  samples then gave its figure. A run costs about 20 % more CPU: at typical sample 9,
  362 s against 314 s with trtol=20 at the same chgtol, and chgtol=1e-13 against 3e-13
  added 6 % at typical sample 2. The sampled currents agree with the trtol=20 run within
  1e-4 LSB (typical sample 9).

## Bit groups could not match the whole array's second moments (layout/unit_array.py)
- Failed: with bit 0, the 20 gate-line diode units and the 4 level-shift units at the centre of
  the drawn array, no placement gave the bits of 4 units and more the second moments of the
  whole active array: each kept about +44 um2 in x2 and +62 um2 in y2 (printed by the script).
- Cause: the central groups hold the slots of least second moment, so the rest of the array,
  from which every other bit is drawn, has more than the whole.
- Fix: the bits are matched to the pool of their own slots in point-symmetric pairs, so they
  agree with one another: bits 3 to 7 within 5 um2 in x2 and 10 um2 in y2, bit 2 (4 units)
  at +61 and +127 um2, and every bit but bit 0 on the array's centroid within 0.02 um. A
  quadratic gradient then moves the bits by nearly the same fraction, which mostly changes
  full scale.

## CI over its budget with every linearity run measured (benches/linearity.sp)
- Failed: the clean-clone run of the deck above (default trtol, chgtol=1e-13) measured all 30
  linearity runs but took 229.4 CPU-minutes and 1956 s (budget: about 200 CPU-minutes and
  30 minutes on 8 cores). The 30 runs took 173 of them, 5.8 minutes each; the other benches
  63 (loop 16, wakeup 15, function 10, pd 7, latch 7, supply 4).
- Cause: a code costs about 60 time points at about 4 Newton iterations each (typical sample
  2), nearly 45 of them in the two bursts of edges of the strobe and the eight latches.
- Tried, each on the runs that had stopped before (typical sample 9; slow_cold samples 1, 3,
  4, 6, 9, 10; fast_hot sample 2) and on typical sample 2 for the CPU, with the bus moving as
  STB falls:
  1. The bus moving as STB falls, so a code's edges come in two bursts, not three: 17 % less
     CPU a run, every run measured, the same DNL within 1e-5 LSB. Kept.
  2. chgtol=1e-12: 11 % less again, but 2 of 8 runs stopped at a strobe edge (slow_cold
     samples 1 and 3, code period 1 us); newtrunc did not save slow_cold sample 3.
  3. STB straight from its source through 200 Ohm, no kit buffer, with chgtol=1e-12: of the
     4 runs that ended, slow_cold sample 9 stopped at the strobe that loads code 128 (the
     other 4 runs were ended unfinished).
  4. A code period of 1 us at chgtol=1e-13: 4 % less; trtol=10 or vntol=1e-5: 3 % less;
     bypass: none. Breakpoints after every strobe edge: 38 % more. Backward Euler: about
     twice the CPU. trtol=20 stopped runs (entry above).
  5. reltol=1e-3 and abstol=1e-10 in the deck with a 1 us maximum step: 21 % fewer Newton
     iterations on 64 codes at typical sample 1 (currents within 4e-5 LSB), but in the 30
     runs of `signoff sim ... linearity --samples 10` 11 stopped with "timestep too small"
     (4 typical, 5 slow_cold, 2 fast_hot), each 0 to 0.8 ns after a strobe edge. Printed at
     typical sample 3 (every node saved from 208.99 us): after the source's corner the steps
     grew to 128 ps, one step carried the clock inverters from 0.04 to 1.09 V, latch nodes
     came out at 1.27 V, and the next step failed at every size. ngspice's charge tolerance
     is reltol times the larger of |q| and chgtol, so reltol=1e-3 allows about 0.35 V of
     truncation error on a 2 fF node against 35 mV at 1e-4. With the default chgtol
     (1e-14) and reltol=1e-3 the truncation check is as tight as now and the saving is 5 %.
  6. The loop bench, which is not a linearity run: the 0.5 ns step held only inside its two
     records (four bench-only capacitors carrying a 200 MHz ripple), 20 ns in the waits: 22,350
     points in place of 39,200 and 45 % less CPU (204 against 396 CPU-s at typical), every
     figure within 0.003 degree and 0.003 % at the three corners. Kept.
  7. The wakeup, function, pd and supply benches, which are not linearity runs either: the
     clock's kit buffer took most of the wakeup run's iterations (24,600 of 31,400 in a deck
     with the clock, its buffer and the RTL sequencer alone). In wakeup and function the
     clock, which reaches only the RTL sequencer, is a written-out PWL from two periods
     before the release to four after RDY, with no buffer; a 10 or 20 ns maximum step; pd
     averages its 16 clock periods from 0.25 us; supply's clock starts one period before the
     release. The four benches at three corners take 1470 CPU-s against 2455, every figure
     as before within 0.001 LSB, 0.005 us and 0.01 %. Kept.
- Where the time goes (64 codes at typical sample 1, `rusage all`): device evaluation is 92 %
  of the run, factoring 5 %; 3161 equations. With the bus held at code 0 the strobes alone
  still cost 66 % of the iterations (52 time points a strobe period), so the latches'
  clock edges, not the code changes, set the cost. The codes in Gray order (one bit a
  step, half the bit changes) saved 3 %.
- Fix: none yet that keeps every run measured; the run's cost stays in signoff/pending.

## Rows moved by the drawn array's extraction (clean-clone runs of c1edbd6 and 5ea4dc4)
- Moved: settling at slow_cold from 26.7 to 51.1 ns (49.6 and 48.7 ns at typical and
  fast_hot, from 46.0 and 46.6); psrr_1mhz up 0.002 to 0.004 LSB (0.231 at slow_cold);
  psrr_10mhz up 0.015 to 0.021 LSB; pm_full_scale down 0.4 to 0.6 degrees. Every row is
  still met; the 10 MHz stretch row and the psrr design target stay in signoff/pending.
- Cause: not analysed in full. The extraction puts each drain bus's capacitance on its
  switches' sources, where the schematic had none, and gives the gate line its extracted
  capacitance in place of the estimated 1 pF.
- Fix: none; settling keeps 83 % of its margin.

## Sequencer flow: the clock gate's supply pins left open (scripts/seqflow)
- Failed: with dont_touch set on the clock-gate instance u_cg before floorplanning, the power
  grid skipped the cell and its VDD and VSS pins stayed unconnected (ODB-0383).
- Cause: the grid tool does not connect a cell that is marked dont_touch when the grid is
  built.
- Fix: dont_touch on u_cg and the clk net is set right after the power grid
  (scripts/seqflow/keep_clock_gate.tcl); u_cg's supplies are connected in the final layout.

## Sequencer flow: core too narrow for the power grid's straps (scripts/seqflow)
- Failed: at 25 % utilisation the 45 um core could not hold the stock grid's TopMetal straps
  (PDN-0185).
- Cause: the stock grid's strap pitch is wider than so small a core.
- Fix: 15 % utilisation, a 94 x 94 um die with a 58.6 x 56.7 um core.

## Model against the transistors: 0.204 LSB at fast_hot (model/trasink_model.sv)
- Failed: the first model (bit currents and conductances from the block deck, the zero-scale
  current and the summing node's offset from the macro's codes 0 and 255) followed the
  linearity deck within 0.08 LSB of INL at typical and slow_cold, but missed model_agreement
  at fast_hot sample 2 (0.204 LSB against 0.2; `signoff sim ... model --corner fast_hot
  --samples 2`). The difference rose over the first codes (DNL 0.09, 0.03, 0.02 LSB at codes 1
  to 3) and stayed near 0.2 LSB from code 24, the shape of a current that saturates.
- Cause: the return's PMOS sits at VSD = the load's VSG, about 0.12 V at code 0 and fast_hot,
  where a weak-inversion device is still leaving saturation; as the code raises the load's
  VSG, the return grows by about 0.16 uA and takes it from the pin (DR-5). The model had no
  dependence on the voltage at IOUT.
- Fix: the codes deck pulls IOUT down in 50 mV steps at code 0 and the model carries that pin
  current against the pin voltage; the model bench solves the pin voltage on the load's own
  curve (benches/model/load.sp). Agreement 0.020 LSB at fast_hot, 0.011 at typical.

## Power-down current 0.973 uA at fast_hot, above it over mismatch (pd bench)
- Failed: pd_current read 0.973 uA at fast_hot against 1 uA at the nominal draw, and 0.979 to
  0.99994 uA over 5 mismatch samples run by hand; the design target of 30 % margin was missed
  by far, and the row held at the nominal draw only.
- Cause: the pd bench with each block on its own supply branch (benches/pd.sp on the core
  typed out by benches/gen_core_split.py) gave the shares at fast_hot: sequencer 349 nA (113
  of it the clock gate's input switching with the clock running), latches 292 nA (every PMOS
  at L = 0.13 um, where a single device leaks 4.24 nA/um at fast_hot against 0.67 nA/um at
  L = 0.25 um), the dump header 63 nA, IOUT 61 nA, the two OTAs 53 nA each (gate tunnelling
  of their PMOS mirror loads), the rest under 40 nA each.
- Fix: revisions R5 and R5b (doc/design_review.rst): the latches' PMOS but the keepers and
  drivers, ctrl_buf's PMOS, the bias and reference headers at L = 0.25 um; the dump header
  40/0.25 um with 8 fingers; a kit AND gate stops the clock ahead of the clock gate in
  power-down; NMOS cuts at the sources of the output stage's keep-alive and return sinks.
  pd_current 0.607 uA at fast_hot and pd_current_mismatch 0.606 to 0.623 uA over 10 samples
  (pd and pd_mismatch benches, fast_hot). The OTAs' 106 nA of gate tunnelling is left; their mirror loads are
  resized with their operating points (R4-11).

## The output stage's return starved at slow_cold by a PMOS cut (out_stage, R5b-1)
- Failed: the first form of R5b put a PMOS switch, opened by EN, in series with the return's
  PMOS leg. The reading of the revised plan (R5b-1, R5b-2) worked the slow_cold case by hand:
  the switch's drop leaves the return's cascode without headroom, the return falls off and
  I(0) and the 1 MHz ripple path move. It was found by that reading, not by a bench.
- Cause: the switch sat in the return's leg with the least headroom, which is least at
  slow_cold, where the PMOS's VT is highest.
- Fix: the cut is an NMOS (XMRNS, gate EN) on the NMOS side of the return, first between
  the sink and its cascode (1/0.13 um, 22 mV at ss, 1.08 V, 85 C), then at the sink's source
  (8/0.13 um, R5c, below), matched to the keep-alive's cut.

## The pd deck's operating point failed with three macros (benches/pd.sp)
- Failed: the pd deck with three macros (codes 0 and 255 on the split core, and the macro
  with IREF connected) stopped before its transient: the operating point did not converge
  with the default KLU solver.
- Cause: not traced further; the same deck converges with ngspice's sparse solver.
- Fix: `option sparse` in that deck's control block only.

## CI over its budget (R4-17)
- Failed: 287.7 CPU-minutes in the clean-clone run of cce51e5, 2454 s on 8 cores, against a
  budget of 150 CPU-minutes. Seven earlier attempts (above) could not make one 256-code
  transistor sweep cheaper than about 6 CPU-minutes, and CI held 39 of them.
- Cause: the locked rows dnl and inl took their figures from 30 transistor sweeps.
- Fix: the linearity bench is a command bench that takes dnl and inl from the real-number
  model with each sample's block runs on the extracted array (the specification's check for
  records too long for CI); the model bench keeps its 9 sweeps, held by the own rows
  dnl_transistors, inl_transistors and dnl_agreement; `make linearity_full` runs the 30
  sweeps outside CI into doc/linearity_full.md.

## The sequencer's bench missed 5 checks after the clock stop (rtl/tb/seqbench.sv)
- Failed: with the kit AND gate stopping the clock ahead of the clock gate, `make seqbench`
  missed 5 checks in the case "pd 90 ns after gated-clock edge 1": 2 edges counted where 1 was
  expected, en_bias and boost one edge early.
- Cause: the bench, not the sequencer. A release while clk is high passes the rest of the high
  phase as a shortened first pulse, which counts as gated-clock edge 1; the next clk edge then
  comes 75 ns later, inside the bench's fixed 90 ns wait.
- Fix: the case with clk low waits for clk's fall after the edge, then 30 ns; the wake-ups
  release PD at eight phases of clk and the bench prints en_bias's delay (0.56 to 1.44 periods).

## The sequencer flow stopped on a clock-gating command (scripts/seqflow/sequencer.sdc)
- Failed: the flow's synthesis step read the constraints and stopped on
  `set_disable_clock_gating_check` (invalid command name).
- Cause: the synthesis step reads the SDC with a reader that knows fewer commands than
  OpenSTA; OpenSTA has set_disable_inferred_clock_gating, not the other name.
- Fix: `set_disable_inferred_clock_gating [get_cells u_clk_stop]`, run only where the command
  exists; the routed layout meets setup and hold at both corners with 0 route violations.

## Row 3 read 0.443 LSB at a crossing: KLU's wandering solution (benches/psrr.sp)
- Failed: with both cuts of R5b in out_stage, `make crossings` read psrr_1mhz 0.443 LSB at
  ss, 1.08 V, 85 C (4 of 5 crossings over 0.25), and the psrr bench on the extracted array
  0.474 LSB at typical and 0.259 at slow_cold, while the fitted 1 MHz component stayed at
  0.20 to 0.24 LSB. IOUT jumped by 0.1 to 0.2 LSB at irregular instants, before the ripple
  started as well. With the keep-alive cut moved, the typical run stopped with "timestep too
  small" at the strobe edge.
- Cause: numerical. The deck's run printed at ss, 1.08 V, 85 C with KLU and its 10 ns
  maximum step let the return's diode node r2 wander by 2 mV (0.307 uA peak to peak in IOUT
  between 1 and 2 us); the same deck with a 2 ns step, or with ngspice's sparse solver at
  10 ns, gave 0.033 uA. Either cut alone did not show it. The function, settling, loop,
  wakeup and supply benches read the same figures at typical with either solver (within
  2e-6 relative).
- Fix: the psrr deck uses the sparse solver, which also ran its typical corner in 59 CPU-s
  against KLU's 148 to the failure. A 1 ns step (0.5 ns at 10 MHz) reads the same figures
  at slow_cold within 0.001 LSB (0.2283 and 0.3166 against 0.2284 and 0.3175). The
  keep-alive cut moved to the sink's source, where at 1/0.13 um its drop carried EN's
  ripple into the keep-alive (0.249 LSB at slow_cold); at 8/0.13 um, with the return's cut
  matched to it at the return sink's source (R5c), row 3 reads 0.186, 0.228 and 0.156 LSB
  at typical, slow_cold and fast_hot, and the 1.5 to 3 us window before the ripple moves
  less than 0.01 LSB. The cut was moved before the solver was found to be the cause; with
  the sparse solver its place at the sink's drain would also have served, and the source
  placement was kept because cuts matched at both sinks' sources keep the keep-alive and the
  return in step (R5c-1).
