# trameas: the measurements of the trasink benches

Each bench is an ngspice deck that writes a table with `wrdata`. Its post script
reads that table and prints figures, one line each, as `name = value`. The
post script runs from the project root:

    PYTHONPATH=tools python3 -m trameas <linearity|gates|settling|wakeup|ripple|loop|txloop> FILE [options]

Needs Python 3 and numpy. There is no wrapper script.

- If the figures can be measured, they go to stdout and the exit code is 0.
- On any problem (a missing, empty or garbled file, a NaN, a wrong number
  of codes, an event that is not in the window, no settling, no crossover),
  one line `trameas COMMAND: error: ...` goes to stderr, nothing goes to
  stdout, and the exit code is 1. A wrong command line exits 2 (argparse).
- Options are in SI units: s, A, Hz. Write them as plain numbers, e.g.
  `--t0 1.5e-6`. SPICE suffixes such as `1.5u` are not accepted.
- `--tag TAG` (every command) puts TAG in front of each figure's unit:
  `pm_deg` becomes `pm_TAG_deg`, `ripple_periods` becomes
  `ripple_TAG_periods`, and a name with no unit, like `crossings`, becomes
  `crossings_TAG`. This gives the names in `signoff/trasink.limits.toml`:
  `ripple --tag 1mhz` prints `ripple_1mhz_lsb`, and `loop --tag code0` /
  `--tag fs` print `pm_code0_deg` / `pm_fs_deg`.

## The table format (the only one accepted)

Before `wrdata`, the deck sets these two options:

    set wr_singlescale      $ one scale column, not one in front of every vector
    set wr_vecnames         $ a header line with the names

ngspice 45 then writes:

     time            iout            v(stb)
     0.00000000e+00  0.00000000e+00  0.00000000e+00
     1.00000000e-12  0.00000000e+00  0.00000000e+00

- Line 1 is the header. It holds the name of the scale (`time`, `frequency`,
  `v-sweep`, or the vector given to `setscale`) and then one name per vector.
- Each line after that is one point: numbers separated by blanks, the same
  count as the header.

The reader refuses all of these:

- no header, or a header that repeats the scale name (`wr_singlescale` was
  not set);
- a row with a different number of fields;
- a field that is not a finite decimal number (`nan`, `inf`, garbage);
- a blank line between rows (two data sets in one file);
- a file that is missing or empty, or has a header and no rows;
- transient tables whose scale is not named `time`, or whose time goes
  backwards.

Keep the vector names short, 15 characters at most: ngspice pads them to
that width, and a longer name runs into the next one. Use `let` to give a
vector a short name.

The current is the one the DAC sinks, written as a positive number. With a
0 V source `Vout` whose + node is the DAC output, that is `-i(vout)`.

## linearity: DNL and INL of the 256-code sweep

    LSB    = (I[255] - I[0]) / 255                       endpoint fit
    DNL[k] = (I[k] - I[k-1]) / LSB - 1                   k = 1 .. 255
    INL[k] = (I[k] - I[0]) / LSB - k                     k = 0 .. 255

- Input: 2 columns, the code and the current in A.
- Rows may come in any order. Codes 0 .. 255 must each appear exactly once
  and be whole numbers.
- A table with any other number of rows fails. So does one where
  I[255] <= I[0].
- Prints: `dnl_lsb` (max |DNL|), `dnl_code`, `inl_lsb` (max |INL|),
  `inl_code`, `fs_ua` (I[255]), `offset_ua` (I[0]), `lsb_ua`. Each
  `*_code` is the first code where that worst value occurs.

A deck can write the table with a DC sweep, where the swept source is the
code (`tests/cases/trameas_lin_bow.cir`):

    dc Vcode 0 255 1
    let iout = -i(vout)
    wrdata lin.txt iout                   $ header: v-sweep iout

or with one operating point per code, gathered in the const plot
(`tests/cases/trameas_lin_oploop.cir`):

    let code = vector(256)
    let iout = vector(256)
    let k = 0
    while k < 256
      alter vcode dc = $&k                $ or set the code's bit sources
      op
      let const.iout[k] = -i(vout)
      let k = k + 1
    end
    setplot const
    setscale code
    wrdata lin.txt iout                   $ header: code iout

    PYTHONPATH=tools python3 -m trameas linearity run_dir/lin.txt

