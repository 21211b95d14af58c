"""Tests of the bench measurements on signals with known answers."""

import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.gap(str(tmp_path))


@pytest.mark.parametrize("case", ["garbled_number.dat", "short_row.dat", "header_only.dat"])
def test_garbled_table_fails(tmp_path, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "gap.dat")
    with pytest.raises(measure.MeasureError):
        measure.gap(str(tmp_path))


def test_missing_column_fails(tmp_path):
    t = np.linspace(0, 1e-3, 50)
    write_table(tmp_path / "gap.dat", {"time": t, "v(en)": t, "v(vddl)": t})
    with pytest.raises(measure.MeasureError):
        measure.gap(str(tmp_path))


# gap

def gap_table(path, start, tau):
    t = np.linspace(0, 10e-3, 20001)
    t_gap = 0.21e-3
    en = np.where(t < t_gap, 0.0, 1.8)
    residue = np.where(t < t_gap, start, start * np.exp(-(t - t_gap) / tau))
    write_table(path, {"time": t, "v(en)": en, "residue": residue, "v(vddl)": np.full_like(t, 1.8)})
    return t_gap


@pytest.mark.parametrize("start", [0.2, -0.2])
def test_gap_settle_known(tmp_path, start):
    tau = 4.4e-3
    gap_table(tmp_path / "gap.dat", start, tau)
    figures = measure.gap(str(tmp_path))
    assert figures["settle_ms"] == pytest.approx(tau * math.log(2) * 1e3, rel=2e-3)
    expected_end = start * math.exp(-(10e-3 - 0.21e-3) / tau) * 1e3
    assert figures["residue_end_mv"] == pytest.approx(expected_end, rel=1e-3)


def test_gap_never_settles_fails(tmp_path):
    gap_table(tmp_path / "gap.dat", 0.5, 20e-3)
    with pytest.raises(measure.MeasureError):
        measure.gap(str(tmp_path))


# window

def sweep(edge_hi, edge_lo):
    x = np.linspace(-0.15, 0.15, 601)
    k = 2e-3
    current = np.where(x > edge_hi, k * (x - edge_hi) ** 2, 0.0)
    current = np.where(x < -edge_lo, -k * (x + edge_lo) ** 2, current)
    return x, current, math.sqrt(1e-6 / k)


def test_window_edges_known():
    x, current, overdrive = sweep(0.045, 0.030)
    hi, lo = measure.window_edges(x, current)
    assert hi == pytest.approx(0.045 + overdrive, abs=2e-4)
    assert lo == pytest.approx(0.030 + overdrive, abs=2e-4)


def test_window_edges_unequal_both_orders():
    x, current, _ = sweep(0.050, 0.030)
    hi_a, lo_a = measure.window_edges(x, current)
    x, current, _ = sweep(0.030, 0.050)
    hi_b, lo_b = measure.window_edges(x, current)
    assert hi_a > lo_a and hi_b < lo_b
    assert hi_a == pytest.approx(lo_b, abs=1e-6) and lo_a == pytest.approx(hi_b, abs=1e-6)


def test_window_swapped_sign_fails():
    x, current, _ = sweep(0.045, 0.030)
    with pytest.raises(measure.MeasureError):
        measure.window_edges(x, -current)


def test_window_reads_triangle(tmp_path):
    # a lagging loop: the current follows x late by the same shift on every ramp
    t = np.linspace(0, 6.2e-3, 6201)
    x = np.interp(t, [0, 0.2e-3, 1.7e-3, 4.7e-3, 6.2e-3], [0, 0, -0.15, 0.15, 0])
    slope = np.gradient(x, t)
    lag = 2e-6
    _, _, overdrive = sweep(0.045, 0.040)
    seen = x - slope * lag
    current = np.where(seen > 0.045, 2e-3 * (seen - 0.045) ** 2, 0.0)
    current = np.where(seen < -0.040, -2e-3 * (seen + 0.040) ** 2, current)
    write_table(tmp_path / "window.dat", {"time": t, "x": x, "isink": current,
                                          "delta": np.full_like(t, -1.2e-3)})
    figures = measure.window(str(tmp_path))
    assert figures["vref_offset_mv"] == pytest.approx(-1.2, abs=1e-9)
    assert figures["edge_hi_mv"] == pytest.approx((0.045 + overdrive) * 1e3, abs=0.05)
    assert figures["edge_lo_mv"] == pytest.approx((0.040 + overdrive) * 1e3, abs=0.05)


