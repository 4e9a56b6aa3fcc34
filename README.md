# trasink

trasink is a hard macro for a wearable photoplethysmography chip: an 8-bit binary-weighted
current-steering DAC in IHP SG13G2 that sinks the LED driver's input current, 0 to 200 uA
full scale (1 LSB = 200 uA/255 = 0.784 uA), from the 1.2 V digital supply (1.08 to 1.32 V,
-20 to 85 C), untrimmed. It has a power-down input and wakes up in a known time under its own
sequencer (8 MHz clock).

The 255 long-channel unit sinks have no cascodes of their own. Their drains are held at VX by
a regulated output cascode, whose OTA copies VX onto the summing node SUM, so the stack fits
in 1.08 V at slow and cold and megahertz supply ripple stays out of the output current. VX is
the drain voltage of the 20 reference units of the gate-line diode and is set by its own
level, vx_set: the VGS of a long NMOS at twice the unit density, less the VGS of a long
follower at a twentieth of it. VT cancels, and the rest rises with temperature as the units'
vdsat does (0.28 V cold, 0.34 V hot), which keeps every unit 0.1 V above vdsat at every
corner. The gate-line diode is closed through an 80 kOhm level shift, so its cascode sits
0.25 V above the gate line and stays saturated where VX lies above VG (fast, hot).

Every block is transistors on the kit's devices. The unit array is drawn (see Layout), and its
extraction stands in for its schematic in every bench that holds it.
Requirements: ../shared/specification.md; the plan: ../shared/architecture.md; the revised
blocks are described below and reviewed in doc/design_review.rst (R3-11 to R3-14).

## Ports

| port | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V digital supply (1.08 to 1.32 V), ground |
| IREF | in | 2 uA reference current into the pin |
| IOUT | out | output current sink, to the LED driver's diode-connected PMOS |
| D[7:0] | in | code, CMOS levels |
| STB | in | rising edge loads D; up to 2 MS/s |
| PD | in | 1 = power-down, asynchronous; hold at 1 while VDD comes up |
| CLK | in | 8 MHz clock for the wake-up sequencer |
| RDY | out | 1 once the wake-up sequence has ended |

## Blocks

```
 IREF 2 uA        VDD                                              IOUT (to the LED
   |               |                                                 ^   driver's diode)
 [ref_mirror] -- VG (gate line) --> [unit_array: 255 units, 20 + 4 gate-line diode units]
   | x9.4 NMOS (cascoded diode and leg), 1:1 PMOS, MC + 80 kOhm level shift into VG
   |                                   | u0..u7 (bit b: 2^b units)
 [bias_gen] vx_set, vbc (filtered),    v
   vbcp, vddf (0.2 MHz), replica ---> [switches x8] --- dump side to VDD (header)
   |      \                            | SUM
   |    [ota, dump amplifier]: vdump   [out_stage]: cascode MOC SUM -> IOUT (gate VGC),
   |            VX (+) ----> [ota] <---- SUM (-); output VGC -> MOC   clamp, keep-alive, return
 D0..D7, STB --> [latch_driver x8] -- go/gd gates (PARK and PD forcing)
 CLK, PD ------> [sequencer] -- EN_BIAS, BOOST, EN_LOOP, REL_CLAMP, PARK, RDY
```

