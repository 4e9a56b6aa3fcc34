# trasink datasheet

trasink is an 8-bit binary-weighted current-steering DAC that sinks the input current of an
LED driver in a wearable photoplethysmography chip. It is a hard macro in IHP SG13G2 on the
1.2 V digital supply (1.08 to 1.32 V, -20 to 85 C), untrimmed, with 200 uA full scale
(1 LSB = 200 uA/255 = 0.784 uA), a power-down input and a wake-up sequencer.

| corner | process | VDD | temperature |
|---|---|---|---|
| typical | tt | 1.2 V | 27 C |
| slow_cold | ss, wcs passives | 1.08 V | -20 C |
| fast_hot | ff, bcs passives | 1.32 V | 85 C |

## Design

The 255 unit sinks are long NMOS devices (W = 1.5 um, L = 10 um, gm/ID about 10) without
cascodes of their own. Bit b steers 2^b units either to the summing node SUM or to a dump
node that the dump amplifier holds at the same level. A regulated cascode (OTA and output
NMOS) holds SUM at VX, the drain voltage of the 20 reference units of the gate-line diode,
so every unit sees the reference's VDS at every code, within about 2 mV on SUM and 16 mV on
the dumped drains at fast_hot (bias bench). The stack fits in 1.08 V at slow and cold, the
mirror ratio does not depend on the units' VDS, and supply ripple at 1 MHz is held off the
output current. VX comes from a VT-cancelling pair and rises with
temperature as the units' vdsat does, keeping each unit 0.1 V above vdsat.

The unit array is drawn (84.5 x 113.1 um, 370 devices with 91 dummies, common-centroid in
point-symmetric pairs with bit 0 and the reference at the centre); every other block is a
schematic with estimated wire loads. The sequencer is synthesised logic on sg13g2_stdcell,
routed by the kit's OpenROAD flow.

![unit array layout](unit_array_layout.png)

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | digital supply, also the dump current's return |
| VSS | supply | 0 V | ground |
| IREF | input | | 2 uA reference current into the pin |
| IOUT | output | VDD less the load's VSG | current sink, 0 to 200 uA, into the LED driver's diode-connected PMOS; the plan's headroom budget asks 0.49 V or more at slow_cold |
| D[7:0] | input | CMOS | code |
| STB | input | CMOS | a rising edge loads D; up to 2 MS/s |
| PD | input | CMOS | 1 = power-down, asynchronous; hold at 1 while VDD comes up |
| CLK | input | CMOS | 8 MHz clock of the wake-up sequencer, may run in power-down |
| RDY | output | CMOS | 1 once the wake-up sequence has ended |

## Normal operation

**Codes.** The output current is I(0) + code x 1 LSB, with I(0) about 0.5 to 0.8 uA
(function bench). D is loaded into the data latches on the rising edge of STB and steers the
bits from that edge on. D must be stable ahead of the rising edge and may change from the
falling edge on, because the latches have no hold time on that edge (row latch_hold). The
benches give D at least 100 ns of set-up. A step from code 0 to 255 settles to 0.5 LSB within
the settling row's time.

**Power-down.** PD = 1 turns off the bias and the loop, drives both gates of every switch
pair to VSS and resets the sequencer, which stops its own clock. The supply and output
currents then fall to the power-down row's figure. The latches stay powered: a code loaded
in power-down is the one the output takes at wake-up (the wakeup bench loads its code there).
PD must be held at 1 from power-up until VDD is within its range, because the sequencer's
flops are reset only by PD. Powered up with PD at 0 they can start in a state that holds
RDY at 1 with the bias off and no output current, and only a PD pulse clears it.

**Wake-up.** When PD falls, the sequencer counts the gated 8 MHz clock: the bias starts
with a boost 0.5 to 2 clock periods after the release, the loop is enabled, the output clamp
is released, the bits leave the dump side, and RDY rises 13 counts after the bias came on
(1.70 to 1.81 us after the release at 8 MHz in the sequencer's Icarus bench, which releases
PD at eight phases of CLK). The output is within 0.5 LSB of its settled value within the wake-up row's time.

| count | event |
|---|---|
| 0 | bias and boost on |
| 4 | boost off |
| 8 | loop on |
| 9 | clamp released |
| 11 | bits leave the dump side |
| 13 | RDY on, the sequencer's clock stops |

