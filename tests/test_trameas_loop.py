"""Loop gain by double injection (tools/trameas/loopgain.py).

The loop of the review: an OTA of gm = 150 uS drives node A (C1 = 1.5 pF); the
loop is broken between A and node B, which carries the cascode gate load
C2 = 1.5 pF; a unity-gain follower with a pole at fp = 5 MHz takes B to SUM,
the OTA's negative input. Closed, both capacitors load the OTA:

    T(s) = gm / (s (C1 + C2)) * 1 / (1 + s / wp)

A series voltage source alone at the break reads Tv = T (1 + C2/C1) + C2/C1,
2T + 1 here: it crosses at 6.31 MHz with 76.8 degrees, while T crosses at
5.40 MHz with 42.8 degrees and misses the 45 degree limit.
"""

import math

import numpy as np
import pytest

from conftest import CASES
from trameas.errors import MeasurementError
from trameas.loopgain import (LOOP_COLUMNS, crossover, current_ratio, double_injection,
                              loop_gain, voltage_ratio)

GM, C1, C2, FP = 150e-6, 1.5e-12, 1.5e-12, 5e6


def true_loop(f, gm=GM, c1=C1, c2=C2, fp=FP):
    s = 2j * np.pi * np.asarray(f)
    return gm / (s * (c1 + c2)) / (1 + s / (2 * np.pi * fp))


def exact_crossover(gm=GM, c1=C1, c2=C2, fp=FP):
    """|T| = 1: (w C / gm)^2 (1 + (w / wp)^2) = 1, a quadratic in u = w^2;
    PM = 180 - 90 - atan(wc / wp)."""
    wu, wp = gm / (c1 + c2), 2 * math.pi * fp
    u = (-1 + math.sqrt(1 + 4 * wu ** 2 / wp ** 2)) * wp ** 2 / 2
    wc = math.sqrt(u)
    return wc / (2 * math.pi), 90 - math.degrees(math.atan(wc / wp))


def exact_naive_crossover(gm=GM, c1=C1, c2=C2, fp=FP):
    """The unity crossing of Tv = T (1 + a) + a, a = C2 / C1, by bisection on log f."""
    a = c2 / c1
    tv = lambda f: true_loop(f, gm, c1, c2, fp) * (1 + a) + a
    low, high = 1e5, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(tv(mid)) > 1 else (low, mid)
    return low, 180 + math.degrees(np.angle(tv(low)))


def test_the_review_figures():
    fc, pm = exact_crossover()
    assert fc == pytest.approx(5.404e6, rel=1e-3) and pm == pytest.approx(42.78, abs=0.01)
    fc, pm = exact_naive_crossover()
    assert fc == pytest.approx(6.31e6, rel=2e-3) and pm == pytest.approx(76.8, abs=0.05)


def injection_table(wrdata, path, f, c2=C2, sign=1):
    """The table of a bench, made from the impedance model of the break: on side A,
    the OTA's current -gm H v_B into Y1 = s C1; on side B, the load Y2 = s C2.
    Run 1 (series source): v_A = -(gm H + Y2) / Y1 v_B, so Tv = T (1 + Y2/Y1) + Y2/Y1.
    Run 2 (shunt source):  i_A->node = -(gm H + Y1) v, i_node->B = Y2 v,
    so Ti = T (1 + Y1/Y2) + Y1/Y2. The excitations are arbitrary complex scales."""
    s = 2j * np.pi * f
    y1, y2 = s * C1, s * c2
    gm_h = GM / (1 + s / (2 * np.pi * FP))
    v_forward = (0.3 - 0.2j) * np.ones_like(s)
    v_return = -sign * (gm_h + y2) / y1 * v_forward
    v_node = 1 / (gm_h + y1 + y2)              # 1 A injected into the closed node
    i_forward = y2 * v_node
    i_return = -sign * (gm_h + y1) * v_node
    columns = [f]
    for z in (v_forward, v_return, i_forward, i_return):
        columns += [z.real, z.imag]
    return wrdata(path, LOOP_COLUMNS, columns)