def test_window_one_way_sweep_fails(tmp_path):
    x, current, _ = sweep(0.045, 0.040)
    write_table(tmp_path / "window.dat", {"time": np.arange(len(x)) * 1e-6, "x": x,
                                          "isink": current, "delta": np.zeros_like(x)})
    with pytest.raises(measure.MeasureError):
        measure.window(str(tmp_path))


# currents

def test_supply_average_known(tmp_path):
    t = np.linspace(0, 500e-6, 1001)
    idd = np.where(t < 390e-6, 10e-6, 5e-6)
    write_table(tmp_path / "active.dat", {"time": t, "idd": idd, "ie": np.full_like(t, 0.3e-9)})
    assert measure.supply(str(tmp_path), "active", 1e6, "ua")["idd_ua"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("current", [133e-6, -150e-6, 8e-9, -8e-9])
def test_supply_with_conducting_driver_fails(tmp_path, current):
    # a run that did not start at zero residue: a driver works on the electrode throughout
    t = np.linspace(0, 500e-6, 1001)
    write_table(tmp_path / "active.dat", {"time": t, "idd": np.full_like(t, 5e-6),
                                          "ie": np.full_like(t, current)})
    with pytest.raises(measure.MeasureError):
        measure.supply(str(tmp_path), "active", 1e6, "ua")


def test_supply_idle_before_window_passes(tmp_path):
    # a wake-up transient before the window does not count
    t = np.linspace(0, 500e-6, 1001)
    ie = np.where(t < 300e-6, 50e-6, 0.5e-9)
    write_table(tmp_path / "sleep.dat", {"time": t, "idd": np.full_like(t, 2e-9), "ie": ie})
    assert measure.supply(str(tmp_path), "sleep", 1e9, "na")["idd_na"] == pytest.approx(2.0, rel=1e-6)


def test_leak_sign_kept(tmp_path):
    t = np.linspace(0, 600e-6, 601)
    write_table(tmp_path / "leak.dat", {"time": t, "ie": np.full_like(t, -1.5e-9)})
    assert measure.leak(str(tmp_path))["ie_zero_na"] == pytest.approx(-1.5, rel=1e-6)


# wake

def wake_table(path, t_pass, tau, q_on=0.0, q_off=0.0, pass_rises=True, leakage=0.0,
               park_lead=0.5e-6):
    t = np.linspace(0, 870e-6, 87001)
    t_on, t_off = 220e-6, 720e-6
    en = np.where((t >= t_on) & (t < t_off), 1.8, 0.0)
    release = np.where((t >= t_pass) & (t < t_off) & pass_rises, 5.0, 0.0)
    park = np.where((t >= t_pass - park_lead) & (t < t_off + 0.5e-6) & pass_rises, 0.0, 5.0)
    vo = np.where(t < t_on, 2.5, 2.5 + 0.2 * np.exp(-(t - t_on) / tau))
    # each edge's charge as a 2 us square pulse of current, on a constant leakage
    imacro = np.full_like(t, leakage)
    imacro += np.where((t >= t_on + 1.005e-6) & (t < t_on + 3.005e-6), q_on / 2e-6, 0.0)
    imacro += np.where((t >= t_off + 1.005e-6) & (t < t_off + 3.005e-6), q_off / 2e-6, 0.0)
    write_table(path, {"time": t, "v(en)": en, "pass": release, "park": park, "vo": vo,
                       "imacro": imacro, "v(vddl)": np.full_like(t, 1.8),
                       "v(vdd)": np.full_like(t, 5.0)})


def test_wake_settling_known(tmp_path):
    tau = 5e-6
    wake_table(tmp_path / "wake.dat", 225e-6, tau)
    figures = measure.wake(str(tmp_path))
    assert figures["wake_us"] == pytest.approx(tau * math.log(20) * 1e6, rel=2e-2)


@pytest.mark.parametrize("lead", [0.5e-6, 0.05e-6])
def test_wake_break_before_make_known(tmp_path, lead):
    wake_table(tmp_path / "wake.dat", 260e-6, 1e-6, park_lead=lead)
    assert measure.wake(str(tmp_path))["bbm_ns"] == pytest.approx(lead * 1e9, abs=0.05)


def test_wake_make_before_break_reads_negative(tmp_path):
    wake_table(tmp_path / "wake.dat", 260e-6, 1e-6, park_lead=-0.2e-6)
    assert measure.wake(str(tmp_path))["bbm_ns"] == pytest.approx(-200.0, abs=0.05)


def test_wake_counts_from_release(tmp_path):
    wake_table(tmp_path / "wake.dat", 260e-6, 1e-6)
    assert measure.wake(str(tmp_path))["wake_us"] == pytest.approx(40.0, abs=0.05)


def test_wake_without_release_fails(tmp_path):
    wake_table(tmp_path / "wake.dat", 260e-6, 1e-6, pass_rises=False)
    with pytest.raises(measure.MeasureError):
        measure.wake(str(tmp_path))


def test_wake_charge_known(tmp_path):
    wake_table(tmp_path / "wake.dat", 225e-6, 1e-6, q_on=0.3e-9, q_off=-0.6e-9, leakage=2e-9)
    figures = measure.wake(str(tmp_path))
    assert figures["q_on_nc"] == pytest.approx(0.3, abs=1e-3)
    assert figures["q_off_nc"] == pytest.approx(-0.6, abs=1e-3)
    # 0.3 nC in 2 us on 2 nA of leakage
    assert figures["ipeak_on_ua"] == pytest.approx(150.002, abs=1e-3)


def test_wake_peak_current_sign_free(tmp_path):
    wake_table(tmp_path / "wake.dat", 225e-6, 1e-6, q_on=-0.1e-9, q_off=0.8e-9)
    assert measure.wake(str(tmp_path))["ipeak_on_ua"] == pytest.approx(50.0, abs=1e-3)


# power-up with EN high

def vdd_on_table(path, t_pass, charge, leakage=1e-9):
    t = np.linspace(0, 250e-6, 25001)
    vdd = np.interp(t, [0, 10e-6, 20e-6, 250e-6], [0, 0, 5.0, 5.0])
    release = np.where(t >= t_pass, vdd, 0.0)
    imacro = np.full_like(t, leakage)
    imacro += np.where((t >= 15e-6) & (t < 17e-6), charge / 2e-6, 0.0)
    write_table(path, {"time": t, "pass": release, "imacro": imacro, "v(vdd)": vdd})


@pytest.mark.parametrize("charge", [2.67e-9, -0.4e-9])
def test_vdd_on_charge_known(tmp_path, charge):
    vdd_on_table(tmp_path / "vdd_on.dat", 40e-6, charge)
    figures = measure.vdd_on(str(tmp_path))
    assert figures["q_nc"] == pytest.approx(charge * 1e9, abs=1e-3)
    assert figures["t_pass_us"] == pytest.approx(40.0, abs=0.02)


def test_vdd_on_without_release_fails(tmp_path):
    vdd_on_table(tmp_path / "vdd_on.dat", 1.0, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.vdd_on(str(tmp_path))


def dip_table(path, release_again, charge_at, charge, leakage=1e-9):
    """VDD up by 20 us, down to 3 V from 300 to 310 us, back from 410 to 420 us."""
    t = np.linspace(0, 700e-6, 70001)
    vdd = np.interp(t, [0, 10e-6, 20e-6, 300e-6, 310e-6, 410e-6, 420e-6, 700e-6],
                    [0, 0, 5.0, 5.0, 3.0, 3.0, 5.0, 5.0])
    high = t >= 40e-6
    if release_again is not None:
        high &= (t < 305e-6) | (t >= release_again)
    imacro = np.full_like(t, leakage)
    imacro += np.where((t >= charge_at) & (t < charge_at + 2e-6), charge / 2e-6, 0.0)
    write_table(path, {"time": t, "pass": np.where(high, vdd, 0.0), "imacro": imacro,
                       "v(vdd)": vdd})


def test_vdd_on_dip_counts_charge_until_the_last_release(tmp_path):
    # the drivers park in the dip and are released again at 480 us; the charge at 560 us
    # falls within 100 us of that release and counts
    dip_table(tmp_path / "vdd_on.dat", 480e-6, 560e-6, 0.7e-9)
    figures = measure.vdd_on(str(tmp_path))
    assert figures["q_nc"] == pytest.approx(0.7, abs=1e-3)
    assert figures["releases"] == 2


def test_vdd_on_dip_counts_charge_after_the_supply_returns(tmp_path):
    # no second release: the window runs to 100 us after VDD is back, so 500 us counts
    dip_table(tmp_path / "vdd_on.dat", None, 500e-6, -0.9e-9)
    figures = measure.vdd_on(str(tmp_path))
    assert figures["q_nc"] == pytest.approx(-0.9, abs=1e-3)
    assert figures["releases"] == 1


def test_vdd_on_parked_at_the_end_fails(tmp_path):
    dip_table(tmp_path / "vdd_on.dat", 1.0, 500e-6, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.vdd_on(str(tmp_path))


# loop gain

def two_pole(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def probe_runs(gain, source_impedance, load_impedance):
    """Node voltages and probe current of an amplifier loop broken at x|y (see loop_gain)."""
    amplifier = gain * (load_impedance + source_impedance) / load_impedance
    k = 1 + amplifier + source_impedance / load_impedance
    vy1 = -1 / k
    vx1 = vy1 + 1
    vy2 = source_impedance / k
    iprobe = vy2 / load_impedance - 1
    return vx1, vy1, iprobe


def write_stb(path, freq, gain):
    vx, vy, current = probe_runs(gain, 1e3 * (1 + 0.3j), 5e4 * (1 - 0.1j))
    write_table(path, {"frequency": freq, "vxr": vx.real, "vxi": vx.imag, "vyr": vy.real,
                       "vyi": vy.imag, "ir": current.real, "ii": current.imag})


def expected_margin(freq, gain):
    magnitude = np.abs(gain)
    k = int(np.nonzero(magnitude < 1)[0][0])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return 180 + np.interp(0, [-math.log(magnitude[k - 1]), -math.log(magnitude[k])],
                           [phase[k - 1], phase[k]])


def test_loop_gain_recovered():
    freq = np.logspace(1, 8, 141)
    gain = two_pole(freq, 1e4, 1e2, 1e6)
    vx, vy, current = probe_runs(gain, 2e3 * (1 - 0.2j), 3e4 * (1 + 0.5j))
    assert np.allclose(measure.loop_gain(vx, vy, current), gain, rtol=1e-9)


def test_phase_margin_known():
    freq = np.logspace(1, 8, 1401)
    gain = two_pole(freq, 1e4, 1e2, 1e6)
    # crossover near 1 MHz, where the second pole adds about 45 degrees
    margin, _ = measure.phase_margin(freq, gain)
    assert margin == pytest.approx(expected_margin(freq, gain), abs=0.1)
    assert 40 < margin < 60


def test_phase_margin_one_pole_exact():
    # T = 100/(1 + jf/1 kHz) crosses one at sqrt(9999) kHz with 90.573 deg of margin
    freq = np.logspace(1, 7, 6001)
    gain = 100 / (1 + 1j * freq / 1e3)
    margin, gain_margin = measure.phase_margin(freq, gain)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(9999))), abs=0.01)
    # the phase never reaches -180 deg, so the gain margin is the bound at the top of the sweep
    assert gain_margin == pytest.approx(-20 * math.log10(abs(gain[-1])), abs=1e-9)


def test_gain_margin_three_poles_known():
    # T = 4/(1 + jf/p)^3 reaches -180 deg at p*sqrt(3), where |T| = 1/2
    freq = np.logspace(1, 7, 6001)
    gain = 4 / (1 + 1j * freq / 1e4) ** 3
    _, gain_margin = measure.phase_margin(freq, gain)
    assert gain_margin == pytest.approx(20 * math.log10(2), abs=0.01)


def test_phase_margin_inverted_loop_fails():
    freq = np.logspace(1, 8, 1401)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -two_pole(freq, 1e4, 1e2, 1e6))