| block | what it does |
|---|---|
| ref_mirror | IREF into a cascoded NMOS diode (the cascode shorted in power-down and during BOOST), a x9.375 cascoded leg into a 1:1 PMOS stage (gate decoupled to VDD), MC and the 80 kOhm level shift into the gate line; the 4 level-shift units carry 3.1 uA; a diode-connected NMOS across the shift charges VG at wake-up; BOOST puts 2 x the stage's current into VG for four counts |
| bias_gen | cascoded PMOS legs from one master; vx_set (VT-cancelling pair); vbc (MC's density on vx_set, filtered at 0.2 MHz, the filter shorted while PARK is high); vbcp; the dump replica (one MSB finger at the dump switches' VDS); vddf (VDD through 80 kOhm into 10 pF, shorted while PARK is high); every node to a rail in power-down |
| unit_array | 255 units (W = 1.5 um, L = 10 um, 0.784 uA, gm/ID ~10), 20 reference units at VX, 4 level-shift units on VG, 91 dummies (the drawn array's ring); one kit instance each |
| switches | per bit an output-side triode switch (gate at vddf) and a dump-side follower (gate at vdump), width by weight; the dump drains reach VDD through a header opened in power-down |
| latch_driver | master-slave latch on STB and the two switch-gate drivers; PARK forces the dump side, PD both gates to VSS |
| ota | PMOS-input folded cascode (gm ~150 uS, output floor ~0.28 V, slew ~6 V/us on VGC); a second instance at 2/5 of the current drives vdump from the replica |
| out_stage | output cascode (W = 100 um, L = 1 um), 1.5 pF on VGC, clamp, 9.4 uA keep-alive at SUM, 8.9 uA weak-inversion return into IOUT, both sinks cut at their sources in power-down |
| sequencer | rtl/sequencer.sv, see below |

## Wake-up sequencer

The sequencer (rtl/sequencer.sv) releases the bias, the output loop and the clamp by counting
the 8 MHz clock after PD falls. Its state is six flops: a two-flop synchroniser of the release
and a 4-bit count whose successive codes differ in one bit. Every output is one flop output or
one kit gate that reads each count bit once, so an output cannot glitch while the count
steps. A kit AND gate (sg13g2_and2_1, u_clk_stop) of the clock and the flops' reset is the
only cell on the free-running clock; behind it the kit's clock gate sg13g2_lgcp_1 is the only
cell on the stopped clock, and the flops, the synchroniser included, run on the gated clock.
In power-down every flop is reset, the clock stops at the AND gate's input and the gate is
closed, so nothing behind the AND gate switches and the sequencer draws leakage only.
benches/seq_pd.sp measures the synthesised netlist alone in power-down with the clock
running: 0.238 uA at fast_hot, of which 0.0004 uA follows the clock
(`make seq_pd`, schematic of the kit cells).

| port | dir | function |
|---|---|---|
| clk | in | 8 MHz clock, free-running, also in power-down |
| pd | in | 1 = power-down, asynchronous: resets every flop, stops the clock and closes the clock gate; hold at 1 while VDD comes up |
| en_bias | out | bias generator on |
| boost | out | fast-start boost of the bias |
| en_loop | out | output regulation loop on |
| rel_clamp | out | 1 = output clamp released |
| park | out | 1 = every bit held on the dump side |
| rdy | out | 1 once the sequence has ended |

In power-down en_bias, boost, en_loop, rel_clamp and rdy are 0 and park is 1. The flops
are reset by pd alone, so PD must be held at 1 from power-up until VDD is within its range.
Powered up with PD at 0, the flops can start in a state that holds rdy at 1 with en_bias at
0 and no output current, and only a PD pulse clears it.

After the release the synchroniser's second flop (run) rises at the second gated-clock edge,
which is count 0. A release while clk is high passes the rest of that high phase through the AND
gate as a shortened first pulse; it may clock the synchroniser's first flop or not (every
other flop holds its reset code there), so it counts as the first edge or not at all. Every
later gated-clock edge is one count of 125 ns.

| count | time after count 0 | event |
|---|---|---|
| 0 | 0 | en_bias and boost on |
| 4 | 0.500 us | boost off |
| 8 | 1.000 us | en_loop on |
| 9 | 1.125 us | rel_clamp on |
| 11 | 1.375 us | park off |
| 13 | 1.625 us | rdy on, the count stops and the clock gate closes |