@pytest.mark.parametrize("c2", [C2, 3 * C2, C2 / 4])
def test_synthetic_double_injection_matches_T(c2, wrdata, tmp_path, cli):
    f = np.logspace(3, 9, 121)                 # 20 points a decade
    path = injection_table(wrdata, tmp_path / "loop.txt", f, c2=c2)
    freq, t, tv, _ = loop_gain(path)
    assert np.allclose(t, true_loop(freq, c2=c2), rtol=1e-6)
    assert np.allclose(tv, true_loop(freq, c2=c2) * (1 + c2 / C1) + c2 / C1, rtol=1e-6)
    fc, pm = exact_crossover(c2=c2)
    code, fig, err = cli("loop", path)
    assert code == 0, err
    assert fig["pm_deg"] == pytest.approx(pm, abs=1.0)
    assert fig["fc_hz"] == pytest.approx(fc, rel=0.01)
    assert fig["crossings"] == 1


def test_double_injection_identity():
    # any T and any split of the impedances: Tv, Ti built as above give T back
    rng = np.random.default_rng(5)
    t = rng.normal(size=50) + 1j * rng.normal(size=50)
    a = np.exp(rng.normal(size=50) + 1j * rng.uniform(-1, 1, 50))   # Y2 / Y1
    tv, ti = t * (1 + a) + a, t * (1 + 1 / a) + 1 / a
    assert np.allclose(double_injection(tv, ti), t, rtol=1e-12)
    assert np.allclose(voltage_ratio(2.0, -2 * tv), tv)
    assert np.allclose(current_ratio(2.0, -2 * ti), ti)


def test_phase_unwrapped_below_minus_180(wrdata, tmp_path, cli):
    # an unstable loop: 10 MHz integrator and a double pole at 1 MHz, so phase(T)
    # passes -180 before |T| = 1; unwrapped, PM is negative (a wrapped phase would
    # read PM above 180). Exact: |T| = 1 at (fc/10M)(1 + (fc/1M)^2) = 1.
    f = np.logspace(3, 9, 121)
    s = 2j * np.pi * f
    t = 2 * np.pi * 1e7 / s / (1 + s / (2 * np.pi * 1e6)) ** 2
    low, high = 1e6, 1e7
    for _ in range(100):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if mid / 1e7 * (1 + (mid / 1e6) ** 2) < 1 else (low, mid)
    pm = 90 - 2 * math.degrees(math.atan(low / 1e6))               # -37.0 degrees
    code, fig, err = cli("loop", loop_table(wrdata, tmp_path / "l.txt", f, t))
    assert code == 0, err
    assert fig["pm_deg"] == pytest.approx(pm, abs=1.0) and pm < -30
    assert fig["fc_hz"] == pytest.approx(low, rel=0.01)


def test_reversed_injection_sign_fails(wrdata, tmp_path, cli):
    path = injection_table(wrdata, tmp_path / "loop.txt", np.logspace(3, 9, 121), sign=-1)
    code, fig, err = cli("loop", path)
    assert code == 1 and fig == {} and "positive feedback" in err


def loop_table(wrdata, path, f, t):
    """A table whose double-injection result is t (Tv = Ti = 2t + 1, as C1 = C2)."""
    tv = 2 * t + 1
    columns = [f, np.ones_like(f), 0 * f, -tv.real, -tv.imag,
               np.ones_like(f), 0 * f, -tv.real, -tv.imag]
    return wrdata(path, LOOP_COLUMNS, columns)


def test_no_crossing_in_range_fails(wrdata, tmp_path, cli):
    f = np.logspace(3, 6, 61)                  # stops below the 5.4 MHz crossing
    code, fig, err = cli("loop", loop_table(wrdata, tmp_path / "l.txt", f, true_loop(f)))
    assert code == 1 and fig == {} and "never crosses 1" in err


