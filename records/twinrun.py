#!/usr/bin/env python3
"""The model's twin track over 1000 cycles of random cathodic steps, recorded in doc/records/."""

import argparse
import concurrent.futures
import datetime
import os
import re
import sys
import time

import numpy as np

from record import tree_state, write_record
from twin import extracted, fitted_card, netlist_text

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model_bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
ELECTRODES_UF = (1.1, 2.2, 4.4)
PLOTTED = ("tt", 2.2)
OUT = os.path.join("build", "records", "twinrun")
DECK = os.path.join(ROOT, "benches", "twinrun.sp")

CYCLES = 1000
STEP_CYCLES = 50
SETTLED = (30, 50)
FACTOR_LOW, FACTOR_HIGH = 0.7, 1.3
SEED = 1
FULL_SCALE_MARGIN = 0.02
SETTLED_LIMIT_MV = 20.0

FIRST_PULSE = 1e-3
PERIOD = 10e-3
CATHODIC_DELAY = 10e-6
IOC_PER_FACTOR = 110e-9
PLOT_DPI = 80
JOBS = 2


def step_factors(steps, seed=SEED):
    """The cathodic factor of each step, uniform over the range and rounded to 0.001."""
    generator = np.random.default_rng(seed)
    return np.round(generator.uniform(FACTOR_LOW, FACTOR_HIGH, steps), 3)


def factor_points(factors):
    """PWL corners that hold each factor for STEP_CYCLES pulses.

    Each change is placed in the middle of the gap before the step's first pulse, and takes
    1 us, so no cathodic phase ever sees a factor in between.
    """
    points = [(0.0, factors[0])]
    for number in range(1, len(factors)):
        at = FIRST_PULSE + number * STEP_CYCLES * PERIOD - PERIOD / 2
        points += [(at, factors[number - 1]), (at + 1e-6, factors[number])]
    return points


def factor_source(factors):
    lines = ["Vfactor factor 0 PWL("]
    lines += [f"+ {t:.9g} {value:.6g}" for t, value in factor_points(factors)]
    lines += ["+ )"]
    return "\n".join(lines)


def run_deck(corner, card, osdi, factors, cdl, cycles):
    text = model_bench.model_deck(DECK, corner, card, osdi)
    text, count = re.subn(r"^Vfactor factor 0 \{cath\}$", lambda _: factor_source(factors), text,
                          flags=re.MULTILINE)
    if count != 1:
        raise model_bench.BenchError(f"{DECK}: no single Vfactor line to replace")
    return model_bench.set_params(text, cycles=cycles, cdl=cdl)


def card_value(card, name):
    match = re.search(rf"\b{name}=(\S+)", card)
    if not match:
        raise ValueError(f"the model card has no {name}")
    return float(match.group(1))


def fit_figure(folder, name):
    """A figure the model bench printed during the fit."""
    with open(os.path.join(folder, "command.log")) as handle:
        match = re.search(rf"^{name} = (\S+)$", handle.read(), re.MULTILINE)
    if not match:
        raise ValueError(f"{folder}: the fit printed no {name}")
    return float(match.group(1))


