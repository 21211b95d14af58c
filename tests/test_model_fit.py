import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import fit  # noqa: E402


def sweep(upper, lower, points=3001):
    """Outward sweeps of both sides through two known drivers, with 10 pA of leakage."""
    x = np.concatenate((-np.linspace(0, 0.15, points), np.linspace(0, 0.15, points)))
    current = np.where(x > 0, upper.current(x), -lower.current(-x)) + 10e-12
    return x, current


def driver(edge, slope, ispec=10e-6, imax=1e-3):
    """A driver whose 1 uA point is exactly at `edge`."""
    probe = fit.Driver(0.0, slope, ispec, imax, 0.0)
    return fit.Driver(edge - probe.edge(), slope, ispec, imax, 0.0)


@pytest.mark.parametrize("edges", [(0.040, 0.055), (0.055, 0.040)])
def test_unequal_edges_recovered_in_either_order(edges):
    upper = driver(edges[0], 1.2e-3)
    lower = driver(edges[1], 1.5e-3, ispec=20e-6, imax=2e-3)
    fitted_upper, fitted_lower = fit.fit_window(*sweep(upper, lower))
    assert fitted_upper.edge() == pytest.approx(edges[0], abs=0.1e-3)
    assert fitted_lower.edge() == pytest.approx(edges[1], abs=0.1e-3)
    assert fitted_upper.slope == pytest.approx(1.2e-3, rel=0.02)
    assert fitted_lower.slope == pytest.approx(1.5e-3, rel=0.02)
    assert fitted_upper.imax == pytest.approx(1e-3, rel=0.05)
    assert fitted_lower.imax == pytest.approx(2e-3, rel=0.05)


def test_law_carries_edge_current_at_edge():
    upper = driver(0.045, 1.3e-3)
    assert upper.current(0.045) == pytest.approx(1e-6, rel=1e-6)
    # deep in weak inversion one slope further on carries e times the current
    weak = upper.edge(10e-9)
    assert upper.current(weak + 1.3e-3) / 10e-9 == pytest.approx(math.e, rel=0.02)


def test_slope_is_per_e_fold():
    # a pure exponential well below the threshold, 2 mV per e-fold
    x = np.linspace(0.0, 0.09, 2000)
    upper = driver(0.060, 2e-3)
    fitted = fit.fit_driver(x, upper.current(x))
    assert fitted.slope == pytest.approx(2e-3, rel=0.02)
    assert fitted.edge() == pytest.approx(0.060, abs=0.1e-3)


def test_real_shape_not_from_the_law():
    # exponential into a square law by a different interpolation than the fit's
    x = np.linspace(0.0, 0.12, 2000)
    overdrive = np.maximum(x - 0.05, 0)
    current = 1e-6 * np.exp((x - 0.045) / 1.4e-3) / (1 + np.exp((x - 0.05) / 1.4e-3)) \
        + 2e-3 * overdrive ** 2 / (1e-3 + overdrive ** 2) * (overdrive / 0.01)
    fitted = fit.fit_driver(x, current)
    expected = np.interp(math.log(1e-6), np.log(current + 1e-15), x)
    assert fitted.edge() == pytest.approx(expected, abs=0.5e-3)


def test_wrong_sign_fails():
    upper = driver(0.045, 1.2e-3)
    x, current = sweep(upper, upper)
    with pytest.raises(fit.FitError):
        fit.fit_window(x, -current)


def test_sweep_that_never_conducts_fails():
    x = np.linspace(0, 0.15, 500)
    with pytest.raises(fit.FitError):
        fit.fit_driver(x, 1e-9 * np.ones_like(x))


def test_one_sided_sweep_fails():
    upper = driver(0.045, 1.2e-3)
    x = np.linspace(0, 0.15, 500)
    with pytest.raises(fit.FitError):
        fit.fit_window(x, upper.current(x))


def test_garbled_sweep_fails():
    upper = driver(0.045, 1.2e-3)
    x = np.linspace(0, 0.15, 500)
    current = upper.current(x)
    current[200] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_driver(x, current)
    with pytest.raises(fit.FitError):
        fit.fit_driver(x, upper.current(x)[:-1])


def test_scrambled_sweep_does_not_follow_the_law():
    upper = driver(0.045, 1.2e-3)
    x = np.linspace(0, 0.15, 500)
    current = upper.current(x)
    rng = np.random.default_rng(1)
    with pytest.raises(fit.FitError):
        fit.fit_driver(x, rng.permutation(current))