## Specification and results

The limits are those of the specification; the figures come from the clean-clone run of
`.ci/run` on commit e729205 (`signoff run signoff/trasink.toml`, whole, which ended SIGNOFF
PASS). In every transistor row the unit array is its drawn layout's extraction (capacitance
only) and every other block its schematic with estimated wire loads, so signoff labels the
rows "on the schematic". dnl and inl come from the real-number model with each sample's
block runs on the extracted array (model, block runs of the extracted array); the
transistors' own sweeps of samples 1 to 3 are the rows dnl_transistors and inl_transistors.
The sequencer is its RTL through d_cosim in the function and wakeup benches and its
synthesised kit-cell transistors in the pd, pd_mismatch and supply benches. The latch_hold
row simulates the eight latch bits with their switches, the bias generator and the dump
amplifier on lumped unit devices (schematic). Rows with mismatch give the worst of their
samples. The margin is the worst corner's distance from the limit as a share of it.

| row | limit | typical | slow_cold | fast_hot | margin |
|---|---|---|---|---|---|
| dnl, 10 samples (model, block runs of the extracted array) | <= 0.7 LSB | 0.366 | 0.414 | 0.317 | 41 % |
| inl, 10 samples (model, block runs of the extracted array) | <= 1.0 LSB | 0.285 | 0.296 | 0.358 | 64 % |
| psrr_1mhz | <= 0.25 LSB | 0.186 | 0.228 | 0.156 | 9 % |
| psrr_10mhz (stretch, gates nothing) | <= 0.25 LSB | 0.275 | 0.317 | 0.247 | missed |
| settling, code 0 to 255 | <= 300 ns | 50.0 | 51.9 | 48.9 | 83 % |
| wakeup, mid-scale | <= 3 us | 1.73 | 1.73 | 2.02 | 33 % |
| pd_current | <= 1 uA | 0.029 | 0.004 | 0.607 | 39 % |
| supply_current | <= 400 uA | 303.9 | | | 24 % |
| function_typical | <= 5 LSB | 0.79 | | | 84 % |
| function | <= 10 LSB | 0.79 | 2.08 | 3.83 | 62 % |
| pm_code0 | >= 45 deg | 70.9 | 72.0 | 69.7 | 55 % |
| pm_full_scale | >= 45 deg | 73.2 | 74.2 | 72.3 | 61 % |
| model_agreement, 3 samples | <= 0.2 LSB | 0.011 | 0.020 | 0.020 | 90 % |
| sequencer_bench | 0 failures | 0 | | | |
| sequencer_reset | 0 unknown outputs | 0 | | | |
| flow_setup_slow, flow_setup_fast | >= 0 ns | 74.2, 74.6 | | | |
| flow_hold_slow, flow_hold_fast | >= 0 ns | 0.418, 0.146 | | | |
| flow_route | 0 violations | 0 | | | |

The project adds rows of its own: dnl_transistors and inl_transistors (the transistor
sweeps' DNL and INL, 3 samples at each corner: worst 0.400 and 0.362 LSB against 0.7 and
1.0), dnl_agreement (the model's DNL against the sweeps', worst 0.020 LSB against 0.1),
pd_current_iref (the power-down current with the 2 uA reference connected, 0.029, 0.004 and
0.582 uA against 1 uA), pd_current_mismatch (the power-down current over 10 mismatch samples
at fast_hot, 0.606 to 0.623 uA against 1 uA), latch_hold (0 of 257 strobes latched wrong
with the data moving as STB falls, 3 samples at typical) and model_dnl (the model's DNL at
typical without mismatch, 0.020 LSB against 0.7). The flow rows come from the sequencer
routed by the kit's OpenROAD flow and timed at its slow and fast Liberty corners with a 5 %
derate (the seqflow bench); sequencer_bench and sequencer_reset from the Icarus bench of the
RTL with the model (the seqbench bench).

In power-down at fast_hot the sequencer's cells leak 240 nA, the eight latches 125 to
150 nA, each of the two OTAs 53 nA, the IOUT pin 40 nA and every other block under 25 nA
(pd bench, each block on its own supply branch, in the same run).

The planted faults are each caught in the same run: the decoupling of the 1:1 PMOS stage's
gate returned to VSS fails psrr_1mhz, the MSB group drawn with 127 units fails model_dnl
(1.0 LSB), the pins of rel_clamp's gate swapped fail sequencer_bench, and the substrate-tie
row dropped from the array fails the project's LU.b check (signoff/unit_array.toml).

