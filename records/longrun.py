#!/usr/bin/env python3
"""The model over 100,000 cycles and a monophasic run at each corner, recorded in doc/records/."""

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_bench  # noqa: E402
from record import tree_state, write_record  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = os.path.join(ROOT, "build", "records", "longrun")
WINDOW_MV = 100.0


def fitted_card(corner):
    """Fit the model at the corner with the sign-off's own model bench and return its card."""
    out = os.path.join("build", "records", f"longrun_fit_{corner}")
    command = ["signoff", "sim", "signoff/padbalancer.toml", "model", "--corner", corner,
               "-j", "1", "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = os.path.join(ROOT, out, "spec", "model", corner, "command.log")
    if result.returncode != 0 or not os.path.isfile(log):
        raise RuntimeError(f"{' '.join(command)} failed: {result.stdout[-500:]}{result.stderr}")
    with open(log) as handle:
        cards = [line.strip() for line in handle if line.startswith(".model pbmodel")]
    if len(cards) != 1:
        raise RuntimeError(f"{log}: no model card")
    return cards[0], os.path.dirname(log)


def corner_run(corner, cycles, monophasic_cycles):
    card, fit_folder = fitted_card(corner)
    corner_lines = model_bench.corner_lines(os.path.join(fit_folder, "header.spice"))
    osdi = os.path.join(fit_folder, "padbalancer.osdi")
    folder = os.path.join(OUT, corner)

    began = time.monotonic()
    stepped = model_bench.run_longrun(os.path.join(folder, "stepped"), corner_lines, card, osdi,
                                      cycles)
    stepped_s = time.monotonic() - began

    began = time.monotonic()
    monophasic = model_bench.run_longrun(os.path.join(folder, "monophasic"), corner_lines, card,
                                         osdi, monophasic_cycles, vdl0=0.0, anodic=0.0,
                                         cathodic=0.8e-3, cathodic_step=0.0)
    monophasic_s = time.monotonic() - began
    return {"card": card, "stepped": stepped, "stepped_s": stepped_s,
            "monophasic": monophasic, "monophasic_s": monophasic_s}


def summary(residues):
    worst = int(np.argmax(np.abs(residues)))
    outside = int(np.sum(np.abs(residues) * 1e3 > WINDOW_MV))
    return worst, outside


def write(results, failures, cycles, monophasic_cycles, command, started, finished, commit):
    lines = [
        "Long runs of the model",
        "======================",
        "",
        f"Written by ``records/longrun.py`` (``make longrun``, run as ``{command}``), started",
        f"{started:%Y-%m-%d %H:%M} UTC on commit {commit} and finished {finished:%H:%M} UTC. At each",
        "corner the model",
        "is first fitted by the sign-off's ``model`` bench (``signoff sim signoff/padbalancer.toml",
        "model --corner CORNER``), then run on the long-run deck ``benches/longrun.sp``. The residue",
        "is read at the end of every gap, that is at every multiple of the 10 ms period.",
        "",
        f"The stepped run starts from +200 mV and lasts {cycles:,} cycles, with the anodic phase at",
        "0.8 mA and the cathodic phase at 0.88 mA and 0.72 mA in turn for 100 cycles each. The",
        f"monophasic run starts from 0 mV and lasts {monophasic_cycles:,} cycles of a 0.8 mA",
        "cathodic phase with no anodic phase, so the macro alone must remove 80 nC every gap.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - run",
        "     - largest abs. residue at a gap's end (mV)",
        "     - at cycle",
        "     - gaps ending outside 100 mV",
        "     - residue at the last gap's end (mV)",
        "     - run time (s)",
    ]
    for corner in CORNERS:
        if corner not in results:
            continue
        result = results[corner]
        for run, label in (("stepped", "stepped"), ("monophasic", "monophasic")):
            residues = result[run]
            worst, outside = summary(residues)
            lines += [f"   * - {corner}", f"     - {label}",
                      f"     - {abs(residues[worst]) * 1e3:.2f}", f"     - {worst + 1}",
                      f"     - {outside}", f"     - {residues[-1] * 1e3:.2f}",
                      f"     - {result[run + '_s']:.0f}"]
    lines += [""]
    for corner in CORNERS:
        if corner in results:
            stepped = results[corner]["stepped"]
            later = np.abs(stepped[1:]) * 1e3
            lines += [f"At {corner} every gap after the first ends within {later.max():.2f} mV "
                      f"of zero in the stepped run." if len(later) else ""]
    lines += ["", "The fitted parameters at each corner:", "", "::", ""]
    lines += [f"   {corner}: {results[corner]['card']}" for corner in CORNERS if corner in results]
    lines += [""]
    if failures:
        lines += ["Runs that failed:", ""]
        lines += [f"* {corner}: {error}" for corner, error in failures.items()]
        lines += [""]
    return write_record("longrun", lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=100_000)
    parser.add_argument("--monophasic-cycles", type=int, default=1000)
    args = parser.parse_args()
    command = f"python3 records/longrun.py --cycles {args.cycles} " \
              f"--monophasic-cycles {args.monophasic_cycles}"
    if args.cycles % 200:
        sys.stderr.write("longrun.py: the cycles must be whole blocks of 200\n")
        return 2
    started = datetime.datetime.now(datetime.timezone.utc)
    commit = tree_state()
    results, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
        jobs = {pool.submit(corner_run, corner, args.cycles, args.monophasic_cycles): corner
                for corner in CORNERS}
        for job in concurrent.futures.as_completed(jobs):
            corner = jobs[job]
            try:
                results[corner] = job.result()
            except (RuntimeError, model_bench.BenchError, OSError) as error:
                failures[corner] = re.sub(r"\s+", " ", str(error))
            except Exception as error:  # a measurement error is a failed run, recorded as such
                failures[corner] = re.sub(r"\s+", " ", f"{type(error).__name__}: {error}")
    finished = datetime.datetime.now(datetime.timezone.utc)
    print(write(results, failures, args.cycles, args.monophasic_cycles, command, started,
                finished, commit))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