def test_phase_margin_positive_feedback_band_fails():
    # negative feedback at DC, but a right-half-plane pole at 10 mHz turns T to -1e4 in band,
    # as a positive-feedback load does, before two poles bring it through one
    freq = np.logspace(-4, 8, 2401)
    s = 1j * freq
    gain = 1e4 * (1 + s / 1e-2) / ((1 - s / 1e-2) * (1 + s / 1e3) * (1 + s / 1e6))
    assert abs(np.degrees(np.angle(gain[0]))) < 5
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, gain)


def test_buffer_loop_with_stated_unstable_pole():
    table = measure.read_table(os.path.join(CASES, "buf_stb_tt.dat"),
                               ["frequency", "vxr", "vxi", "vyr", "vyi", "ir", "ii"])
    gain = measure.loop_gain(table["vxr"] + 1j * table["vxi"], table["vyr"] + 1j * table["vyi"],
                             table["ir"] + 1j * table["ii"])
    margin, _ = measure.phase_margin(table["frequency"], gain, unstable_poles=1)
    assert margin == pytest.approx(63.9, abs=0.3)
    # the same loop read as an ordinary one, or with two unstable poles, must fail
    for poles in (0, 2):
        with pytest.raises(measure.MeasureError):
            measure.phase_margin(table["frequency"], gain, unstable_poles=poles)


