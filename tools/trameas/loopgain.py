"""Loop gain by double injection, crossover frequency and phase margin.

Breaking a loop with a plain series voltage source at a node that has
capacitance on both sides reads

    Tv = T (1 + C2/C1) + C2/C1        (2T + 1 for C1 = C2), not T,

so the bench injects twice at the same point of the closed loop, and the
loop gain is Middlebrook's combination of the two ratios (general case, no
assumption on the impedances either side of the break):

    Tv = -v_return / v_forward        series voltage injection (run 1)
    Ti = -i_return / i_forward        shunt current injection (run 2)
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

R. D. Middlebrook, "Measurement of loop gain in feedback systems",
Int. J. Electronics, vol. 38, no. 4, 1975. The same two runs with one probe
are the method of M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving
for small-signal stability", IEEE Circuits and Devices Magazine, 2001; this
module uses Middlebrook's formula above.

The probe, in the direction of the loop (driver on side A, load on side B):

    A --[Vinj: + at A, - at X]-- X --[Vfb: 0 V, + at X, - at B]-- B
    Iinj from ground into X

    run 1: Vinj AC 1, Iinj AC 0:  v_return = v(A), v_forward = v(X)
    run 2: Vinj AC 0, Iinj AC 1:  i_return = i(Vinj) (A to X),
                                  i_forward = i(Vfb) (X to B)

Crossover: the first frequency where |T| falls through 1, interpolated
linearly in log f on log |T|; PM = 180 + phase(T) there, with the phase
unwrapped from the lowest frequency, in degrees.
"""

from dataclasses import dataclass, field

import numpy as np

from .errors import MeasurementError
from .table import read_table

LOOP_COLUMNS = ["frequency",
                "real(vfwd)", "imag(vfwd)", "real(vret)", "imag(vret)",
                "real(ifwd)", "imag(ifwd)", "real(iret)", "imag(iret)"]


@dataclass
class Crossover:
    fc: float                   # Hz, the first unity crossing
    pm: float                   # degrees, 180 + phase(T) at fc
    crossings: list = field(default_factory=list)   # every (fc, pm), first first


def voltage_ratio(v_forward, v_return):
    """Tv = -v_return / v_forward of the series voltage injection."""
    return -np.asarray(v_return) / np.asarray(v_forward)


def current_ratio(i_forward, i_return):
    """Ti = -i_return / i_forward of the shunt current injection."""
    return -np.asarray(i_return) / np.asarray(i_forward)


def double_injection(tv, ti):
    """Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasurementError("Tv + Ti + 2 = 0 at some frequency: the two runs do not "
                               "describe one loop")
    return (tv * ti - 1) / denominator


def phase_deg(t):
    """Phase of T in degrees, unwrapped from the lowest frequency."""
    return np.degrees(np.unwrap(np.angle(t)))


def crossover(freq, t):
    """Unity-gain crossings of T(f) and the phase margin at each; see the module text."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if np.any(t == 0) or not np.all(np.isfinite(t)):
        raise MeasurementError("T is zero or not finite at some frequency")
    gain = np.log10(np.abs(t))                 # log |T|: > 0 above unity
    phase = phase_deg(t)
    if not gain[0] > 0:
        raise MeasurementError(f"|T| = {abs(t[0]):.4g} at the lowest frequency "
                               f"{freq[0]:.4g} Hz is not above 1: start the sweep lower")
    if not -190 < phase[0] < 45:
        raise MeasurementError(f"phase(T) = {phase[0]:.1f} deg at {freq[0]:.4g} Hz: the "
                               "loop reads as positive feedback; check the injection's sign")
    above = gain > 0
    logf = np.log10(freq)
    crossings = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        share = gain[k] / (gain[k] - gain[k + 1])
        fc = 10 ** (logf[k] + share * (logf[k + 1] - logf[k]))
        pm = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        crossings.append((float(fc), float(pm)))
    if not crossings:
        raise MeasurementError(f"|T| never crosses 1 up to {freq[-1]:.4g} Hz "
                               f"(|T| = {abs(t[-1]):.4g} there): extend the sweep")
    fc, pm = crossings[0]
    return Crossover(fc=fc, pm=pm, crossings=crossings)


def read_loop(path):
    """Read the double-injection table; return (f, v_forward, v_return, i_forward, i_return).

    The header must be exactly LOOP_COLUMNS: frequency, then the real and
    imaginary parts of vfwd, vret (run 1) and ifwd, iret (run 2).
    """
    names, data = read_table(path, columns={len(LOOP_COLUMNS)})
    if names != LOOP_COLUMNS:
        raise MeasurementError(f"{path}:1: header '{' '.join(names)}', expected "
                               f"'{' '.join(LOOP_COLUMNS)}'")
    freq = data[:, 0]
    if len(freq) < 2:
        raise MeasurementError(f"{path}: {len(freq)} frequency point; a sweep needs more")
    if not freq[0] > 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: frequencies must be positive and increasing")
    v_forward = data[:, 1] + 1j * data[:, 2]
    v_return = data[:, 3] + 1j * data[:, 4]
    i_forward = data[:, 5] + 1j * data[:, 6]
    i_return = data[:, 7] + 1j * data[:, 8]
    for name, vector in (("vfwd", v_forward), ("ifwd", i_forward)):
        if np.any(vector == 0):
            raise MeasurementError(f"{path}: {name} is 0 at some frequency; is the "
                                   "injection source on in that run?")
    return freq, v_forward, v_return, i_forward, i_return


def loop_gain(path):
    """T(f) from the bench's table: returns (f, T, Tv, Ti)."""
    freq, v_forward, v_return, i_forward, i_return = read_loop(path)
    tv = voltage_ratio(v_forward, v_return)
    ti = current_ratio(i_forward, i_return)
    return freq, double_injection(tv, ti), tv, ti