def test_below_unity_at_the_start_fails(wrdata, tmp_path, cli):
    f = np.logspace(7, 9, 41)
    code, fig, err = cli("loop", loop_table(wrdata, tmp_path / "l.txt", f, true_loop(f)))
    assert code == 1 and fig == {} and "start the sweep lower" in err


def test_several_crossings_flagged(wrdata, tmp_path, cli):
    # an integrator crossing at 1 MHz, then a resonance at 5 MHz whose peak gain
    # Q2 / Q1 = 40 / 2 = 20 lifts |T| to 4 there: crossings at 1.0, 4.7 and 5.2 MHz
    f = np.logspace(4, 9, 501)
    s, w0 = 2j * np.pi * f, 2 * np.pi * 5e6
    t = 2 * np.pi * 1e6 / s * (s ** 2 + s * w0 / 2 + w0 ** 2) / (s ** 2 + s * w0 / 40
                                                                 + w0 ** 2)
    path = loop_table(wrdata, tmp_path / "l.txt", f, t)
    result = crossover(f, t)
    assert len(result.crossings) == 3 and result.fc < 1.5e6
    code, fig, err = cli("loop", path)
    assert code == 1 and fig == {} and "crosses 1 3 times" in err
    code, fig, err = cli("loop", path, "--allow-multiple-crossings")
    assert code == 0 and fig["crossings"] == 3
    assert fig["fc_hz"] == pytest.approx(result.fc, rel=1e-5)
    assert fig["pm_deg"] == pytest.approx(result.pm, abs=1e-3)


def test_wrong_column_order_fails(wrdata, tmp_path, cli):
    f = np.logspace(3, 9, 121)
    names = LOOP_COLUMNS[:1] + LOOP_COLUMNS[3:5] + LOOP_COLUMNS[1:3] + LOOP_COLUMNS[5:]
    path = wrdata(tmp_path / "l.txt", names, [f] * 9)
    code, fig, err = cli("loop", path)
    assert code == 1 and fig == {} and "expected 'frequency real(vfwd)" in err


def deck(gm=GM, c1=C1, c2=C2, fp=FP, fstop="1g"):
    text = (CASES / "trameas_loop_two_pole.cir").read_text()
    for key, value in (("@GM@", gm), ("@C1@", c1), ("@C2@", c2), ("@FP@", fp),
                       ("@FSTOP@", fstop)):
        text = text.replace(key, str(value))
    assert not [line for line in text.splitlines() if "@" in line and line[0] != "*"]
    return text


@pytest.mark.parametrize("c2", [C2, 3 * C2, C2 / 3])
def test_ngspice_two_pole_loop(c2, ngspice, cli):
    folder = ngspice(deck(c2=c2))
    freq, t, tv, _ = loop_gain(folder / "loop.txt")
    assert np.allclose(t, true_loop(freq, c2=c2), rtol=1e-3)
    fc, pm = exact_crossover(c2=c2)
    code, fig, err = cli("loop", folder / "loop.txt", "--tag", "fs")
    assert code == 0, err
    assert fig["pm_fs_deg"] == pytest.approx(pm, abs=1.0)
    assert fig["fc_fs_hz"] == pytest.approx(fc, rel=0.01)
    # the single voltage injection of the same bench reads a wrong margin; for
    # C2 > C1, Tv tends to C2/C1 > 1 and never crosses unity at all
    if c2 > C1:
        with pytest.raises(MeasurementError, match="never crosses 1"):
            crossover(freq, tv)
        return
    naive = crossover(freq, tv)
    naive_fc, naive_pm = exact_naive_crossover(c2=c2)
    assert naive.pm == pytest.approx(naive_pm, abs=1.0)
    assert naive.fc == pytest.approx(naive_fc, rel=0.01)
    if c2 == C1:
        assert pm < 45 < naive.pm and naive.pm == pytest.approx(76.8, abs=1.0)
