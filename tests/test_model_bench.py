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
    deck.write_text("* bench\n.include cells/padbalancer.spice\n"
                    "Xdut vddl vdd 0 en e ocen smp rst ioc padbalancer\n"
                    ".ic v(el)=2.5\n.ic v(xdut.vint)=2.5 v(xdut.vp)=2.5\n"
                    ".control\nwrdata out.dat v(e) v(xdut.vo)\n.endc\n.end\n")
    text = model_bench.model_deck(str(deck), [".param vdd=5"], ".model pbmodel padbalancer",
                                  "/x/padbalancer.osdi")
    assert "Ndut vddl vdd 0 en e ocen smp rst ioc pbmodel" in text
    assert "Xdut" not in text and ".include" not in text and "xdut." not in text
    assert ".ic v(el)=2.5" in text
    assert text.index("pre_osdi /x/padbalancer.osdi") > text.index(".control")


def test_model_deck_without_the_macro_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\nR1 a 0 1k\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.model_deck(str(deck), [], ".model pbmodel padbalancer", "/x.osdi")


def test_set_params_changes_every_line_that_sets_the_name():
    text = ".param cath=0.8\n.param cycles=60 cath=1.2 rst=1\n"
    changed = model_bench.set_params(text, cath=0.8, rst=0)
    assert changed == ".param cath=0.8\n.param cycles=60 cath=0.8 rst=0\n"


def test_set_params_of_a_missing_name_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.set_params(".param cycles=60\n", cath=1.2)


def test_set_params_does_not_take_a_longer_name():
    with pytest.raises(model_bench.BenchError):
        model_bench.set_params(".param vint0=0\n", int0=1)


def test_add_to_wrdata_needs_the_table():
    text = "wrdata twin.dat residue\n"
    assert model_bench.add_to_wrdata(text, "twin.dat", "a b") == "wrdata twin.dat residue a b\n"
    with pytest.raises(model_bench.BenchError):
        model_bench.add_to_wrdata(text, "other.dat", "a")


def test_twin_rows_with_a_gap_missing_fails(tmp_path):
    t = np.linspace(0, 25e-3, 2501)
    en = np.where((t % 10e-3 > 1e-3) & (t % 10e-3 < 1.21e-3), 0.0, 1.8)
    en[t < 10e-6] = 0.0
    columns = {"time": t, "residue": np.zeros_like(t), "iout": np.zeros_like(t),
               "imacro": np.zeros_like(t), "v(en)": en, "v(vddl)": np.full_like(t, 1.8)}
    with open(tmp_path / "twin.dat", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in np.column_stack(list(columns.values())):
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")
    assert len(model_bench.twin_rows(str(tmp_path), 3)) == 3
    with pytest.raises(model_bench.BenchError):
        model_bench.twin_rows(str(tmp_path), 4)
