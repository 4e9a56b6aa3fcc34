"""Output movement under a sine ripple of known frequency f on the supply.

Over the whole periods after a delay, fit by least squares

    i(t) = a sin(2 pi f t) + b cos(2 pi f t) + c  [+ d (t - t_mid)]

with trapezoid weights (the transient's time steps are not uniform), and
report the peak amplitude sqrt(a^2 + b^2) in LSB. As a cross-check, also the
raw (max - min) / 2 of the samples in the same window, in LSB.

It fails with fewer than 3 whole periods in the window, or fewer than 8
samples a period on average.
"""

from dataclasses import dataclass
import math

import numpy as np

from .errors import MeasurementError

LSB = 200e-6 / 255      # A
MIN_PERIODS = 3
MIN_SAMPLES_PER_PERIOD = 8


@dataclass
class Ripple:
    amplitude: float    # A, peak of the fitted sine
    half_pp: float      # A, raw (max - min) / 2 in the window
    periods: int        # whole periods fitted
    start: float        # s
    stop: float         # s
    lsb: float          # A

    @property
    def ripple_lsb(self):
        return self.amplitude / self.lsb

    @property
    def half_pp_lsb(self):
        return self.half_pp / self.lsb


def ripple(t, y, freq, delay=0.0, lsb=LSB, drift=False):
    """Fit the sine of frequency freq; see the module text."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not freq > 0:
        raise MeasurementError(f"ripple frequency {freq!r} Hz must be positive")
    if not lsb > 0:
        raise MeasurementError(f"LSB {lsb!r} A must be positive")
    if delay < 0:
        raise MeasurementError(f"delay {delay!r} s must not be negative")
    start = t[0] + delay
    periods = math.floor((t[-1] - start) * freq * (1 + 1e-9))
    if periods < MIN_PERIODS:
        raise MeasurementError(f"{max(periods, 0)} whole periods of {freq:.6g} Hz after the "
                               f"delay, need at least {MIN_PERIODS}")
    stop = start + periods / freq
    inside = (t > start) & (t < stop)
    if inside.sum() < MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasurementError(f"{int(inside.sum())} samples in {periods} periods: fewer "
                               f"than {MIN_SAMPLES_PER_PERIOD} a period; lower the bench's "
                               "maximum time step")
    tt = np.concatenate(([start], t[inside], [stop]))
    yy = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))

    dt = np.diff(tt)
    weight = np.zeros_like(tt)          # trapezoid weights
    weight[:-1] += 0.5 * dt
    weight[1:] += 0.5 * dt

    phase = 2 * np.pi * freq * tt
    columns = [np.sin(phase), np.cos(phase), np.ones_like(tt)]
    if drift:
        columns.append(tt - 0.5 * (start + stop))
    basis = np.column_stack(columns)
    root = np.sqrt(weight)
    coef, *_ = np.linalg.lstsq(basis * root[:, None], yy * root, rcond=None)
    amplitude = float(math.hypot(coef[0], coef[1]))
    half_pp = float(0.5 * (yy.max() - yy.min()))
    return Ripple(amplitude=amplitude, half_pp=half_pp, periods=periods,
                  start=float(start), stop=float(stop), lsb=float(lsb))