@pytest.mark.parametrize("gain,tau", [(31.0, 8e-6), (11.0, 20e-6)])
def test_lag_recovered(gain, tau):
    t = np.linspace(0, 300e-6, 3001)
    t_step = 100e-6
    vo = 2.5 - gain * 0.01 * (1 - np.exp(-np.maximum(t - t_step, 0) / tau))
    fitted_gain, fitted_tau = fit.fit_lag(t, vo, t_step, 0.01)
    assert fitted_gain == pytest.approx(gain, rel=1e-3)
    assert fitted_tau == pytest.approx(tau, rel=0.02)


def test_lag_of_wrong_sign_fails():
    t = np.linspace(0, 300e-6, 3001)
    vo = 2.5 + 0.31 * (1 - np.exp(-np.maximum(t - 100e-6, 0) / 8e-6))
    with pytest.raises(fit.FitError):
        fit.fit_lag(t, vo, 100e-6, 0.01)


def test_lag_that_never_settles_fails():
    t = np.linspace(0, 300e-6, 3001)
    vo = 2.5 - 0.31 * np.maximum(t - 100e-6, 0) / 200e-6
    with pytest.raises(fit.FitError):
        fit.fit_lag(t, vo, 100e-6, 0.01)


def test_static_sweep_cancels_the_lag():
    # a triangular sweep whose drivers see x 0.8 mV late on every ramp
    upper = driver(0.047, 1.2e-3)
    lower = driver(0.043, 1.3e-3, ispec=14e-6, imax=2e-3)
    t = np.linspace(0, 6.2e-3, 12401)
    x = np.interp(t, [0, 0.2e-3, 1.7e-3, 4.7e-3, 6.2e-3], [0, 0, -0.15, 0.15, 0])
    seen = x - np.sign(np.gradient(x, t)) * 0.8e-3
    current = np.where(seen > 0, upper.current(seen), -lower.current(-seen))
    xs, cs = fit.static_sweep(x, current)
    fitted_upper, fitted_lower = fit.fit_window(xs, cs)
    assert fitted_upper.edge() == pytest.approx(0.047, abs=0.1e-3)
    assert fitted_lower.edge() == pytest.approx(0.043, abs=0.1e-3)
    # one pass alone is off by the lag
    rising = (t > 3.2e-3) & (t < 4.7e-3)
    one_way = fit.fit_driver(x[rising], current[rising])
    assert one_way.edge() == pytest.approx(0.0478, abs=0.1e-3)


def test_static_sweep_one_way_fails():
    x = np.linspace(-0.15, 0.15, 601)
    with pytest.raises(fit.FitError):
        fit.static_sweep(x, np.zeros_like(x))


def test_track_split_known():
    # +20 and -20 mV held: V_int moves 4 V/V, VP - V_int 24 V/V, and IOC 40 nA per volt of VP
    residue = (0.02, -0.02)
    vint = (0.08, -0.08)
    vp_int = (0.48, -0.48)
    vp = (0.56, -0.56)
    ioc = (22.4e-9, -22.4e-9)
    k_int, k_p, g2 = fit.track_split(residue, vint, vp_int, vp, ioc)
    assert k_int == pytest.approx(4.0)
    assert k_p == pytest.approx(24.0)
    assert g2 == pytest.approx(40e-9)


def test_track_split_of_a_reversed_track_fails():
    with pytest.raises(fit.FitError):
        fit.track_split((0.02, -0.02), (-0.08, 0.08), (0.48, -0.48), (0.4, -0.4), (1e-9, -1e-9))


def test_track_split_of_equal_residues_fails():
    with pytest.raises(fit.FitError):
        fit.track_split((0.02, 0.015), (0.08, 0.06), (0.48, 0.4), (0.5, 0.4), (1e-9, 0.5e-9))


def test_full_scale_round_trip():
    limit = 50e-9
    linear = 80e-9
    measured = linear / (1 + (linear / limit) ** 4) ** 0.25
    assert fit.full_scale(linear, measured) == pytest.approx(limit)


def test_full_scale_above_the_linear_value_fails():
    with pytest.raises(fit.FitError):
        fit.full_scale(40e-9, 45e-9)


def test_leak_recovered():
    scale = 0.05
    constant, towards = 0.3, 0.4
    levels = (0.07, -0.075)
    slopes = [constant - towards * math.tanh(w / scale) for w in levels]
    assert fit.leak(levels, slopes, scale) == pytest.approx((constant, towards))


def test_leak_from_one_level_fails():
    with pytest.raises(fit.FitError):
        fit.leak((0.07, 0.069), (0.1, 0.1), 0.05)
