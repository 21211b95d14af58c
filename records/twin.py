#!/usr/bin/env python3
"""The twin track over 60 cycles at tt, on transistors and on the model, recorded in doc/records/."""

import datetime
import glob
import os
import re
import subprocess
import sys

from record import tree_state, write_record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model_bench  # noqa: E402

CONFIG = "records/twin.toml"
OUT = "build/records/twin"
FIT_OUT = "build/records/twin_fit"
CORNER = "tt"
CATHODIC = (1.2, 0.8)
FIT_CATHODIC = 1.2
CYCLES = 60
TAIL = 20
WINDOW_MV = 100.0
PLOT_DPI = 80


def fitted_card(corner, out, cath=FIT_CATHODIC):
    """Fit the IPCC and the track at the corner by the sign-off's model bench: card and folder."""
    command = ["signoff", "sim", "signoff/padbalancer.toml", "model", "--corner", corner,
               "--at", f"cath={cath}", "-j", "1", "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, out + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    folder = os.path.join(ROOT, out, "spec", "model", f"{corner}_cath_{cath}")
    log = os.path.join(folder, "command.log")

    # In twin-track mode the rows model_err and longrun get no value, so signoff sim exits 1 even
    # when the fit is good. We take the fit from its log instead: the bench prints the card and
    # its figures only after every run of the fit and the check has succeeded.
    text = ""
    if os.path.isfile(log):
        with open(log) as handle:
            text = handle.read()
    cards = re.findall(r"^\.model pbmodel .*$", text, re.MULTILINE)
    finished = re.search(r"^twin_end_mv = \S+$", text, re.MULTILINE)
    if result.returncode not in (0, 1) or len(cards) != 1 or not finished:
        tail = " ".join((result.stdout + result.stderr).split()[-60:])
        raise RuntimeError(f"{' '.join(command)} exited with {result.returncode} and left "
                           f"{len(cards)} model cards in {log}: {tail}")
    return cards[0].strip(), folder


def gaps(path, cycles=CYCLES):
    """End-of-gap residue and IOC, and the macro's charge into E over each gap, in mV, nA and nC."""
    rows = measure.twin_gaps(path)
    if len(rows) != cycles:
        raise measure.MeasureError(f"{path}: {len(rows)} gaps, expected {cycles}")
    return [{"residue_mv": row["residue"] * 1e3, "ioc_na": row["ioc"] * 1e9,
             "charge_nc": row["charge"] * 1e9} for row in rows]


def extracted(folder):
    """The blocks that a run's netlist holds as extracted from their layout, or None without one."""
    path = os.path.join(folder, "cells.spice") if folder else ""
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        return re.findall(r"^\* (\w+), extracted", handle.read(), re.MULTILINE)


def netlist_text(blocks):
    if blocks is None:
        return "its netlist was not found"
    if not blocks:
        return "every block as its schematic"
    names = " and ".join([", ".join(blocks[:-1]), blocks[-1]]) if len(blocks) > 1 else blocks[0]
    return f"{names} extracted from the layout, every other block as its schematic"


def largest_difference(transistor, model, first=1):
    """Model minus transistors in the end-of-gap residue from gap `first` on, at its largest."""
    if len(transistor) != len(model):
        raise ValueError(f"{len(transistor)} gaps on transistors against {len(model)} on the model")
    pairs = [(number, m["residue_mv"] - t["residue_mv"])
             for number, (t, m) in enumerate(zip(transistor, model), start=1) if number >= first]
    if not pairs:
        raise ValueError(f"no gap from {first} on")
    return max(pairs, key=lambda pair: abs(pair[1]))


def run_transistors():
    command = ["signoff", "sim", CONFIG, "twin", "--corner", CORNER, "--at",
               "cath=" + ",".join(str(c) for c in CATHODIC), "-j", str(len(CATHODIC)),
               "--out", OUT]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, OUT + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return " ".join(command), result


def run_model(card, fit_folder):
    """Both factors on the model, side by side, from the twin bench with cycles set."""
    corner = model_bench.corner_lines(os.path.join(fit_folder, "header.spice"))
    osdi = os.path.join(fit_folder, "padbalancer.osdi")

    def model_text(path):
        return model_bench.model_deck(path, corner, card, osdi)

    folders = {cath: os.path.join(ROOT, OUT, f"model_cath_{cath}") for cath in CATHODIC}
    model_bench.finish(*[model_bench.start(folder, "twin",
                                           model_bench.twin_deck(model_text, CYCLES, cath))
                         for cath, folder in folders.items()])
    return {cath: gaps(os.path.join(folder, "twin.dat")) for cath, folder in folders.items()}


def write_csv(path, transistor, model, stamp):
    def field(rows, number, key):
        return f"{rows[number - 1][key]:.4f}" if rows else ""

    lines = [f"# written by records/twin.py (make twin), {stamp}",
             "cycle,factor,residue_transistor_mv,ioc_transistor_na,residue_model_mv,ioc_model_na"]
    for cath in CATHODIC:
        for number in range(1, CYCLES + 1):
            lines.append(",".join([
                str(number), f"{cath:g}",
                field(transistor.get(cath), number, "residue_mv"),
                field(transistor.get(cath), number, "ioc_na"),
                field(model.get(cath), number, "residue_mv"),
                field(model.get(cath), number, "ioc_na")]))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def plot(path, transistor, model, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    colours = dict(zip(CATHODIC, ("tab:red", "tab:blue")))
    for cath in CATHODIC:
        for rows, style, label in ((transistor.get(cath), "-", "transistors"),
                                   (model.get(cath), "--", "model")):
            if not rows:
                continue
            cycles = range(1, len(rows) + 1)
            name = f"{label}, factor {cath:g}"
            top.plot(cycles, [r["residue_mv"] for r in rows], style, color=colours[cath],
                     label=name)
            bottom.plot(cycles, [r["ioc_na"] for r in rows], style, color=colours[cath],
                        label=name)
    top.set_ylabel("residue at gap end (mV)")
    bottom.set_ylabel("IOC at gap end (nA)")
    bottom.set_xlabel("cycle")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.legend(fontsize=7, ncol=2)
    figure.suptitle(f"make twin: twin track at tt on 2.2 uF\n{stamp}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Description": f"make twin, {stamp}"})
    plt.close(figure)


def run_text(rows, model):
    tail = rows[-TAIL:]
    worst = max(tail, key=lambda row: abs(row["residue_mv"]))
    text = (
        f"{len(rows)} gaps. Over the last {len(tail)} the end-of-gap residue lies between "
        f"{min(r['residue_mv'] for r in tail):.1f} and {max(r['residue_mv'] for r in tail):.1f} "
        f"mV (worst {worst['residue_mv']:.1f} mV), IOC between "
        f"{min(r['ioc_na'] for r in tail):.1f} and {max(r['ioc_na'] for r in tail):.1f} nA, and "
        f"the last gap's charge is {rows[-1]['charge_nc']:.3f} nC. "
        f"{sum(abs(r['residue_mv']) > WINDOW_MV for r in rows)} gaps end outside "
        f"+-{WINDOW_MV:.0f} mV.")
    if model:
        every = largest_difference(rows, model)
        last = largest_difference(rows, model, len(rows) - TAIL + 1)
        text += (f" The largest difference of the end-of-gap residue, model minus transistors, "
                 f"is {every[1]:+.2f} mV (gap {every[0]}) over all {len(rows)} gaps and "
                 f"{last[1]:+.2f} mV (gap {last[0]}) over the last {TAIL}. The model's IOC at the "
                 f"last gap's end is {model[-1]['ioc_na']:.1f} nA.")
    else:
        text += " The model gave no run for this factor."
    return text


def write(commands, result, transistor, model, card, netlists, failures, started, finished,
          commit):
    lines = [
        "Twin track over 60 cycles",
        "=========================",
        "",
        f"Written by ``records/twin.py`` (``make twin``), started {started:%Y-%m-%d %H:%M} UTC on",
        f"commit {commit} and finished {finished:%H:%M} UTC. It ran:",
        "",
    ]
    lines += [f"* ``{command}``" for command in commands]
    lines += [
        "",
        f"The transistor runs are the whole macro at tt ({netlist_text(netlists['transistors'])})",
        "with OCEN high, from the integrator's reset and zero residue. The",
        "bench's stimulator scales its cathodic phase by the factor in the heading and by",
        "1 + IOC/110 nA, with the anodic phase at 0.8 mA, one cycle every 10 ms and SMP high for",
        "the first 300 us of each gap (``benches/twin.sp``, 2.2 uF behind 2 kOhm). Each row is one",
        "gap: the residue on the double layer and IOC 1 us before EN falls, and the charge the",
        "macro put into the electrode during the gap (the IPCC's drivers, positive into the",
        "electrode).",
        "",
        "The model runs the same bench with the macro replaced by the behavioural model, fitted",
        "at tt by the sign-off's ``model`` bench in twin-track mode",
        f"(cathodic factor {FIT_CATHODIC:g}),",
        "which fits the IPCC and the track from the transistors",
        f"({netlist_text(netlists['fit'])}).",
        "Both runs start from reset, so",
        "the model's column is a free run and not a continuation of the transistors' state.",
        "",
        ".. figure:: twin.png",
        "   :alt: end-of-gap residue and IOC per cycle, transistors and model",
        "",
        "   End-of-gap residue and IOC per cycle from this run. The same figures are in",
        "   ``twin.csv`` beside this record.",
        "",
    ]
    for cath in CATHODIC:
        title = f"Cathodic phase {cath:.2f} times the anodic"
        lines += [title, "-" * len(title), ""]
        rows = transistor.get(cath)
        if rows is None:
            lines += ["The transistor run gave no table. The log below says why.", ""]
            continue
        modelled = model.get(cath)
        lines += [
            run_text(rows, modelled),
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - gap",
            "     - residue (mV)",
            "     - residue on the model (mV)",
            "     - IOC (nA)",
            "     - IOC on the model (nA)",
            "     - charge (nC)",
        ]
        for number, row in enumerate(rows, start=1):
            other = modelled[number - 1] if modelled else None
            lines += [f"   * - {number}", f"     - {row['residue_mv']:.2f}",
                      f"     - {other['residue_mv']:.2f}" if other else "     - none",
                      f"     - {row['ioc_na']:.2f}",
                      f"     - {other['ioc_na']:.2f}" if other else "     - none",
                      f"     - {row['charge_nc']:.4f}"]
        lines += [""]
    lines += ["The fitted card:", "", "::", "", "   " + (card or "(no fit)"), ""]
    if failures:
        lines += ["Runs that failed:", ""]
        lines += [f"* {failure}" for failure in failures]
        lines += [""]
    ending = f"The transistors' ``signoff sim`` exited with {result.returncode}, and its last line"
    lines += [ending + " was:", "", "::", "",
              "   " + (result.stdout.strip().splitlines() or ["(none)"])[-1], ""]
    return write_record("twin", lines)


def main():
    started = datetime.datetime.now(datetime.timezone.utc)
    commit = tree_state()
    os.makedirs(os.path.join(ROOT, "build", "records"), exist_ok=True)
    failures = []
    fit_command = (f"signoff sim signoff/padbalancer.toml model --corner {CORNER} "
                   f"--at cath={FIT_CATHODIC} -j 1 --out {FIT_OUT}")

    # model fit
    card = fit_folder = None
    try:
        card, fit_folder = fitted_card(CORNER, FIT_OUT)
    except RuntimeError as error:
        failures.append(f"fit: {error}")

    # transistors
    command, result = run_transistors()
    transistor = {}
    netlists = {"fit": extracted(fit_folder), "transistors": None}
    for cath in CATHODIC:
        found = glob.glob(os.path.join(ROOT, OUT, "spec", "twin", f"{CORNER}_cath_{cath}*",
                                       "twin.dat"))
        try:
            if len(found) != 1:
                raise measure.MeasureError(f"{len(found)} tables under {OUT}")
            transistor[cath] = gaps(found[0])
            netlists["transistors"] = extracted(os.path.dirname(found[0]))
        except measure.MeasureError as error:
            failures.append(f"transistors, factor {cath:g}: {error}")
            transistor[cath] = None

    # model
    model = {}
    if card:
        try:
            model = run_model(card, fit_folder)
        except (model_bench.BenchError, measure.MeasureError, OSError) as error:
            failures.append("model: " + re.sub(r"\s+", " ", str(error)))

    finished = datetime.datetime.now(datetime.timezone.utc)
    stamp = f"commit {commit}, {started:%Y-%m-%d %H:%M} UTC"
    write_csv(os.path.join(ROOT, "doc", "records", "twin.csv"), transistor, model, stamp)
    plot(os.path.join(ROOT, "doc", "records", "twin.png"), transistor, model, stamp)
    print(write([fit_command, command], result, transistor, model, card, netlists, failures,
                started, finished, commit))
    for failure in failures:
        sys.stderr.write(f"twin.py: {failure}\n")
    complete = all(transistor.get(c) for c in CATHODIC) and all(model.get(c) for c in CATHODIC)
    return 0 if complete and not failures and result.returncode == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
