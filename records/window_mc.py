#!/usr/bin/env python3
"""Window edges over 300 fixed-seed mismatch samples at each corner, recorded in doc/records/."""

import argparse
import csv
import datetime
import os
import subprocess
import sys
import tomllib

import numpy as np

from record import tree_state, write_record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "records/window_mc.toml"
OUT = "build/records/window_mc"
CORNERS = ("tt", "ss_cold", "ff_hot")
ROWS = {"edge_hi": "window_hi_mc", "edge_lo": "window_lo_mc"}
LIMITS = (25.0, 65.0)
# 300-run Monte Carlo of the IPCC-22V's window, dissertation section 6.2
DISSERTATION_SIGMA_MV = 4.7


def netlists():
    """Which blocks the configuration simulates as extracted from their layouts."""
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        drawn = [cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")]
    if not drawn:
        return "every block as its schematic"
    return f"{', '.join(drawn)} extracted, every other block as its schematic"


def run(samples, cores):
    command = ["signoff", "sim", CONFIG, "window", "--samples", str(samples), "-j", str(cores),
               "--out", OUT]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, OUT + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return " ".join(command), result


def read_values():
    values = {(edge, corner): {} for edge in ROWS for corner in CORNERS}
    nominal = {}
    with open(os.path.join(ROOT, OUT, "spec", "values.csv")) as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()
            edge = next((e for e, row in ROWS.items() if row == record["row"]), None)
            if record["row"] in ("window_hi", "window_lo") and len(where) == 1:
                nominal[("edge_" + record["row"][-2:], where[0])] = float(record["value"])
            if edge is None or len(where) != 3 or where[1] != "sample":
                continue
            values[(edge, where[0])][int(where[2])] = float(record["value"])
    return values, nominal


def write(samples, command, result, values, nominal, started, finished, commit):
    lines = [
        "Window over mismatch",
        "====================",
        "",
        f"Written by ``records/window_mc.py`` (``make mc``) from ``{command}``, started",
        f"{started:%Y-%m-%d %H:%M} UTC on commit {commit} and finished {finished:%H:%M} UTC.",
        "Each sample is the",
        f"sign-off's ``window`` bench ({netlists()}) with",
        "the kit's mismatch at that corner's fixed seed. The edges are magnitudes in mV.",
        "",
    ]
    if result[0] is None:
        lines += ["This record was written again from the same run's values with ``--reuse``, "
                  "without simulating again.", ""]
    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - edge",
        "     - nominal",
        "     - samples",
        "     - mean",
        "     - sigma",
        "     - min",
        "     - max",
        "     - outside 25 to 65 mV",
    ]
    sigmas = []
    missing_total = 0
    for corner in CORNERS:
        for edge in ROWS:
            got = values[(edge, corner)]
            data = np.array([got[k] for k in sorted(got)])
            missing_total += samples - len(data)
            if len(data) > 1:
                sigma = float(np.std(data, ddof=1))
                sigmas.append(sigma)
                stats = [f"{np.mean(data):.2f}", f"{sigma:.2f}", f"{np.min(data):.2f}",
                         f"{np.max(data):.2f}",
                         str(int(np.sum((data < LIMITS[0]) | (data > LIMITS[1]))))]
            else:
                stats = ["none"] * 5
            lines += [f"   * - {corner}", f"     - {edge[5:]}",
                      f"     - {nominal.get((edge, corner), float('nan')):.2f}",
                      f"     - {len(data)} of {samples}"] + [f"     - {s}" for s in stats]
    lines += [""]
    if missing_total:
        lines += [f"{missing_total} sample runs gave no value; ``{OUT}.log`` lists them.", ""]
    if sigmas:
        lines += [
            f"The sigma of an edge lies between {min(sigmas):.2f} and {max(sigmas):.2f} mV. The "
            f"IPCC-22V of the dissertation \"Design and Implementation of Cause-Based and "
            f"Consequence-Based Control Circuits for Active Charge Balancing in CMOS Integrated "
            f"Neural Stimulator\" (section 6.2) gave {DISSERTATION_SIGMA_MV} mV over a 300-run "
            "Monte Carlo.",
            "",
        ]
    ending = "its log ends with" if result[0] is None else \
        f"``signoff sim`` exited with {result[0]}, and its last line was"
    lines += [ending[0].upper() + ending[1:] + ":", "",
              "::", "", "   " + (result[1].strip().splitlines() or ["(none)"])[-1], ""]
    return write_record("window_mc", lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("-j", "--cores", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--reuse", metavar="COMMIT",
                        help="write the record from the run already in build/records, made on "
                             "COMMIT with these --samples and -j, without simulating again")
    args = parser.parse_args()
    if args.reuse:
        command = " ".join(["signoff", "sim", CONFIG, "window", "--samples", str(args.samples),
                            "-j", str(args.cores), "--out", OUT])
        stamp = os.path.getmtime
        started = datetime.datetime.fromtimestamp(stamp(os.path.join(ROOT, OUT, "netlists")),
                                                  datetime.timezone.utc)
        finished = datetime.datetime.fromtimestamp(
            stamp(os.path.join(ROOT, OUT, "spec", "values.csv")), datetime.timezone.utc)
        with open(os.path.join(ROOT, OUT + ".log")) as handle:
            result = (None, handle.read())
        commit = args.reuse
    else:
        started = datetime.datetime.now(datetime.timezone.utc)
        commit = tree_state()
        os.makedirs(os.path.dirname(os.path.join(ROOT, OUT)), exist_ok=True)
        command, completed = run(args.samples, args.cores)
        result = (completed.returncode, completed.stdout)
        finished = datetime.datetime.now(datetime.timezone.utc)
    try:
        values, nominal = read_values()
    except (OSError, KeyError, ValueError) as error:
        sys.stderr.write(f"window_mc.py: no values from the run: {error}\n")
        return 1
    print(write(args.samples, command, result, values, nominal, started, finished, commit))
    return 0 if any(values.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
