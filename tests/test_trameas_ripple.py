"""Supply ripple on the output current (tools/trameas/ripple.py)."""

import numpy as np
import pytest

from conftest import CASES
from trameas.errors import MeasurementError
from trameas.ripple import ripple

LSB = 200e-6 / 255
F = 1e6                       # Hz


def trace(amplitude_lsb, periods=10.0, delay=2e-6, noise_lsb=0.0, drift_lsb=0.0,
          f=F, points_per_period=200, seed=3):
    """200 uA + a sin(2 pi f t + 0.7) + a linear drift + white noise, uneven steps,
    plus a settling transient of 30 LSB (tau 0.2 us) in the delay."""
    rng = np.random.default_rng(seed)
    dt = 1 / (f * points_per_period)
    t = np.cumsum(np.r_[0.0, dt * rng.uniform(0.3, 1.7, int((delay * f + periods)
                                                              * points_per_period * 1.2))])
    t = np.r_[t[t < delay + periods / f], delay + periods / f]
    i = (200e-6 + amplitude_lsb * LSB * np.sin(2 * np.pi * f * t + 0.7)
         + drift_lsb * LSB * t / t[-1] + 30 * LSB * np.exp(-t / 0.2e-6)
         + noise_lsb * LSB * rng.standard_normal(t.size))
    return t, i


def test_noisy_drifting_sine_within_2_percent(wrdata, tmp_path, cli):
    t, i = trace(0.2, periods=20, points_per_period=400, noise_lsb=0.05, drift_lsb=0.5)
    r = ripple(t, i, F, delay=2e-6, drift=True)
    assert r.periods == 20
    assert r.ripple_lsb == pytest.approx(0.2, rel=0.02)
    code, fig, err = cli("ripple", wrdata(tmp_path / "r.txt", ["time", "iout"], [t, i]),
                         "--freq", F, "--delay", 2e-6, "--drift", "--tag", "1mhz")
    assert code == 0, err
    assert fig["ripple_1mhz_lsb"] == pytest.approx(0.2, rel=0.02)
    assert fig["ripple_1mhz_periods"] == 20


def test_drift_needs_the_drift_term():
    # 0.5 LSB of drift over the window leaks into the sine term when it is not fitted
    t, i = trace(0.2, drift_lsb=0.5)
    assert ripple(t, i, F, delay=2e-6, drift=True).ripple_lsb == pytest.approx(0.2, rel=2e-3)
    assert abs(ripple(t, i, F, delay=2e-6).ripple_lsb / 0.2 - 1) > 0.03


@pytest.mark.parametrize("amplitude_lsb", [0.1, 0.4])
def test_factor_of_two_is_seen(amplitude_lsb):
    # the same bench with half and twice the ripple reads half and twice, within 2 %
    t, i = trace(amplitude_lsb, periods=20, points_per_period=400, noise_lsb=0.03,
                 drift_lsb=0.5)
    assert ripple(t, i, F, delay=2e-6, drift=True).ripple_lsb == \
        pytest.approx(amplitude_lsb, rel=0.02)


def test_peak_not_peak_to_peak():
    # a clean sine: the fit and the raw (max - min) / 2 agree on the peak, not on 2x it
    t, i = trace(0.2)
    r = ripple(t, i, F, delay=2e-6)
    assert r.ripple_lsb == pytest.approx(0.2, rel=1e-3)
    assert r.half_pp_lsb == pytest.approx(0.2, rel=5e-3)


def test_whole_periods_only():
    t, i = trace(0.2, periods=7.6)
    assert ripple(t, i, F, delay=2e-6).periods == 7


def test_fewer_than_3_periods_fails(wrdata, tmp_path, cli):
    t, i = trace(0.2, periods=2.9)
    with pytest.raises(MeasurementError, match="2 whole periods"):
        ripple(t, i, F, delay=2e-6)
    code, fig, err = cli("ripple", wrdata(tmp_path / "r.txt", ["time", "iout"], [t, i]),
                         "--freq", F, "--delay", 2e-6)
    assert code == 1 and fig == {} and "need at least 3" in err
    t, i = trace(0.2, periods=3.0)
    assert ripple(t, i, F, delay=2e-6).periods == 3


def test_too_coarse_fails():
    t, i = trace(0.2, points_per_period=6)
    with pytest.raises(MeasurementError, match="fewer than 8 a period"):
        ripple(t, i, F, delay=2e-6)


def test_ngspice_written_ripple(ngspice, cli):
    # tests/cases/trameas_ripple_sine.cir: 0.2 LSB peak at 1 MHz, 5 periods after 1 us
    folder = ngspice((CASES / "trameas_ripple_sine.cir").read_text())
    code, fig, err = cli("ripple", folder / "ripple.txt", "--freq", 1e6, "--delay", 1e-6)
    assert code == 0, err
    assert fig["ripple_lsb"] == pytest.approx(0.2, rel=0.01)
    assert fig["ripple_periods"] == 5


def test_uneven_steps_are_weighted():
    # 200 points in the first half of each period, 10 in the second (a transient's
    # steps crowd where the circuit moves), with 2nd and 3rd harmonics on the line:
    # equal weights would read 0.275 LSB; the trapezoid weights read the 0.2 LSB peak
    t = np.concatenate([n / F + np.r_[np.linspace(0, 0.5 / F, 200, endpoint=False),
                                      np.linspace(0.5 / F, 1 / F, 10, endpoint=False)]
                        for n in range(10)] + [[10 / F]])
    w = 2 * np.pi * F * t
    i = 100e-6 + LSB * (0.2 * np.sin(w) + 0.3 * np.cos(2 * w) + 0.2 * np.sin(3 * w))
    assert ripple(t, i, F).ripple_lsb == pytest.approx(0.2, rel=0.02)