def test_phase_margin_takes_least_of_two_crossings():
    # a resonance at 4 MHz lifts |T| above one again after the first crossing, so it crosses
    # three times and the last crossing has the least margin (about 19 deg)
    freq = np.logspace(1, 8, 7001)
    w = 1j * freq / 4e6
    resonance = 1 + 12 * (w / 5) / (1 + w / 5 + w ** 2)
    gain = two_pole(freq, 1e4, 1e2, 2e7) * resonance
    magnitude = np.abs(gain)
    crossings = np.nonzero(np.diff(np.sign(np.log(magnitude))))[0]
    assert len(crossings) >= 3
    phase = np.degrees(np.unwrap(np.angle(gain)))
    each = [180 + phase[k] for k in crossings]
    margin, _ = measure.phase_margin(freq, gain)
    assert margin == pytest.approx(min(each), abs=1.0)
    assert margin < each[0] - 5


def test_stb_takes_least_margin_both_orders(tmp_path):
    freq = np.logspace(1, 8, 1401)
    good = two_pole(freq, 1e4, 1e2, 1e7)
    poor = two_pole(freq, 1e4, 1e2, 3e5)
    for first, second in ((good, poor), (poor, good)):
        write_stb(tmp_path / "loop_stb_0.dat", freq, first)
        write_stb(tmp_path / "loop_stb_1.dat", freq, second)
        margin = measure.stb(str(tmp_path), "loop_stb")["pm_deg"]
        assert margin == pytest.approx(expected_margin(freq, poor), abs=0.2)


