import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model_bench  # noqa: E402


def write_longrun(folder, residues, step=10e-3):
    times = np.arange(len(residues)) * step
    with open(os.path.join(folder, "longrun.dat"), "w") as handle:
        handle.write(" time residue\n")
        for t, v in zip(times, residues):
            handle.write(f" {t:.8e} {v:.8e}\n")


@pytest.mark.parametrize("residues,worst", [
    ([0.2, 0.06, -0.08, 0.05], 0.08),
    ([0.2, -0.06, 0.08, -0.05], 0.08),
])
def test_longrun_takes_the_largest_magnitude_after_the_start(tmp_path, residues, worst):
    write_longrun(tmp_path, residues)
    ends = model_bench.read_longrun(tmp_path, len(residues) - 1)
    assert np.max(np.abs(ends)) == pytest.approx(worst)


def test_longrun_with_a_missing_cycle_fails(tmp_path):
    write_longrun(tmp_path, [0.2, 0.06, 0.05])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_longrun(tmp_path, 3)


def test_longrun_off_the_cycle_grid_fails(tmp_path):
    write_longrun(tmp_path, [0.2, 0.06, 0.05, 0.04], step=5e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_longrun(tmp_path, 3)


def test_longrun_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_bench.read_longrun(tmp_path, 3)


def test_model_deck_replaces_the_macro_once(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.include cells/padbalancer.spice\nXdut vddl vdd 0 en e padbalancer\n"
                    ".control\nwrdata out.dat v(e) v(xdut.vo)\n.endc\n.end\n")
    text = model_bench.model_deck(str(deck), [".param vdd=5"], ".model pbmodel padbalancer",
                                  "/x/padbalancer.osdi")
    assert "Ndut vddl vdd 0 en e pbmodel" in text
    assert "Xdut" not in text and ".include" not in text and "xdut.vo" not in text
    assert text.index("pre_osdi /x/padbalancer.osdi") > text.index(".control")


def test_model_deck_without_the_macro_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\nR1 a 0 1k\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.model_deck(str(deck), [], ".model pbmodel padbalancer", "/x.osdi")