## settling and wakeup: time to stay within 0.5 LSB

From the event time t0:

- `y0 = i(t0)`.
- `final` is given with `--final`. By default it is the time-weighted mean
  of i(t) over the last `--final-fraction` (0.1) of the window [t0, end].
- `t_settle` = (the last time |i - final| > tol) - t0. The time is
  interpolated linearly between samples, so an excursion on either side of
  the band counts.

The measurement fails if any of these holds:

- |final - y0| <= tol: there is no edge;
- the step goes against `--direction`: a swapped edge;
- i is outside the band at the end of the window: it never settles;
- i has stayed in the band for less than `--min-stay` when the window ends.

- Input: `time iout`, with `--t0 SECONDS`. Or `time iout v(event)`: then t0
  is the first crossing of the middle of the event column's swing, in the
  direction `--edge rise|fall`. Giving both, or neither, fails.
- Options:
  - `--direction rise|fall`: the step of the current (default rise);
  - `--tol` in A (default 0.5 LSB = 0.392157e-6);
  - `--final` in A;
  - `--final-fraction` (default 0.1);
  - `--min-stay` in s (default 50e-9 for settling, 0.5e-6 for wakeup).
- Prints:
  - settling: `t_settle_ns`, `final_ua`, `step_ua`;
  - wakeup: `t_wake_us`, `final_ua`.

The settling deck (see `tests/cases/trameas_settle_rc.cir`):

    tran 0.1n 500n 0 0.1n
    let iout = -i(vout)
    wrdata settle.txt iout v(strobe)      $ header: time iout v(strobe)

    PYTHONPATH=tools python3 -m trameas settling run_dir/settle.txt --direction rise --min-stay 50e-9

For wake-up, power-down is active high, so the release is a falling edge:

    tran 1n 6u 0 1n
    let iout = -i(vout)
    wrdata wake.txt iout v(pd)            $ header: time iout v(pd)

    PYTHONPATH=tools python3 -m trameas wakeup run_dir/wake.txt --edge fall --min-stay 0.5e-6

## ripple: output movement under a supply sine

The window starts at the first time point + `--delay` and holds the largest
whole number of periods of `--freq` that fits. Over that window,

    i(t) = a sin(2 pi f t) + b cos(2 pi f t) + c  [+ d (t - t_mid) with --drift]

is fitted by least squares. Each sample is weighted with the trapezoid
rule, because a transient's time steps are uneven.

- Prints:
  - `ripple_lsb` = sqrt(a^2 + b^2) / LSB, the peak;
  - `ripple_pp_lsb` = (max - min) / 2 / LSB of the raw samples in the
    window, as a cross-check;
  - `ripple_periods`.
- It fails with fewer than 3 whole periods, or fewer than 8 samples per
  period. Set the transient's maximum step.
- Input: `time iout`.
- Options: `--freq` in Hz (required), `--delay` in s (default 0), `--lsb`
  in A (default 200e-6/255), `--drift`.

The deck (see `tests/cases/trameas_ripple_sine.cir`):

    tran 1n 12u 0 1n
    let iout = -i(vout)
    wrdata ripple.txt iout                $ header: time iout

    PYTHONPATH=tools python3 -m trameas ripple run_dir/ripple.txt --freq 1e6 --delay 2e-6 --drift --tag 1mhz

## loop: phase margin by double injection

Suppose the loop is broken with a series voltage source alone, at a node
that has capacitance on both sides. Then the bench reads
Tv = T (1 + C2/C1) + C2/C1 instead of T.

- With C1 = C2 (OTA gm 150 uS, 1.5 pF on each side, a 5 MHz pole in the
  follower), the bench reads 2T + 1. That crosses at 6.31 MHz with 76.8
  degrees. The true loop crosses at 5.40 MHz with 42.8 degrees.
- With C2 > C1, Tv tends to C2/C1 > 1 at high frequency. In this loop it
  never falls below 1 at all.

So the bench injects twice at the same point of the closed loop. It uses
Middlebrook's general formula, which assumes nothing about the impedances
on either side:

    Tv = -v_return / v_forward       run 1, series voltage injection
    Ti = -i_return / i_forward       run 2, shunt current injection
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

References:

