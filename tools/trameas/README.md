# trameas

trameas holds the measurements of the trasink benches. A bench deck writes its
waveform or sweep with ngspice's `wrdata`, and the bench's post script in
signoff/trasink.toml reads it with trameas, which prints one figure a line as
`name = value`. It runs from the project root and needs Python 3 with numpy:

    PYTHONPATH=tools python3 -m trameas COMMAND FILE [options]

When the figures can be measured they go to stdout and the exit code is 0. On any
problem (a missing, empty or garbled file, a NaN, a missing event, a code that was
not delivered) one line `trameas COMMAND: error: ...` goes to stderr, nothing goes
to stdout, and the exit code is 1, so the post script fails and sign-off voids the
run. A wrong command line exits with 2.

Options are plain numbers in SI units (s, A, Hz), such as `--t0 1.5e-6`; SPICE
suffixes are refused. `--tag TAG` puts TAG in front of each figure's unit, so that
`ripple_lsb` becomes `ripple_1mhz_lsb` and `pm_deg` becomes `pm_fs_deg`; a name
without a unit gets it at the end (`crossings_fs`).

## Commands

| command | input columns | prints | used by |
|---|---|---|---|
| linearity | code, current | dnl_lsb, dnl_code, inl_lsb, inl_code, fs_ua, offset_ua, lsb_ua | linearity_sweep, model, linearity |
| gates | code, go0..go7, gd0..gd7, vddf, vdump | gate_codes, gate_faults | linearity_sweep, model, loop |
| settling | time, current [, event] | t_settle_ns, final_ua, step_ua | settling |
| wakeup | time, current [, event] | t_wake_us, final_ua | wakeup |
| ripple | time, current | ripple_lsb, fundamental_lsb, drift_lsb, mean_ua, ripple_periods | psrr |
| codes | time, current, strobe | code_error_lsb, code_count | supply |
| txloop | time, vfwd, vret, ifwd, iret | pm_deg, fc_hz, crossings | loop |

The current is the one that the DAC sinks, written as a positive number. The LSB is
200 uA/255 unless `--lsb` is given.

## Table format