def read_run(path, factors, cycles):
    """End-of-gap residue (mV) and IOC (nA) of every cycle, once every pulse saw its own factor."""
    rows = measure.twin_gaps(path)
    if len(rows) != cycles:
        raise measure.MeasureError(f"{path}: {len(rows)} gaps, expected {cycles}")
    table = measure.read_table(path, ["time", "v(factor)"])
    for number in range(1, cycles + 1):
        cathodic = FIRST_PULSE + (number - 1) * PERIOD + CATHODIC_DELAY + 50e-6
        seen = measure.value_at(table["time"], table["v(factor)"], cathodic)
        wanted = factors[(number - 1) // STEP_CYCLES]
        if abs(seen - wanted) > 1e-6:
            raise measure.MeasureError(f"{path}: pulse {number} saw a factor of {seen:.6g}, "
                                       f"not {wanted:.6g}")
    residues = np.array([row["residue"] for row in rows]) * 1e3
    iocs = np.array([row["ioc"] for row in rows]) * 1e9
    return residues, iocs


def summarise(residues, iocs, factors, source_na, sink_na):
    """Worst residues, the IOC used, and the steps at which the track runs out of range.

    A step is out of range when IOC comes within FULL_SCALE_MARGIN of its full scale on either
    side anywhere in the step, or when a settled residue (cycles SETTLED after the step) lies
    outside SETTLED_LIMIT_MV.
    """
    residues, iocs = np.asarray(residues, float), np.asarray(iocs, float)
    if len(residues) != len(iocs) or len(residues) != len(factors) * STEP_CYCLES:
        raise ValueError(f"{len(residues)} residues and {len(iocs)} IOC values for "
                         f"{len(factors)} steps of {STEP_CYCLES}")
    worst = int(np.argmax(np.abs(residues)))
    settled_worst = None
    out_of_range = []
    for step, factor in enumerate(factors):
        first = step * STEP_CYCLES
        block = slice(first, first + STEP_CYCLES)
        settled = np.arange(first + SETTLED[0] - 1, first + SETTLED[1])
        index = int(settled[np.argmax(np.abs(residues[settled]))])
        if settled_worst is None or abs(residues[index]) > abs(residues[settled_worst]):
            settled_worst = index
        reasons = []
        if np.max(iocs[block]) >= (1 - FULL_SCALE_MARGIN) * source_na:
            reasons.append(f"IOC {np.max(iocs[block]):.1f} nA at full scale")
        if np.min(iocs[block]) <= -(1 - FULL_SCALE_MARGIN) * sink_na:
            reasons.append(f"IOC {np.min(iocs[block]):.1f} nA at full scale")
        if abs(residues[index]) > SETTLED_LIMIT_MV:
            reasons.append(f"settled residue {residues[index]:.1f} mV")
        if reasons:
            out_of_range.append({"step": step + 1, "factor": float(factor), "reasons": reasons})
    return {
        "worst_mv": float(residues[worst]), "worst_cycle": worst + 1,
        "settled_mv": float(residues[settled_worst]), "settled_cycle": settled_worst + 1,
        "ioc_min_na": float(np.min(iocs)), "ioc_max_na": float(np.max(iocs)),
        "out_of_range": out_of_range,
    }


def balancing_ioc_na(factor):
    """The IOC at which the corrected cathodic phase equals the anodic one."""
    return (1 / factor - 1) * IOC_PER_FACTOR * 1e9


def electrode_run(corner, fit, factors, cdl_uf, cycles):
    card, fit_folder, _ = fit
    lines = model_bench.corner_lines(os.path.join(fit_folder, "header.spice"))
    osdi = os.path.join(fit_folder, "padbalancer.osdi")
    folder = os.path.join(ROOT, OUT, corner, f"cdl_{cdl_uf:g}u")
    began = time.monotonic()
    model_bench.finish(model_bench.start(folder, "twinrun", run_deck(lines, card, osdi, factors,
                                                                      cdl_uf * 1e-6, cycles)))
    residues, iocs = read_run(os.path.join(folder, "twinrun.dat"), factors, cycles)
    summary = summarise(residues, iocs, factors, card_value(card, "ioc_src") * 1e9,
                        card_value(card, "ioc_snk") * 1e9)
    summary.update(residues=residues, iocs=iocs, seconds=time.monotonic() - began)
    return summary


def plot(path, run, factors, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.arange(1, len(run["residues"]) + 1)
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True,
                                gridspec_kw={"height_ratios": (3, 3, 2)})
    axes[0].plot(cycles, run["residues"], lw=0.8)
    axes[0].set_ylabel("residue at gap end (mV)")
    axes[1].plot(cycles, run["iocs"], lw=0.8, color="tab:green")
    axes[1].set_ylabel("IOC at gap end (nA)")
    axes[2].step(cycles, np.repeat(factors, STEP_CYCLES)[:len(cycles)], where="mid",
                 color="tab:red", lw=0.8)
    axes[2].set_ylabel("cathodic factor")
    axes[2].set_xlabel("cycle")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"make twinrun: the model's twin track at {PLOTTED[0]} on {PLOTTED[1]:g} uF\n"
                    f"{stamp}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Description": f"make twinrun, {stamp}"})
    plt.close(figure)