def test_stb_without_runs_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.stb(str(tmp_path), "amp_stb")


def test_phase_margin_no_crossing_fails():
    freq = np.logspace(1, 3, 21)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, two_pole(freq, 1e4, 1e6, 1e7))


# start-up

def startup_tables(folder, reference, tau, final=None):
    final = reference if final is None else final
    write_table(folder / "startup_op.dat", {"vdd": [5.0], "vres": [reference]})
    t = np.linspace(0, 120e-6, 12001)
    t_on = 20e-6
    en = np.where(t < t_on, 0.0, 1.8)
    vres = np.where(t < t_on, 0.0, final * (1 - np.exp(-(t - t_on) / tau)))
    write_table(folder / "startup.dat", {"time": t, "v(en)": en, "vres": vres,
                                         "v(vddl)": np.full_like(t, 1.8)})


def test_startup_known(tmp_path):
    startup_tables(tmp_path, 0.01, 3e-6)
    assert measure.startup(str(tmp_path))["t_start_us"] == pytest.approx(3 * math.log(10), rel=1e-2)


def test_startup_dead_reference_fails(tmp_path):
    startup_tables(tmp_path, 1e-6, 3e-6)
    with pytest.raises(measure.MeasureError):
        measure.startup(str(tmp_path))


def test_startup_never_reaching_reference_reads_run_length(tmp_path):
    # the branch settles at half the reference: not started within the 100 us after EN
    startup_tables(tmp_path, 0.01, 3e-6, final=0.005)
    assert measure.startup(str(tmp_path))["t_start_us"] == pytest.approx(100.0, abs=0.01)