- R. D. Middlebrook, "Measurement of loop gain in feedback systems",
  Int. J. Electronics, 1975.
- M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for
  small-signal stability", IEEE Circuits and Devices Magazine, 2001. This
  paper uses the same two runs with one probe. trameas computes
  Middlebrook's formula above.

The probe follows the direction of the loop: the driver is on side A, the
load on side B.

    Vinj A X DC 0 AC 1          series source, + at A (return side)
    Iinj 0 X DC 0 AC 0          shunt source into X
    Vfb  X B DC 0               0 V ammeter, + at X (forward side)

- Run 1: `Vinj` AC 1, `Iinj` AC 0. v_forward = v(X), v_return = v(A).
- Run 2: `Vinj` AC 0, `Iinj` AC 1. i_forward = i(Vfb) (X to B),
  i_return = i(Vinj) (A to X).

The table has exactly this header, in this order:

    frequency real(vfwd) imag(vfwd) real(vret) imag(vret) real(ifwd) imag(ifwd) real(iret) imag(iret)

Both runs use the same `.ac` sweep. Use at least 20 points a decade,
because the phase is unwrapped from the lowest frequency. The deck (see
`tests/cases/trameas_loop_two_pole.cir`):

    set wr_singlescale
    set wr_vecnames
    ac dec 20 1k 1g                        $ plot ac1: voltage injection
    alter Vinj ac = 0
    alter Iinj ac = 1
    ac dec 20 1k 1g                        $ plot ac2: current injection
    let vfwd = ac1.v(x)
    let vret = ac1.v(a)
    let ifwd = i(vfb)
    let iret = i(vinj)
    wrdata loop.txt real(vfwd) imag(vfwd) real(vret) imag(vret) real(ifwd) imag(ifwd) real(iret) imag(iret)

    PYTHONPATH=tools python3 -m trameas loop run_dir/loop.txt --tag fs

- The crossover fc is where |T| falls through 1, interpolated linearly in
  log f on log |T|.
- PM = 180 + phase(T) at fc, in degrees. The phase is unwrapped from the
  lowest frequency and interpolated the same way.
- Prints: `pm_deg`, `fc_hz`, `crossings`.
- It fails if any of these holds:
  - |T| <= 1 at the lowest frequency;
  - the phase there is outside (-190, +45) degrees: the loop reads as
    positive feedback, so the injection's sign is wrong;
  - T never crosses 1;
  - T crosses 1 more than once. stderr then lists every crossing, the
    first one included. `--allow-multiple-crossings` prints the first
    crossing instead, with `crossings = N`.

## Modules

| module | what it holds |
| --- | --- |
| `table.py` | the strict wrdata reader |
| `linearity.py` | `linearity(I)` and `read_sweep(path)` |
| `settling.py` | `settle_time`, `wake_time`, `edge_time`, `read_step` |
| `ripple.py` | `ripple(t, i, f, delay, lsb, drift)` |
| `loopgain.py` | `voltage_ratio`, `current_ratio`, `double_injection`, `crossover`, `read_loop`, `loop_gain` |
| `cli.py` | the command line |

Every error is a `MeasurementError`.

## Tests

    python3 -m pytest -q tests/test_trameas_*.py

The tests run in about 1.5 s. Those that run ngspice (`ngspice -b` in a
temporary folder) are skipped when ngspice is not installed.

## txloop: the same double injection, by pulses in a transient

benches/looptran.sp (the bench named loop) keeps the probe above but injects a
short triangle from Vinj and, once its response has died out, one from Iinj,
in one transient after each code has been loaded by a strobe edge (no
operating point has to hold a latch). The record has the header
`time vfwd vret ifwd iret`; tools/trameas/txloop.py takes each response less
its value before its injection, transforms it over its window on a log grid
(exact for the piecewise-linear record) and forms T as above. It fails on a
response that has not died out by its window's end (over the last 10 % of
the window, more than 5 % of its largest value after the pulse), on an
injection that is not one short pulse, on steps too long for fmax, and on
the cases of `loop`. Tests: tests/test_trameas_txloop.py on the two-pole loop
of tests/cases/trameas_txloop_two_pole.cir.

    PYTHONPATH=tools python3 -m trameas txloop run_dir/looptran_fs.txt --tag fs
