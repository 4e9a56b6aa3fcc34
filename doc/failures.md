# trasink: design failures

Each failure met while building the first transistor circuit: what failed, its cause,
its fix. Figures are from `signoff sim signoff/trasink.toml BENCH --corner CORNER` on the
schematic unless a line says otherwise.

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
  (sg13g2_lgcp_1); 0.358 uA at fast_hot (`make -f rtl/seq.mk seq_pd`).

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
  2.5 us windows and a 0.5 ns maximum step. Both loop rows are met at all three corners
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