def steps_text(out_of_range):
    if not out_of_range:
        return "none"
    return "; ".join(f"{item['step']} ({item['factor']:.3f}: {', '.join(item['reasons'])})"
                     for item in out_of_range)


def write(results, cards, failures, factors, cycles, command, started, finished, commit):
    title = f"Twin track over {cycles:,} cycles of random steps"
    lines = [
        title,
        "=" * len(title),
        "",
        f"Written by ``records/twinrun.py`` (``make twinrun``, run as ``{command}``), started",
        f"{started:%Y-%m-%d %H:%M} UTC on commit {commit} and finished {finished:%H:%M} UTC.",
        "",
        "At each corner the behavioural model is first fitted by the sign-off's ``model`` bench",
        "in twin-track mode (``signoff sim signoff/padbalancer.toml model --corner CORNER --at",
        "cath=1.2``), which fits the IPCC and the track from the transistors. The fitted model",
        f"then runs {cycles:,} cycles of ``benches/twinrun.sp`` from the integrator's reset and",
        "zero residue, on electrodes of 1.1, 2.2 and 4.4 uF, each behind 2 kOhm. Timing and",
        "stimulator are those of the twin bench, with the anodic phase at 0.8 mA and the",
        "cathodic phase scaled by a factor and by 1 + IOC/110 nA. Every",
        f"{STEP_CYCLES} cycles the factor steps to a new value drawn uniformly from",
        f"{FACTOR_LOW} to {FACTOR_HIGH} with seed {SEED}. The sequence is the same at every "
        "corner and electrode,",
        "and each change falls in the middle of a gap.",
        "",
    ]
    netlists = {corner: netlist_text(extracted(cards[corner][1])) for corner in cards}
    if len(set(netlists.values())) == 1:
        lines += [f"Every fit simulated the macro with {next(iter(netlists.values()))}.", ""]
    else:
        lines += [f"The fit at {corner} simulated the macro with {text}." for corner, text
                  in netlists.items()] + [""]
    lines += [
        "Residue and IOC are read 1 us before EN falls, at the end of every gap. The settled",
        f"residue is the worst over cycles {SETTLED[0]} to {SETTLED[1]} after each step, and the "
        "start from",
        "reset counts as the first step. A step is out of range when IOC comes within",
        f"{FULL_SCALE_MARGIN * 100:.0f} % of the model's fitted full scale (``ioc_src`` or "
        "``ioc_snk`` in its card)",
        "at any cycle of the step, or when its settled residue lies outside",
        f"+-{SETTLED_LIMIT_MV:.0f} mV. The fitted full scale is the limit that the model's "
        "output clip",
        "approaches, set so that the model reproduces the transistors' full-scale bench with",
        "V_int and VP preset 2 V from VREF. That bench read the currents in the column beside it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - electrode (uF)",
        "     - worst residue (mV, at cycle)",
        "     - worst settled residue (mV, at cycle)",
        "     - IOC used (nA)",
        "     - fitted full scale (nA)",
        "     - full-scale bench (nA)",
        "     - steps out of range",
    ]
    for corner in CORNERS:
        for cdl in ELECTRODES_UF:
            run = results.get((corner, cdl))
            if run is None:
                continue
            card = cards[corner][0]
            lines += [
                f"   * - {corner}", f"     - {cdl:g}",
                f"     - {run['worst_mv']:.2f} ({run['worst_cycle']})",
                f"     - {run['settled_mv']:.2f} ({run['settled_cycle']})",
                f"     - {run['ioc_min_na']:.1f} to {run['ioc_max_na']:.1f}",
                f"     - +{card_value(card, 'ioc_src') * 1e9:.1f}, "
                f"-{card_value(card, 'ioc_snk') * 1e9:.1f}",
                f"     - +{cards[corner][2][0]:.1f}, -{cards[corner][2][1]:.1f}",
                f"     - {steps_text(run['out_of_range'])}",
            ]
    lines += [""]

    if PLOTTED in results:
        lines += [
            ".. figure:: twinrun.png",
            "   :alt: end-of-gap residue, IOC and the cathodic factor per cycle",
            "",
            f"   End-of-gap residue, IOC and the cathodic factor per cycle at {PLOTTED[0]} on "
            f"{PLOTTED[1]:g} uF, from this run.",
            "",
        ]

    lines += [
        "The factor of each step, and the IOC that balances it (110 nA times 1/factor - 1):",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - step",
        "     - cycles",
        "     - factor",
        "     - balancing IOC (nA)",
    ]
    for step, factor in enumerate(factors, start=1):
        first = (step - 1) * STEP_CYCLES + 1
        lines += [f"   * - {step}", f"     - {first} to {first + STEP_CYCLES - 1}",
                  f"     - {factor:.3f}", f"     - {balancing_ioc_na(factor):.1f}"]
    lines += [""]

    if cards:
        lines += ["The fitted cards:", "", "::", ""]
        lines += [f"   {corner}: {cards[corner][0]}" for corner in CORNERS if corner in cards]
        lines += [""]
    if failures:
        lines += ["Runs that failed:", ""]
        lines += [f"* {name}: {error}" for name, error in failures.items()]
        lines += [""]
    else:
        lines += [f"Every one of the {len(results)} runs completed.", ""]
    return write_record("twinrun", lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args()
    if args.cycles <= 0 or args.cycles % STEP_CYCLES:
        sys.stderr.write(f"twinrun.py: the cycles must be whole steps of {STEP_CYCLES}\n")
        return 2
    command = f"python3 records/twinrun.py --cycles {args.cycles}"
    started = datetime.datetime.now(datetime.timezone.utc)
    commit = tree_state()
    factors = step_factors(args.cycles // STEP_CYCLES)
    cards, results, failures = {}, {}, {}

    # fits, one at a time: each runs six transistor benches at once
    for corner in CORNERS:
        try:
            card, folder = fitted_card(corner, os.path.join(OUT, f"fit_{corner}"))
            bench = (fit_figure(folder, "ioc_fs_src_na"), fit_figure(folder, "ioc_fs_snk_na"))
            cards[corner] = (card, folder, bench)
        except (RuntimeError, ValueError, OSError) as error:
            failures[f"{corner} fit"] = re.sub(r"\s+", " ", str(error))

    # model runs
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        jobs = {pool.submit(electrode_run, corner, cards[corner], factors, cdl, args.cycles):
                (corner, cdl) for corner in CORNERS if corner in cards for cdl in ELECTRODES_UF}
        for job in concurrent.futures.as_completed(jobs):
            corner, cdl = jobs[job]
            try:
                results[(corner, cdl)] = job.result()
            except (model_bench.BenchError, measure.MeasureError, ValueError, OSError) as error:
                failures[f"{corner}, {cdl:g} uF"] = re.sub(r"\s+", " ", str(error))

    finished = datetime.datetime.now(datetime.timezone.utc)
    stamp = f"commit {commit}, {started:%Y-%m-%d %H:%M} UTC"
    if PLOTTED in results:
        plot(os.path.join(ROOT, "doc", "records", "twinrun.png"), results[PLOTTED], factors, stamp)
    print(write(results, cards, failures, factors, args.cycles, command, started, finished,
                commit))
    for name, error in failures.items():
        sys.stderr.write(f"twinrun.py: {name}: {error}\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