The deck sets two options before `wrdata`, and ngspice 45 then writes a header line
(the scale's name, then one name per vector) and one row of numbers per point:

    set wr_singlescale
    set wr_vecnames
    wrdata settle.txt iout stb

     time            iout            stb
     0.00000000e+00  0.00000000e+00  0.00000000e+00

The reader refuses a missing or empty file, a missing header, a repeated scale
column (wr_singlescale not set), a row with another number of fields, a field that
is not a finite decimal number, a blank line between rows, and a header without
rows. A waveform must have the scale `time`, never going backwards. ngspice pads
names to 15 characters and runs longer ones together, so the deck gives a vector a
short name with `let`.

## Delivered code

A figure of a bench that loads a code means nothing if the code never reached the
output: a latch that never loaded reads no ripple, and a macro that never woke
settles at once. With `--expect-code N`, ripple requires the window's mean current,
and settling and wakeup the final value, to be N x LSB within `--code-tol` LSB
(default 10); codes holds every sample to its code the same way. A miss is an
error, not a figure.

## linearity

The sweep holds each code 0 to 255 exactly once, in any order, as whole numbers.
With the endpoint fit

    LSB    = (I[255] - I[0]) / 255
    DNL[k] = (I[k] - I[k-1]) / LSB - 1        k = 1 .. 255
    INL[k] = (I[k] - I[0]) / LSB - k          k = 0 .. 255

dnl_lsb and inl_lsb are the largest magnitudes, and each `*_code` is the first code
where that value occurs. A sweep with another number of codes, a repeated or
fractional code, or I[255] <= I[0] fails.

## gates

For every code row, the output-side gate go_b of bit b must lie at vddf when the
bit is 1 and at VSS when it is 0, within 10 % of vddf, and the dump-side gate gd_b
the other way round against vdump. One gate between its bands fails the run,
because that bit's current is split between SUM and the dump. `--all-codes`
requires each code 0 to 255 exactly once; `--share` sets the band.

## settling and wakeup

From the event time t0, y0 = i(t0), and the final value is `--final` or the
time-weighted mean over the last `--final-fraction` (0.1) of the window. The
settling time runs from t0 to the last time that |i - final| exceeds `--tol`
(0.5 LSB), interpolated between samples, so an excursion on either side counts.
t0 is `--t0`, or the first crossing of the event column's mid-swing in the
direction `--edge`; giving both or neither fails.

It fails when the step is no larger than the tolerance, when it goes against
`--direction` (a swapped edge), when the current is outside the band at the end of
the window, when it has stayed in the band for less than `--min-stay` (50 ns for
settling, 0.5 us for wakeup), and with `--expect-code` when the final value is not
that code.

## ripple

The window starts `--delay` after the first time point and holds the largest
whole number of periods of `--freq`, at least 3, with at least 8 samples a period.
The time-weighted mean of each period is taken, and a straight line through these
means gives the linear drift, which a periodic waveform of any shape does not move.
With the drift removed, ripple_lsb is half the peak-to-peak of the samples in the
window. This is the gated figure, harmonics included. fundamental_lsb is the
amplitude of the sine of `--freq` fitted by least squares with trapezoid weights,
printed beside it. drift_lsb is the drift removed across the window.

## codes

Every rising edge of the strobe column (its mid-swing crossing) loads the next
code of `--codes`, and the current is sampled `--sample` seconds later. The record
must hold exactly as many edges as codes, and each sample must lie inside it.
code_error_lsb is the largest |I / LSB - code|, and any sample beyond
`--code-tol` fails the run.

## txloop

The loop bench breaks the regulation loop at VGC with a probe of three sources,
in the direction of the loop:

    A --[Vinj: + at A, - at X]-- X --[Vfb: 0 V, + at X, - at B]-- B
    Iinj from ground into X

A series source alone at a node with capacitance C1 and C2 on its two sides reads
Tv = T (1 + C2/C1) + C2/C1 instead of T. So the bench injects a short triangle from
Vinj and, once its response has died out, one from Iinj, in one transient after
the code has been loaded by a strobe edge. Each response, less its value before
its injection, is transformed over its window on a log grid (exact for the
piecewise-linear record), and T follows from Middlebrook's formula, which assumes
nothing about the impedances on either side of the break:

    Tv = -V(A) / V(X)                   voltage injection
    Ti = -I(Vinj) / I(Vfb)              current injection
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

R. D. Middlebrook, "Measurement of loop gain in feedback systems", Int. J.
Electronics, vol. 38, no. 4, 1975.

The crossover is the first frequency where |T| falls through 1, interpolated in
log f on log |T|, and the margin is 180 degrees plus the phase there, unwrapped
from `--fmin` (1 MHz). The grid runs to `--fmax` (100 MHz) with `--per-decade`
(50) points. It fails on an injection that is missing, not one short pulse, on at
the first point or overlapping the other; on a response that has not died out
(over the last 10 % of its window, more than 5 % of its largest value after the
pulse); on a step longer than 1/(10 fmax); on an injection whose spectrum falls
below a quarter of its level at fmin; on a ratio that reads as positive feedback at
fmin (a probe source turned round); on |T| <= 1 at fmin or no crossing; and on
more than one crossing unless `--allow-multiple-crossings` is given.

## Modules

| module | contents |
|---|---|
| table.py | the strict wrdata reader |
| codes.py | the delivered-code check, strobe edges, `codes` |
| linearity.py | DNL and INL of the sweep |
| gates.py | switch-gate levels against the code |
| settling.py | settling and wake-up time |
| ripple.py | peak movement and fundamental under a supply sine |
| txloop.py | double injection in a transient, crossover and phase margin |
| cli.py | the command line |

Every error is a `MeasurementError`.

## Tests

    PYTHONPATH=tools python3 -m pytest -q tests

Each test feeds a signal with a known answer, or a deck under tests/cases run by
ngspice in a temporary folder. The ngspice tests fail when ngspice is missing.