def test_main_rejects_unknown_bench(capsys):
    assert measure.main(["measure.py", "nokit"]) == 2


# twin track

def track_table(path, residue, before, after, hold=0.0):
    """Pulses from 1.0 and 3.22 ms, the gap from 1.22 ms with SMP high for 300 us.

    IOC sits at `before` through the first pulse, moves to `after` during the window, and
    moves by `hold` once EN falls at the gap's end.
    """
    t = np.linspace(0, 3.44e-3, 34401)
    en = np.where(((t >= 10e-6) & (t < 1e-3)) | ((t >= 1.22e-3) & (t < 3.22e-3)), 1.8, 0.0)
    smp = np.where((t >= 1.22e-3) & (t < 1.52e-3), 1.8, 0.0)
    ioc = np.interp(t, [0, 1.25e-3, 1.52e-3, 3.23e-3, 3.25e-3],
                    [before, before, after, after, after + hold])
    write_table(path, {"time": t, "iout": ioc, "residue": np.full_like(t, residue),
                       "v(en)": en, "v(smp)": smp, "v(vddl)": np.full_like(t, 1.8)})


def test_track_gain_and_null_known(tmp_path):
    # pulse to pulse, hold included: +18.4 nA at +20 mV and -22.7 nA at -20 mV, so
    # 1.0275 nA per mV per cycle and the null at 20 - 18.4 / 1.0275 = 2.092 mV
    track_table(tmp_path / "track_pos.dat", 20e-3, -3e-9, -3e-9 + 18e-9, hold=0.4e-9)
    track_table(tmp_path / "track_neg.dat", -20e-3, 5e-9, 5e-9 - 22e-9, hold=-0.7e-9)
    figures = measure.track(str(tmp_path))
    assert figures["gain_na_mv"] == pytest.approx(1.0275, rel=1e-3)
    assert figures["null_mv"] == pytest.approx(2.092, abs=0.01)
    assert figures["hold_na"] == pytest.approx(-0.7, abs=0.01)


def test_track_hold_takes_the_larger_in_either_order(tmp_path):
    track_table(tmp_path / "track_pos.dat", 20e-3, 0.0, 21e-9, hold=-0.9e-9)
    track_table(tmp_path / "track_neg.dat", -20e-3, 0.0, -21e-9, hold=0.2e-9)
    assert measure.track(str(tmp_path))["hold_na"] == pytest.approx(-0.9, abs=0.01)


def test_track_reversed_sign_leaves_no_null(tmp_path):
    # IOC falling with a positive residue: the gain reads negative and no null is printed
    track_table(tmp_path / "track_pos.dat", 20e-3, 0.0, -21e-9)
    track_table(tmp_path / "track_neg.dat", -20e-3, 0.0, 21e-9)
    figures = measure.track(str(tmp_path))
    assert figures["gain_na_mv"] == pytest.approx(-1.05, rel=1e-3)
    assert "null_mv" not in figures


def test_track_missing_run_fails(tmp_path):
    track_table(tmp_path / "track_pos.dat", 20e-3, 0.0, 21e-9)
    with pytest.raises(measure.MeasureError):
        measure.track(str(tmp_path))