The model's linearity over 1,000 mismatch samples at each corner (`make model_yield`, run on
the model and decks of commit 6c2f69c outside CI, doc/model_yield.md) has its worst DNL at
0.543, 0.623 and 0.473 LSB and its worst INL at 0.376, 0.410 and 0.409 LSB at typical,
slow_cold and fast_hot, every sample within both limits. Each sample's bit currents come from
its own block run, and the code-0 current, gain and offset from the corner's nominal run.
The transistor sweeps of all 30 samples of the dnl and inl rows (`make linearity_full`,
outside CI, on the circuit of e729205) give a worst DNL of 0.360, 0.400 and 0.315 LSB and a
worst INL of 0.290, 0.303 and 0.362 LSB at typical, slow_cold and fast_hot, every sample
within both limits (doc/linearity_full.md).

Design targets that are missed (30 % margin on psrr_1mhz and supply_current, 0.1 V above
vdsat, SUM and the dumped drains near VX) and the 10 MHz stretch row are listed with their
causes in signoff/pending.

## Real-number model

model/trasink_model.sv models the macro for chip-level simulation in SystemVerilog. It takes
D, STB and PD, the five control outputs of the sequencer (rtl/sequencer.sv sits beside it and
gives RDY), and the voltage on IOUT as a real input; its output iout is the sunk current in A.

| port | type | function |
|---|---|---|
| d[7:0], stb, pd | logic | as the macro's pins |
| en_bias, boost, en_loop, rel_clamp, park | logic | from the sequencer |
| v_iout | real, V | voltage on IOUT, from the load's model |
| iout | real, A | current sunk into IOUT |

At a voltage v on IOUT it sinks

    I(code, v) = i_pin0(v) + gain x sum over set bits k of (i_k + g_k x dv(code))
    dv(code)   = dv0 + r_sum x sum over set bits k of i_k

i_k and g_k are each bit's current and output conductance with its drains at VX, from two
operating points of the reference, bias and array blocks (benches/model/blocks.sp). A short
transient of the macro (benches/model/codes.sp) gives the rest: i_pin0(v), the pin current
at code 0 as IOUT is pulled down in 50 mV steps (the keep-alive less the return, which falls
off as the return's PMOS leaves saturation near VDD); the gain at full scale against the
block currents; and the offset of SUM from VX at codes 0 and 255. The output follows
I(code, v) with a first-order time constant once the sequencer has released the loop; while
the bits are parked it carries i_pin0(v), and in power-down i_pd. The parameters are read
from a file (+params=FILE), one "name value" pair a line. Without one the bits carry ideal
currents with no conductance, the code-0 current is a fixed 0.64 uA and i_pd is 2 nA.

The model bench (benches/model.py) builds the parameters of each corner and mismatch sample,
runs the model over the 256 codes on the bench's load (its voltage against its current from
benches/model/load.sp) in Icarus, and in mismatch runs compares the model's INL with the
linearity deck's on the same sample (row model_agreement). The block deck draws the same
mismatch as the macro because it repeats trasink_core's first blocks in their order, and the
bench fails if the two gate lines differ by more than 0.5 mV.

## Area

The drawn unit array measures 84.5 x 113.1 um (9558.6 um2, from LVS in
signoff/unit_array.toml, whose run on the same commit ended SIGNOFF PASS with no error in the
kit's DRC deck; its antenna and density rules were not run).
The other blocks are not drawn, so the macro's area is not known yet.

## Curves

Written by doc/plots.py from the sign-off folder of the run above (`make plots` runs it on
build/signoff/trasink). Every curve but the layout is a simulation of the macro with the
extracted array, and model_inl.png also shows the model.

![DNL and INL, typical, transistor sweeps of the extracted array, 3 mismatch samples](linearity_typical.png)

![output against code, typical](function_typical.png)

![INL of the transistors and of the model, typical, 3 samples](model_inl.png)

![settling from code 0 to 255](settling.png)

![wake-up at mid-scale](wakeup.png)

![supply ripple: peak movement at 1 and 10 MHz, and the output at typical](ripple.png)

![loop gain and phase at code 0 and full scale, typical](loop_gain.png)
