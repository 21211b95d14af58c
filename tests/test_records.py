import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "records"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model_bench  # noqa: E402
import twin  # noqa: E402
import twinrun  # noqa: E402

VDDL = 1.8


def write_twin_table(path, cycles, residue, ioc, factor=None):
    """A made-up twin table: EN low for 210 us every 10 ms from 1 ms, residue and IOC per cycle."""
    t = np.arange(0, 1e-3 + cycles * 10e-3 + 1e-9, 5e-6)
    since = t - 1e-3
    asleep = (since >= 0) & (np.mod(since, 10e-3) < 210e-6) | (t < 10e-6)
    en = np.where(asleep, 0.0, VDDL)
    # each cycle's values take over in the middle of its pulse
    number = np.clip(np.floor((since - 100e-6) / 10e-3).astype(int), 0, cycles - 1)
    columns = {"residue": np.array(residue)[number], "iout": np.array(ioc)[number],
               "imacro": np.zeros_like(t), "v(en)": en, "v(vddl)": np.full_like(t, VDDL)}
    if factor is not None:
        # the factor changes in the middle of the gap before its pulse
        pulse = np.clip(np.floor((since + 5e-3) / 10e-3).astype(int), 0, cycles - 1)
        columns["v(factor)"] = np.array(factor)[pulse]
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in zip(t, *columns.values()):
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


# twin record

def test_gaps_reads_each_gap_in_millivolts_and_nanoamperes(tmp_path):
    path = tmp_path / "twin.dat"
    write_twin_table(path, 3, [0.010, -0.002, 0.001], [5e-9, -3e-9, 1e-9])
    rows = twin.gaps(str(path), cycles=3)
    assert [row["residue_mv"] for row in rows] == pytest.approx([10, -2, 1])
    assert [row["ioc_na"] for row in rows] == pytest.approx([5, -3, 1])