def test_track_equal_residues_fail(tmp_path):
    track_table(tmp_path / "track_pos.dat", 20e-3, 0.0, 21e-9)
    track_table(tmp_path / "track_neg.dat", 19e-3, 0.0, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.track(str(tmp_path))


@pytest.mark.parametrize("side, current", [(1.0, 55e-9), (-1.0, -61e-9), (1.0, -30e-9)])
def test_ioc_fs_reads_the_chosen_side(tmp_path, side, current):
    t = np.linspace(0, 400e-6, 401)
    write_table(tmp_path / "ioc_fs.dat", {"time": t, "iout": np.full_like(t, current),
                                          "v(side)": np.full_like(t, side)})
    assert measure.ioc_fs(str(tmp_path))["ioc_na"] == pytest.approx(side * current * 1e9)


def test_ioc_fs_without_a_side_fails(tmp_path):
    t = np.linspace(0, 400e-6, 401)
    write_table(tmp_path / "ioc_fs.dat", {"time": t, "iout": np.full_like(t, 50e-9),
                                          "v(side)": np.zeros_like(t)})
    with pytest.raises(measure.MeasureError):
        measure.ioc_fs(str(tmp_path))


def smp_table(path, q_rise, q_fall, leakage=2e-12):
    t = np.linspace(0, 700e-6, 70001)
    smp = np.where((t >= 200e-6) & (t < 500e-6), 1.8, 0.0)
    current = np.full_like(t, leakage)
    current += np.where((t >= 201e-6) & (t < 203e-6), q_rise / 2e-6, 0.0)
    current += np.where((t >= 501e-6) & (t < 503e-6), q_fall / 2e-6, 0.0)
    write_table(path, {"time": t, "v(smp)": smp, "imacro": current,
                       "v(vddl)": np.full_like(t, 1.8)})


def test_smp_charge_per_edge_known(tmp_path):
    smp_table(tmp_path / "smp.dat", 3e-12, -7e-12)
    figures = measure.smp(str(tmp_path))
    assert figures["q_rise_nc"] == pytest.approx(3e-3, abs=1e-6)
    assert figures["q_fall_nc"] == pytest.approx(-7e-3, abs=1e-6)


def test_smp_without_fall_fails(tmp_path):
    t = np.linspace(0, 700e-6, 7001)
    write_table(tmp_path / "smp.dat", {"time": t, "v(smp)": np.where(t >= 200e-6, 1.8, 0.0),
                                       "imacro": np.zeros_like(t),
                                       "v(vddl)": np.full_like(t, 1.8)})
    with pytest.raises(measure.MeasureError):
        measure.smp(str(tmp_path))


def test_sleep_takes_off_only_sourced_ioc(tmp_path):
    t = np.linspace(0, 500e-6, 501)
    write_table(tmp_path / "sleep.dat", {"time": t, "idd": np.full_like(t, 40e-9),
                                         "ie": np.zeros_like(t),
                                         "iout": np.where(t < 450e-6, 25e-9, -10e-9)})
    figures = measure.sleep(str(tmp_path))
    assert figures["idd_na"] == pytest.approx(40.0, abs=1e-6)
    # half of the last 100 us sources 25 nA, the other half sinks and takes nothing off
    assert figures["idd_less_ioc_na"] == pytest.approx(27.5, abs=0.3)


def twin_table(path, residues, charge_current=0.0):
    """Cycles of 10 ms from 1 ms, asleep for 210 us each; the residue steps at each pulse."""
    t = np.linspace(0, 1e-3 + len(residues) * 10e-3, 20001)
    phase = (t - 1e-3) % 10e-3
    en = np.where((t >= 1e-3) & (phase < 210e-6), 0.0, 1.8)
    en[t < 10e-6] = 0.0
    index = np.clip(np.floor((t - 1e-3) / 10e-3).astype(int), -1, len(residues) - 1)
    residue = np.where(index >= 0, np.take(residues, np.maximum(index, 0)), 0.0)
    write_table(path, {"time": t, "residue": residue, "iout": residue * 1e-6,
                       "imacro": np.full_like(t, charge_current), "v(en)": en,
                       "v(vddl)": np.full_like(t, 1.8)})


def test_twin_gaps_known(tmp_path):
    path = tmp_path / "twin.dat"
    twin_table(path, [0.01, -0.005, 0.002], charge_current=1e-9)
    rows = measure.twin_gaps(str(path))
    assert [row["residue"] for row in rows] == pytest.approx([0.01, -0.005, 0.002], abs=1e-9)
    # each gap but the last runs from 1.21 ms to 1 us before the next pulse
    assert rows[0]["charge"] == pytest.approx(1e-9 * (10e-3 - 210e-6 - 1e-6), rel=2e-3)
    assert rows[-1]["end"] == pytest.approx(31e-3, abs=5e-6)


def test_twin_gaps_without_a_pulse_fails(tmp_path):
    path = tmp_path / "twin.dat"
    t = np.linspace(0, 5e-3, 101)
    en = np.where(t < 10e-6, 0.0, 1.8)
    write_table(path, {"time": t, "residue": np.zeros_like(t), "iout": np.zeros_like(t),
                       "imacro": np.zeros_like(t), "v(en)": en, "v(vddl)": np.full_like(t, 1.8)})
    with pytest.raises(measure.MeasureError):
        measure.twin_gaps(str(path))
