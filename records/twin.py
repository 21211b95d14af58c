#!/usr/bin/env python3
"""The twin track over 60 cycles from reset at tt on transistors, recorded in doc/records/."""

import datetime
import glob
import os
import subprocess
import sys

import numpy as np

from record import tree_state, write_record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

CONFIG = "records/twin.toml"
OUT = "build/records/twin"
CATHODIC = (1.2, 0.8)
WINDOW_MV = 100.0


def run():
    command = ["signoff", "sim", CONFIG, "twin", "--corner", "tt", "--at",
               "cath=" + ",".join(str(c) for c in CATHODIC), "-j", str(len(CATHODIC)),
               "--out", OUT]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, OUT + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return " ".join(command), result


def gaps(path):
    """End-of-gap residue, IOC there, and the macro's charge into E over each gap."""
    table = measure.read_table(path, ["time", "residue", "iout", "imacro", "v(en)", "v(vddl)"])
    t = table["time"]
    half = 0.5 * table["v(vddl)"][0]
    en = table["v(en)"]
    above = en >= half
    rises = [t[k + 1] for k in np.nonzero(~above[:-1] & above[1:])[0]]
    falls = [t[k + 1] for k in np.nonzero(above[:-1] & ~above[1:])[0]]
    rows = []
    for start in rises[1:]:
        later = [f for f in falls if f > start]
        stop = later[0] - 1e-6 if later else t[-1]
        rows.append({
            "residue_mv": measure.value_at(t, table["residue"], stop) * 1e3,
            "ioc_na": measure.value_at(t, table["iout"], stop) * 1e9,
            "charge_nc": measure.integral(t, table["imacro"], start, stop) * 1e9,
        })
    return rows


def write(command, result, runs, started, finished, commit):
    lines = [
        "Twin track over 60 cycles",
        "=========================",
        "",
        f"Written by ``records/twin.py`` (``make twin``) from ``{command}``, started",
        f"{started:%Y-%m-%d %H:%M} UTC on commit {commit} and finished {finished:%H:%M} UTC.",
        "Both runs are the whole macro on transistors at tt (the core extracted, every other block",
        "as its schematic) with OCEN high, from the integrator's reset and zero residue. The",
        "bench's stimulator scales its cathodic phase by the factor in the heading and by",
        "1 + IOC/110 nA, with the anodic phase at 0.8 mA, one cycle every 10 ms and SMP high for",
        "the first 300 us of each gap (``benches/twin.sp``). Each row is one gap: the residue on",
        "the double layer and IOC just before EN falls, and the charge the macro put into the",
        "electrode during the gap (the IPCC's drivers, positive into the electrode).",
        "",
    ]
    for cath, rows in runs.items():
        title = f"Cathodic phase {cath:.2f} times the anodic"
        lines += [title, "-" * len(title), ""]
        if rows is None:
            lines += ["This run gave no table; the log below says why.", ""]
            continue
        tail = rows[-20:]
        worst = max(tail, key=lambda row: abs(row["residue_mv"]))
        lines += [
            f"{len(rows)} gaps. Over the last {len(tail)} the end-of-gap residue lies between "
            f"{min(r['residue_mv'] for r in tail):.1f} and {max(r['residue_mv'] for r in tail):.1f} "
            f"mV (worst {worst['residue_mv']:.1f} mV), IOC between "
            f"{min(r['ioc_na'] for r in tail):.1f} and {max(r['ioc_na'] for r in tail):.1f} nA, and "
            f"the last gap's charge is {rows[-1]['charge_nc']:.3f} nC. "
            f"{sum(abs(r['residue_mv']) > WINDOW_MV for r in rows)} gaps end outside "
            f"+-{WINDOW_MV:.0f} mV.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - gap",
            "     - residue (mV)",
            "     - IOC (nA)",
            "     - charge (nC)",
        ]
        for number, row in enumerate(rows, start=1):
            lines += [f"   * - {number}", f"     - {row['residue_mv']:.2f}",
                      f"     - {row['ioc_na']:.2f}", f"     - {row['charge_nc']:.4f}"]
        lines += [""]
    ending = f"``signoff sim`` exited with {result.returncode}, and its last line was"
    lines += [ending + ":", "", "::", "",
              "   " + (result.stdout.strip().splitlines() or ["(none)"])[-1], ""]
    return write_record("twin", lines)


def main():
    started = datetime.datetime.now(datetime.timezone.utc)
    commit = tree_state()
    os.makedirs(os.path.join(ROOT, "build", "records"), exist_ok=True)
    command, result = run()
    finished = datetime.datetime.now(datetime.timezone.utc)
    runs = {}
    for cath in CATHODIC:
        found = glob.glob(os.path.join(ROOT, OUT, "spec", "twin", f"tt_cath_{cath}*", "twin.dat"))
        try:
            runs[cath] = gaps(found[0]) if found else None
        except measure.MeasureError as error:
            sys.stderr.write(f"twin.py: cathodic {cath}: {error}\n")
            runs[cath] = None
    print(write(command, result, runs, started, finished, commit))
    return 0 if all(rows for rows in runs.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