def test_gaps_with_a_missing_cycle_fails(tmp_path):
    path = tmp_path / "twin.dat"
    write_twin_table(path, 3, [0.01, 0.0, 0.0], [0.0, 0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        twin.gaps(str(path), cycles=4)


def test_largest_difference_is_model_minus_transistors_with_its_sign():
    transistor = [{"residue_mv": v} for v in (5.0, 2.0, 1.0, 1.0)]
    model = [{"residue_mv": v} for v in (3.0, 2.5, 1.2, 0.9)]
    assert twin.largest_difference(transistor, model) == (1, pytest.approx(-2.0))
    assert twin.largest_difference(transistor, model, first=2) == (2, pytest.approx(0.5))


def test_largest_difference_of_unequal_runs_fails():
    with pytest.raises(ValueError):
        twin.largest_difference([{"residue_mv": 1.0}], [])


def test_twin_csv_names_its_generator_and_leaves_a_failed_run_empty(tmp_path):
    rows = [{"residue_mv": 1.0, "ioc_na": 2.0}] * twin.CYCLES
    path = tmp_path / "twin.csv"
    twin.write_csv(str(path), {1.2: rows, 0.8: None}, {1.2: rows, 0.8: rows}, "commit abc")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by records/twin.py")
    assert len(lines) == 2 + 2 * twin.CYCLES
    assert lines[2] == "1,1.2,1.0000,2.0000,1.0000,2.0000"
    assert lines[-1] == f"{twin.CYCLES},0.8,,,1.0000,2.0000"


def test_netlist_text_names_the_extracted_blocks(tmp_path):
    (tmp_path / "cells.spice").write_text("* pb_core, extracted by Magic\n.subckt pb_core\n.ends\n"
                                          "* pb_pi, extracted by Magic\n.subckt pb_ls\n.ends\n")
    assert twin.extracted(str(tmp_path)) == ["pb_core", "pb_pi"]
    assert twin.netlist_text(["pb_core", "pb_pi"]).startswith("pb_core and pb_pi extracted")
    assert twin.netlist_text(["a", "b", "c"]).startswith("a, b and c extracted")
    assert twin.netlist_text([]) == "every block as its schematic"
    assert twin.extracted(str(tmp_path / "missing")) is None


# twinrun record

def test_step_factors_repeat_for_the_seed_and_stay_in_range():
    first, again = twinrun.step_factors(20), twinrun.step_factors(20)
    assert np.array_equal(first, again)
    assert np.all((first >= twinrun.FACTOR_LOW) & (first <= twinrun.FACTOR_HIGH))
    assert np.allclose(first, np.round(first, 3))


def test_factor_changes_fall_in_the_gap_before_each_step():
    factors = [1.0, 0.8, 1.2]
    points = twinrun.factor_points(factors)
    times = [t for t, _ in points]
    assert times == sorted(times)
    for number in range(1, 2 * twinrun.STEP_CYCLES + 2):
        pulse = twinrun.FIRST_PULSE + (number - 1) * twinrun.PERIOD
        wanted = factors[(number - 1) // twinrun.STEP_CYCLES]
        for at in (pulse, pulse + 210e-6):
            assert np.interp(at, times, [v for _, v in points]) == pytest.approx(wanted)


def test_run_deck_puts_the_steps_in_place_of_the_constant_factor():
    text = twinrun.run_deck([".param vdd=5"], ".model pbmodel padbalancer", "/x/pb.osdi",
                            [1.0, 0.8], 2.2e-6, 100)
    assert text.count("Vfactor factor 0 PWL(") == 1 and "{cath}\n" not in text
    assert ".param cycles=100 cath=1 cdl=2.2e-06" in text
    assert "Ndut vddl vdd 0 en epin ocen smp rst ioc pbmodel" in text


def test_card_value_reads_a_parameter_and_refuses_a_missing_one():
    card = ".model pbmodel padbalancer g2=4.2e-08 ioc_src=6.4e-08"
    assert twinrun.card_value(card, "ioc_src") == pytest.approx(6.4e-8)
    with pytest.raises(ValueError):
        twinrun.card_value(card, "ioc_snk")


def test_read_run_refuses_a_pulse_with_the_wrong_factor(tmp_path):
    path = tmp_path / "twinrun.dat"
    write_twin_table(path, 3, [0.0] * 3, [0.0] * 3, factor=[1.0, 1.0, 0.9])
    with pytest.raises(measure.MeasureError):
        twinrun.read_run(str(path), [1.0], 3)
    write_twin_table(path, 3, [0.001, 0.002, 0.003], [1e-9, 2e-9, 3e-9], factor=[1.0] * 3)
    residues, iocs = twinrun.read_run(str(path), [1.0], 3)
    assert residues == pytest.approx([1, 2, 3]) and iocs == pytest.approx([1, 2, 3])


def steps(*blocks):
    """Residue and IOC per cycle, each step given as (residue, IOC) held over its cycles."""
    residues = np.concatenate([np.full(twinrun.STEP_CYCLES, r) for r, _ in blocks])
    iocs = np.concatenate([np.full(twinrun.STEP_CYCLES, i) for _, i in blocks])
    return residues, iocs


def test_summary_of_a_quiet_run():
    residues, iocs = steps((1.0, 10.0), (-2.0, -20.0))
    residues[0] = -15.0
    summary = twinrun.summarise(residues, iocs, [0.9, 1.2], 60.0, 60.0)
    assert (summary["worst_mv"], summary["worst_cycle"]) == (-15.0, 1)
    assert summary["settled_mv"] == -2.0
    assert summary["settled_cycle"] == twinrun.STEP_CYCLES + twinrun.SETTLED[0]
    assert (summary["ioc_min_na"], summary["ioc_max_na"]) == (-20.0, 10.0)
    assert summary["out_of_range"] == []


def test_settled_window_skips_the_first_cycles_after_a_step():
    residues, iocs = steps((0.0, 0.0), (0.0, 0.0))
    residues[twinrun.STEP_CYCLES + twinrun.SETTLED[0] - 2] = 50.0
    summary = twinrun.summarise(residues, iocs, [1.0, 1.0], 60.0, 60.0)
    assert summary["settled_mv"] == 0.0 and summary["out_of_range"] == []
    residues[twinrun.STEP_CYCLES + twinrun.SETTLED[0] - 1] = 25.0
    summary = twinrun.summarise(residues, iocs, [1.0, 1.0], 60.0, 60.0)
    assert summary["settled_mv"] == 25.0
    assert [item["step"] for item in summary["out_of_range"]] == [2]


@pytest.mark.parametrize("ioc,flagged", [(58.7, False), (58.8, True), (-49.0, True),
                                         (-48.9, False)])
def test_a_step_at_full_scale_is_out_of_range(ioc, flagged):
    residues, iocs = steps((0.0, 0.0), (0.0, 0.0))
    iocs[twinrun.STEP_CYCLES + 3] = ioc
    summary = twinrun.summarise(residues, iocs, [1.0, 0.7], 60.0, 50.0)
    assert [item["step"] for item in summary["out_of_range"]] == ([2] if flagged else [])


def test_summary_of_a_partial_run_fails():
    residues, iocs = steps((0.0, 0.0))
    with pytest.raises(ValueError):
        twinrun.summarise(residues[:-1], iocs[:-1], [1.0], 60.0, 60.0)


def test_balancing_ioc():
    assert twinrun.balancing_ioc_na(1.0) == pytest.approx(0.0)
    assert twinrun.balancing_ioc_na(0.8) == pytest.approx(27.5)
    assert twinrun.balancing_ioc_na(1.1) == pytest.approx(-10.0)