en_bias therefore rises 0.5 to 2 clock periods after the release and rdy 13 periods after
en_bias; the sequencer's Icarus bench releases PD at eight phases of clk and reads 0.56 to
1.44 periods (`make seqbench`, RTL). In benches/seq_try.sp (`signoff sim signoff/trasink.toml seq_try --corner typical`,
the RTL through d_cosim against the synthesised netlist on the kit cells' transistors) PD is
released at 0.5 us, en_bias rises at 0.688 us and rdy at 2.313 us, and the two agree within
0.33 ns on every edge (`make seq_try` on this version's sequencer).

The count runs through the codes below. The decode gates are kit cells instantiated in the
RTL, so that synthesis keeps them as written. A simulation-only block in rtl/sequencer.sv
derives every output from the codes with these equations and stops the simulation at time 0
if they disagree with the counts above.

| code | count[3:0] | en_bias | boost | en_loop | rel_clamp | park | rdy |
|---|---|---|---|---|---|---|---|
| reset | 0000 (run = 0) | 0 | 0 | 0 | 0 | 1 | 0 |
| c0 | 0000 | 1 | 1 | 0 | 0 | 1 | 0 |
| c1 | 0001 | 1 | 1 | 0 | 0 | 1 | 0 |
| c2 | 0011 | 1 | 1 | 0 | 0 | 1 | 0 |
| c3 | 0010 | 1 | 1 | 0 | 0 | 1 | 0 |
| c4 | 0110 | 1 | 0 | 0 | 0 | 1 | 0 |
| c5 | 0111 | 1 | 0 | 0 | 0 | 1 | 0 |
| c6 | 0101 | 1 | 0 | 0 | 0 | 1 | 0 |
| c7 | 0100 | 1 | 0 | 0 | 0 | 1 | 0 |
| c8 | 1100 | 1 | 0 | 1 | 0 | 1 | 0 |
| c9 | 1101 | 1 | 0 | 1 | 1 | 1 | 0 |
| c10 | 1001 | 1 | 0 | 1 | 1 | 1 | 0 |
| c11 | 1011 | 1 | 0 | 1 | 1 | 0 | 0 |
| c12 | 1010 | 1 | 0 | 1 | 1 | 0 | 0 |
| c13 | 1110 | 1 | 0 | 1 | 1 | 0 | 1 |

| output | equation | cell |
|---|---|---|
| en_bias | run | flop output |
| boost | run & ~count[3] & ~count[2] & ~pd | sg13g2_nor4_1 |
| en_loop | count[3] | flop output |
| rel_clamp | count[3] & (count[1] \| count[0]) | sg13g2_o21ai_1 and sg13g2_inv_1 |
| park | ~(count[3] & count[1]) | sg13g2_nand2_1 |
| rdy | count[3] & count[2] & count[1] | sg13g2_and3_1 |

boost is the one output that is 1 at the reset code, so pd forces it low in its own gate at
power-down entry.

### In the benches

`make all` builds build/seq/sequencer.vvp (the RTL, Icarus) and
build/seq/sequencer_cells.spice (Yosys onto sg13g2_stdcell, subcircuit sequencer_cells on the
kit cells' transistor netlists). spice/sequencer_cosim.spice runs the RTL through ngspice's
d_cosim with kit-buffer outputs. Both subcircuits have the ports
`clk pd en_bias boost en_loop rel_clamp park rdy VDD VSS`. A deck that uses the RTL defines
its d_cosim model at its top level, beside the include:

    .include $ROOT/spice/sequencer_cosim.spice
    .model sequencer_vvp d_cosim simulation="ivlng" delay=0.1n
    + sim_args=["$ROOT/build/seq/sequencer.vvp"]

One d_cosim instance can run in one ngspice run. Icarus takes pd = 1 from ngspice at time 0
as an edge, so the flops start in reset. A plain Icarus bench must set pd in an initial
block, because an initial value in its declaration makes no edge and leaves the flops unknown.

## Layout

The unit array is drawn by layout/unit_array.py, a gdstk script, into
build/gds/unit_array.gds (built by `make`, never committed). Each device is the kit's nmos
PCell (KLayout's SG13_dev library, W = 1.5 um, L = 10 um, one call through $PYTHON_EXE),
turned so that its channel runs along y, with its gate contact on a poly tab at its left.

| figure | value |
|---|---|
| size | 84.50 x 113.12 um (unit_array.area_um2 = 9558.6 um2, from LVS) |
| slots | 37 columns x 10 rows at a 2.25 um column pitch |
| active slots | 8 rows x 35 columns: 255 bit units, 20 gate-line diode units, 4 level-shift units, 1 dummy |
| dummies | 91: a ring of two rows of 37 and two columns of 8, and the slot opposite bit 0 |
| substrate ties | 5 rows across the whole width, at most three unit rows apart |
| wiring | gate line on Metal1 in every row; one Metal3 track a drain net in every row; ports on Metal4 buses over the middle columns |

Bit 0 sits at the centre, with the gate-line diode in two rows of ten around it and the
level-shift units at their ends. Every other bit is placed in point-symmetric pairs, so its
centroid is the array's, and the pairs are chosen by annealing so that the bits' second
moments agree. The script prints each group's residuals against the whole active array:

| group | units | x (um) | y (um) | x2 (um2) | y2 (um2) | xy (um2) |
|---|---|---|---|---|---|---|
| b0 | 1 | 0.000 | -5.690 | -518.23 | -636.22 | 0.00 |
| b1 | 2 | 0.000 | 0.020 | -108.16 | -383.31 | 342.02 |
| b2 | 4 | 0.000 | 0.020 | 61.43 | 127.45 | -7.50 |
| b3 | 8 | 0.000 | 0.020 | 47.51 | 60.90 | -4.43 |
| b4 | 16 | 0.000 | 0.020 | 42.45 | 58.53 | -4.29 |
| b5 | 32 | 0.000 | 0.020 | 43.40 | 61.74 | -1.97 |
| b6 | 64 | 0.000 | 0.020 | 44.03 | 68.62 | -2.81 |
| b7 | 128 | 0.000 | 0.020 | 45.45 | 65.35 | -2.40 |
| ref | 20 | 0.000 | 0.020 | -462.54 | -635.98 | 0.00 |
| shift | 4 | 0.000 | 0.020 | -335.98 | -635.98 | 0.00 |

The central groups hold the slots of least second moment, so bits 2 to 7 share an excess
against the whole array and are matched to one another instead (doc/failures.md).

![The drawn unit array, each unit coloured by its group](doc/unit_array_layout.png)

signoff/unit_array.toml signs the array off alone: zero errors in the kit's KLayout DRC deck
(antenna and density rules not run),
an LVS match (370 devices, 11 ports), extraction with wire resistance, and the own row
bit_weight (the largest error of a bit's weight, drains at 0.3 V, 10 mismatch samples at each
corner; at most 0.35 LSB). signoff/trasink.toml simulates the array's extraction with
capacitance only (1090 fF of wiring), in place of the schematic and the gate line's estimated
1 pF, in every bench that holds the array. The wires' resistance moved the largest bit-weight
error by at most 0.016 LSB (typical, two samples, DC); it adds 4,860 resistors to the
array's netlist (run of 6c2f69c) and was not tried in the macro's transient benches.

The project checks two of the kit's rules with its own scripts, run by `make rules` on the
built GDS: layout/rules/lub.py (LU.b: every point of an N+ area outside an NWell within 20 um
of a substrate tie) and layout/rules/spacing.py (the space beside wide Metal1 to Metal5 and
TopMetal2 lines). Each prints a line per violation and exits 1 on one, 2 when it cannot run.
tests/test_rules.py builds their planted cases (tests/cases/rules/) into GDS files. The kit's
own deck (run_drc.py on each planted GDS, flat and deep mode, once outside CI) passes five
kinds of planted case that the scripts catch: two facing wide lines, a
slot in one wide shape, a jogged neighbour, and an N+ area whose far end or corner is beyond
20 um while another part is near a tie. The layout fault of signoff/unit_array.toml
(tests/cases/fault_tie_row.patch) drops the middle tie row; lub.py then reports 148 parts of
N+ areas beyond reach.

## Files

| file | what |
|---|---|
| spice/ref_mirror.spice, bias_gen.spice, switches.spice, latch_driver.spice, ota.spice, out_stage.spice, ctrl_buf.spice, wire_loads.spice | the blocks, hand-written subcircuits, each size's reason beside the device |
| spice/unit_array.spice | generated by spice/gen_unit_array.py (one kit instance a unit) |
| layout/unit_array.py, layout/plot.py | the drawn unit array (gdstk, the kit's nmos PCell) into build/gds/unit_array.gds, and its plot doc/unit_array_layout.png |
| layout/rules/ | the project's own checks of LU.b and of the wide-metal spacing on a GDS (klayout.db), with tests/test_rules.py and their planted cases in tests/cases/rules/ |
| spice/trasink_core.spice | hand-written top of the analog blocks |
| spice/sequencer_cosim.spice | the sequencer's RTL in the benches (ngspice d_cosim, Icarus), outputs through kit cells |
| rtl/sequencer.sv, rtl/seq.mk, scripts/seq/ | the wake-up sequencer, its Icarus build and its Yosys synthesis onto sg13g2_stdcell, written as SPICE on the kit cells' transistor netlists |
| benches/*.sp | the benches (plain ngspice decks), named as their rows' benches; bias prints saturation margins and drain levels, seq_try and seq_pd check the sequencer alone |
| benches/pulse_train.spice | generated by benches/gen_pulse_train.py: PWL pulse trains with every edge written out, for the benches' clocks and strobes (pulse_burst: the 21-period sequencer clock of the wakeup and function benches) |
| benches/crossings/crossings.toml | the crossing corners, run by `make crossings` outside CI |
| tools/trameas/ | the measurement code that the benches' post scripts run, with tests under tests/ |
| model/trasink_model.sv, model/tb_sweep.sv | the real-number model of the macro and its 256-code sweep in Icarus |
| benches/model.py, benches/model/ | the model bench and the linearity bench (command benches, `python3 benches/model.py` and `python3 benches/model.py linearity`): block runs for the model's parameters and the model's sweep; in the model bench's mismatch runs the transistor sweep (benches/linearity.sp) of the same sample beside it |
| benches/gen_core_split.py | types out build/trasink_core_split.spice, the core with a VDD pin for each block, for the pd bench's shares |
| doc/linearity_full.py | writes doc/linearity_full.md from `make linearity_full` (the 30 transistor sweeps outside CI) |
| benches/model_yield/, model/tb_transfer.sv | the model's linearity yield over 1,000 mismatch samples a corner (`make model_yield`, outside CI), recorded in doc/model_yield.md |
| rtl/tb/ | the sequencer's self-checking bench with the model (seqbench.sv), its reset test (seqreset.sv) and their script |
| scripts/seqflow/ | the sequencer through the kit's stock OpenROAD flow (ORFS) to a routed layout, timed at the slow and fast corners with a 5 % derate |
| tests/cases/fault_psrr_vpg.patch, fault_msb127.patch, fault_rel_clamp_early.patch, fault_tie_row.patch | the planted faults: two in circuits and one in the logic (signoff/trasink.toml), one in the layout (signoff/unit_array.toml) |
| gmid/ | gm/ID, fT and gm/gds tables of sg13_lv_nmos and sg13_lv_pmos (generated by gmid/gmid.py) |
| signoff/ | the sign-off configurations (trasink.toml for the macro, unit_array.toml for the drawn array alone, with benches/unit_array_dc.sp), the locked limits, the pending list |
| doc/design_review.rst, doc/failures.md, doc/crossings.md, doc/period.md, doc/linearity_full.md | the review table, the design failures met, the crossing runs (written by doc/crossings.py), the transistor sweeps at two code periods (doc/period.py) and over 30 samples (doc/linearity_full.py) |

## Results

The figures below were made by the clean-clone run of `.ci/run` on commit e729205 (`signoff
run signoff/trasink.toml`, whole), which ended SIGNOFF PASS. Every gating row is met, and
the stretch row psrr_10mhz is missed. In every transistor row but latch_hold the unit array
is its drawn layout's extraction (capacitance only, 1090 fF of wiring), and every other block
is its schematic with estimated wire loads, so signoff labels the rows "on the schematic".
The sequencer is its RTL through d_cosim in the function and wakeup benches and its
synthesised kit-cell transistors (no wire loads) in the pd, pd_mismatch and supply benches.
latch_hold's bench holds the eight latch bits with their switches, the bias generator and
the dump amplifier on lumped unit devices (schematic). The sequencer's own rows are logic:
its Icarus bench with the model, and its routed layout from the OpenROAD flow. Each row is
the worst over the mismatch samples where it has them. The margin is the distance of the
worst corner from the limit, as a share of the limit; the design target is 30 %.
doc/datasheet.md gives the same table with the macro's operation and curves.

dnl and inl are the model's figures with each sample's block runs on the extracted array
(model, block runs of the extracted array): the linearity bench runs the reference, bias and
array blocks of each sample and corner and the macro's short codes deck, and the
real-number model gives the 256 codes. The transistors' own sweeps are held by
dnl_transistors and inl_transistors (the model bench's 9 sweeps, samples 1 to 3 at each
corner, the same draws as the linearity bench's), and the model's DNL against theirs by
dnl_agreement.

| row | limit | typical | slow_cold | fast_hot | margin |
|---|---|---|---|---|---|
| dnl (10 samples, model, block runs of the extracted array) | <= 0.7 LSB | 0.366 | 0.414 | 0.317 | 41 % |
| inl (10 samples, model, block runs of the extracted array) | <= 1.0 LSB | 0.285 | 0.296 | 0.358 | 64 % |
| psrr_1mhz | <= 0.25 LSB | 0.186 | 0.228 | 0.156 | 9 % |
| psrr_10mhz (stretch) | <= 0.25 LSB | 0.275 (missed) | 0.317 (missed) | 0.247 | - |
| settling | <= 300 ns | 50.0 | 51.9 | 48.9 | 83 % |
| wakeup | <= 3 us | 1.73 | 1.73 | 2.02 | 33 % |
| pd_current | <= 1 uA | 0.029 | 0.004 | 0.607 | 39 % |
| supply_current | <= 400 uA | 303.9 | - | - | 24 % |
| function_typical | <= 5 LSB | 0.79 | - | - | 84 % |
| function | <= 10 LSB | 0.79 | 2.08 | 3.83 | 62 % |
| pm_code0 | >= 45 deg | 70.9 | 72.0 | 69.7 | 55 % |
| pm_full_scale | >= 45 deg | 73.2 | 74.2 | 72.3 | 61 % |
| model_agreement (3 samples) | <= 0.2 LSB | 0.011 | 0.020 | 0.020 | 90 % |
| sequencer_bench | 0 failures | 0 | - | - | - |
| sequencer_reset | 0 unknown outputs | 0 | - | - | - |
| flow_setup_slow / fast | >= 0 ns | 74.2 / 74.6 | - | - | - |
| flow_hold_slow / fast | >= 0 ns | 0.418 / 0.146 | - | - | - |
| flow_route | 0 violations | 0 | - | - | - |
| dnl_transistors (own, 3 samples) | <= 0.7 LSB | 0.360 | 0.400 | 0.315 | 43 % |
| inl_transistors (own, 3 samples) | <= 1.0 LSB | 0.290 | 0.303 | 0.362 | 64 % |
| dnl_agreement (own, 3 samples) | <= 0.1 LSB | 0.007 | 0.020 | 0.020 | 80 % |
| pd_current_iref (own) | <= 1 uA | 0.029 | 0.004 | 0.582 | 42 % |
| pd_current_mismatch (own, 10 samples) | <= 1 uA | - | - | 0.623 | 38 % |
| latch_hold (own, 3 samples) | 0 wrong of 257 | 0 | 0 (1) | 0 (1) | - |
| model_dnl (own, no mismatch) | <= 0.7 LSB | 0.020 | - | - | 97 % |

(1) The row holds at typical in CI; at slow_cold and fast_hot the same 3 samples ran once
outside it on this version's latches (`signoff sim signoff/trasink.toml latch --corner
typical,slow_cold,fast_hot --samples 3`, 0 wrong codes in each of the 9 runs).

dnl's worst figure, 0.414 LSB at slow_cold sample 1, is the model's; the transistors read
0.400 LSB on the same sample. The transistor sweeps of all 30 samples (`make
linearity_full`, outside CI, on commit 4054389, whose circuit is e729205's; the tree then
differed only in the README and the pending list) give a worst DNL of 0.360, 0.400 and
0.315 LSB and a worst INL of 0.290, 0.303 and 0.362 LSB at typical, slow_cold and fast_hot,
every sample within both limits (doc/linearity_full.md). The linearity deck places the macro ahead of the bench's
kit devices, so that the block deck draws the same mismatch. Over 1,000 mismatch samples at
each corner the model's worst DNL is 0.623 LSB and worst INL 0.410 LSB, at slow_cold, every
sample within both limits (doc/model_yield.md, run on the model and decks of commit 6c2f69c).

The power-down current is 0.607 uA at fast_hot at the nominal draw and 0.606 to 0.623 uA
over the 10 mismatch samples of pd_current_mismatch, within the design target of 0.7 uA; at
the three crossings at 85 C it is at most 0.607 uA (doc/crossings.md). The pd bench gives
each block's share on its own supply branch (nA, fast_hot, codes 0 and 255, clean-clone run
of e729205, unit array extracted):

| block | code 0 | code 255 |
|---|---|---|
| sequencer (kit cells, clock running) | 240 | 240 |
| latches and drivers, 8 bits | 150 | 125 |
| dump amplifier (OTA instance) | 53 | 53 |
| output OTA | 53 | 53 |
| IOUT (into the pin) | 40 | 40 |
| switches and dump header | 21 | 21 |
| ref_mirror | 17 | 17 |
| bias_gen | 13 | 13 |
| ctrl_buf | 11 | 11 |
| out_stage | 8 | 8 |

The sequencer's share is its cells' leakage: its clock stops at an AND gate ahead of the
clock gate in power-down (0.4 nA follows the clock, `make seq_pd`). The OTAs' shares are gate
tunnelling of their PMOS mirror loads (XM7, XM8, 44 um2 of gate each). The latches' PMOS but the keepers and drivers, ctrl_buf's
PMOS and the headers are at L = 0.25 um, where the kit's PMOS leaks 0.67 nA/um at fast_hot
against 4.24 nA/um at 0.13 um (single-device DC runs, not kept in the project), and NMOS cuts open the output stage's keep-alive and return
(doc/failures.md, doc/design_review.rst R4-9 and R5 to R5c).

signoff/unit_array.toml, in the same run, ended SIGNOFF PASS: DRC clean, LVS matched,
bit_weight 0.138 LSB worst (at most 0.35, 10 samples at each corner, with wire resistance),
area 9558.6 um2, and the layout fault caught.

The planted faults are caught in the same run: psrr_vpg_to_vss (the 2 pF on the 1:1 PMOS
stage's gate returned to VSS) fails psrr_1mhz (2.05 to 2.96 LSB), msb_127_units (the MSB
group drawn with 127 units) fails model_dnl (1.0 LSB), and rel_clamp_early (the pins of
rel_clamp's gate swapped) fails sequencer_bench (220 failures). The bias bench reads the operating points of named unit devices,
which the extraction renumbers, so it runs on the schematic (`signoff sim
signoff/trasink.toml bias --corner typical,slow_cold,fast_hot --schematic`). Its run on
commit e729205 gave:

| figure | typical | slow_cold | fast_hot | target |
|---|---|---|---|---|
| VX (V) | 0.306 | 0.280 | 0.340 | |
| MSB unit VDS - vdsat at code 255 (V) | 0.113 | 0.107 | 0.118 | >= 0.1 |
| MC VDS - vdsat (V) | 0.198 | 0.315 | 0.060 | >= 0.1 |
| 1:1 PMOS stage VSD - vdsat (V) | 0.080 | 0.073 | 0.084 | >= 0.1 |
| output cascode VDS - vdsat at code 255 (V) | 0.217 | 0.084 | 0.350 | |
| SUM - VX at code 0 / 255 (mV) | 0.84 / -0.12 | -0.85 / -2.13 | 2.15 / 1.14 | +-1 |
| dumped drains from VX at code 0 (mV) | +0.8 to +6.6 | -5.9 to -2.0 | +4.8 to +16.3 | +-10 |
| full scale (uA) | 199.97 | 198.38 | 203.01 | |

doc/crossings.md holds the same benches at the five crossings (`make crossings`, run on
commit e729205's circuit): every row is met there, the output cascode has -5 mV at ss,
1.08 V, 85 C, and the 10 MHz stretch row is missed at three of them.

Not met yet (signoff/pending, printed by CI): the macro's area (only the unit array is
drawn), the 10 MHz stretch row, the sequencer bench's blind spot for a pulse that zero-delay
simulation cannot show, and the design targets listed there. doc/failures.md keeps each
design failure met so far, doc/design_review.rst the review table.

![DNL and INL, typical, transistor sweeps of the extracted array, 3 mismatch samples](doc/linearity_typical.png)
![Function bench, typical](doc/function_typical.png)

These plots and the others of doc/datasheet.md are written by `make plots` (doc/plots.py)
from the run on commit e729205.

## Set-up and use

The project needs, on PATH: ngspice 45 (with OSDI and d_cosim), Icarus Verilog 13, Yosys,
OpenROAD with the OpenROAD flow scripts at $FLOW_HOME (default /opt/orfs/flow), python3, the IHP SG13G2 kit under $PDK_ROOT, $PYTHON_EXE with KLayout's Python module (for
the kit's PCells), and the sign-off command `signoff`. These come with the machine: `.ci/run`
checks that they are there and fails if one is missing. It installs make, git and awk from
Debian where they are missing, and numpy, matplotlib, pytest, gdstk and klayout from PyPI. `signoff run` ends in one of SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR;
only SIGNOFF PASS is signed off. What is not met yet is listed, with its figure, in
signoff/pending, which CI prints.

On a fresh machine these two commands do all the set-up and run the work:

    make demo     # builds, then runs the function bench at the typical corner and prints
                  # the code-to-current table
    make check    # what CI runs: build from source (the array's GDS too), gm/ID tables,
                  # pytest, the project's layout checks, and signoff run on signoff/trasink.toml
                  # and signoff/unit_array.toml, whole

`make crossings` runs the short benches at the crossings (outside CI, about 40 CPU-minutes);
`python3 doc/crossings.py > table` writes the tables of doc/crossings.md from its two folders.
`make period` runs the transistor sweep at fast_hot and at ff, 1.08 V, 85 C at two code periods (outside
CI, about 40 CPU-minutes) and writes the table of doc/period.md into build/period/table.md.
`make layout` draws the array and its plot. `make model_yield` runs the model's DNL and INL
over 1,000 mismatch samples at each corner (outside CI, about 250 CPU-minutes on 6 workers)
and writes doc/model_yield.md. `make linearity_full` runs the transistor sweep over the 10
mismatch samples at each corner (outside CI, about 3 hours of CPU, LINEARITY_FULL_JOBS runs
at a time) and writes doc/linearity_full.md. `make seqflow` takes the sequencer through the OpenROAD flow
into build/seqflow (about 1 CPU-minute), and `make seqbench` runs its Icarus bench and reset
test into build/seq/bench.

## Run times

- One whole CI run (`.ci/run` on a clean clone, run here with HOME set to an empty folder on
  this machine's 8 cores: packages, build with the array's GDS, gm/ID tables, 204 tests, the
  project's layout checks, `signoff run` whole on signoff/trasink.toml with its three faults
  and on signoff/unit_array.toml with the layout fault): 1160 s (19 minutes) wall time and
  119.5 CPU-minutes (user plus system of every process it started), as `.ci/run` prints at
  its end, on commit e729205. The same run on commit 2e14bf4 (only the documents and the
  pending list changed) took 1337 s and 131.3 CPU-minutes, and on commit b01487b (the pd
  bench checks all three sequencers) 1492 s and 144.0 CPU-minutes; both gave every figure
  the same. The same work thus printed 119.5 to 144.0 CPU-minutes on those hosts.
- On a slower host of the same kind (8 cores), the same work on commit f5a765e (documents
  only) took 2604 s and 253.7 CPU-minutes, and on commit 036b29a (a comment in the RTL,
  documents) 2544 s and 265.2 CPU-minutes, over the 150 CPU-minute budget. Both gave
  SIGNOFF PASS on both configurations with the same notes. One transistor sweep alone on that idle host (bench
  linearity_sweep, typical) took 758 s of CPU, about twice the 6 minutes of the earlier
  runs, so the model bench's 9 sweeps alone cost about 114 CPU-minutes there. A 2-core
  host of that speed would need about 127 minutes, which is over CI's 120. The miss is on
  signoff/pending (ci_budget).
- The run on commit 9f0438a, whose linearity rows came from 30 transistor sweeps, took
  2373 s and 281.7 CPU-minutes.
- The benches of that run, as elapsed time of the one-thread runs from their folders' first
  and last file times (several runs shared the 8 cores, so these are not CPU times): the
  model bench 59.8 minutes for its 10 runs (each of its 9 mismatch runs holds one transistor
  sweep, 6.0 to 7.0 minutes), function 14.1, wakeup 13.1, loop 12.2, linearity 9.0 for its 30
  runs (block decks and the model, about 18 s each), pd 6.8, latch 6.5, supply 3.9,
  pd_mismatch 2.5 for its 10 runs, psrr 2.4, settling 2.0, seqflow 0.8, seqbench 0.1.
- One transistor sweep of the linearity deck (one mismatch sample, 256 codes in one 513 us
  transient, bench linearity_sweep): about 6 minutes; `make linearity_full` runs 30 of them.
