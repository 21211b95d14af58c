#!/usr/bin/env python3
"""Datasheet of the macro, written from the report.json, values.csv and run folders of one sign-off run."""

import argparse
import csv
import datetime
import json
import os
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model_bench  # noqa: E402
from model import fit  # noqa: E402
from results_table import limit  # noqa: E402

CONFIG = "signoff/padbalancer.toml"
CORE_CONFIG = "signoff/pb_core.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
# blocks not drawn yet, with their instance count in the macro
BLOCKS = {"pb_ls": 3, "pb_ls_static": 1, "pb_bias": 1, "pb_vref": 1, "pb_ota": 1, "pb_rel": 1,
          "pb_smp": 1, "pb_pi": 1, "pb_ioc": 1}
# layout of an undrawn block: the devices' own area times this, for spacing, wells and wiring
AREA_FACTOR = 3.0
PLOT_SIZE = (5.0, 3.0)
# from EN rising to the next pulse, 10 ms period
GAP_MS = 9.79
PLOT_DPI = 100


def load_toml(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def rows_of(path):
    config = load_toml(path)
    rows = [row for row in config.get("spec", [])]
    if "include" in config:
        rows = rows_of(config["include"]) + rows
    return rows


def read_values(folder):
    values = {}
    with open(os.path.join(folder, "spec", "values.csv")) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def typical(entries):
    nominal = [value for where, value in entries if where.split()[0] == "tt" and "sample" not in where]
    return nominal[0] if nominal else None


def source_of(row):
    if row["figure"].startswith("model."):
        return "model"
    if row.get("cell") == "pb_core" or row["figure"].startswith("core_stb."):
        return "extracted layout"
    return "extracted core, other blocks schematic"


def characteristics(rows, values, verdicts):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 22 11 11 11 18 12 15", "",
             "   * - row", "     - min", "     - typ (tt)", "     - max", "     - limit",
             "     - verdict", "     - source"]
    for row in rows:
        entries = values.get(row["name"])
        if not entries:
            lines += [f"   * - {row['name']}", "     - not measured", "     -", "     -",
                      f"     - {limit(row)}", f"     - {verdicts.get(row['name'], 'not run')}",
                      f"     - {source_of(row)}"]
            continue
        numbers = [value for _, value in entries]
        typ = typical(entries)
        samples = sum("sample" in where for where, _ in entries)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if samples:
            name += f" ({samples} samples)"
        lines += [f"   * - {name}", f"     - {min(numbers):.4g}",
                  f"     - {typ:.4g}" if typ is not None else "     -",
                  f"     - {max(numbers):.4g}", f"     - {limit(row)}",
                  f"     - {verdicts.get(row['name'], 'printed')}", f"     - {source_of(row)}"]
    return lines


def verdicts_of(report):
    verdicts = {}
    for item in report["checks"]["spec"]["items"]:
        verdicts[item["name"]] = "open" if item.get("pending") else item["status"]
    for note in report["checks"]["spec"]["notes"]:
        match = re.match(r"^stretch row (\S+), ([^:]+):", note)
        if match:
            verdicts[match.group(1)] = "met" if match.group(2).startswith("met") else "missed"
    return verdicts


# area of the blocks that are not drawn

DEVICE = re.compile(r"^X\S+\s+.*?(sky130_fd_pr__\S+)(.*)$", re.IGNORECASE)


def device_area(line):
    match = DEVICE.match(line)
    if not match:
        return 0.0
    model, rest = match.group(1).lower(), match.group(2)
    params = {k.lower(): float(v) for k, v in re.findall(r"(\w+)=([\d.eE+-]+)", rest)}
    count = params.get("m", 1.0)
    if "fet" in model:
        return count * params["w"] * params["l"] + params.get("ad", 0) + params.get("as", 0)
    if "cap_mim" in model:
        return count * params["w"] * params["l"]
    if "res_high_po" in model:
        return count * 0.35 * params["l"]
    return 0.0


def block_area(cell):
    with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
        own = sum(device_area(line) for line in handle)
    return own * AREA_FACTOR


# curves

def save(figure, name):
    path = os.path.join(ROOT, "doc", name)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)
    return name


def plot_window(folder):
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    for corner in CORNERS:
        table = measure.read_table(os.path.join(folder, "spec", "window", corner, "window.dat"),
                                   ["time", "x", "isink"])
        x, current = fit.static_sweep(table["x"], table["isink"])
        order = np.argsort(x)
        axis.semilogy(x[order] * 1e3, np.abs(current[order]) * 1e6, label=corner)
    axis.axhline(1.0, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlim(-100, 100)
    axis.set_ylim(1e-4, 2e3)
    axis.set_xlabel("V(E) - VDD/2 (mV)")
    axis.set_ylabel("|electrode current| (uA)")
    axis.legend(fontsize=8)
    return save(figure, "datasheet_window.png")


def plot_cycle(folder):
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    for start in ("0.2", "-0.2"):
        table = measure.read_table(os.path.join(folder, "spec", "gap", f"tt_vdl0_{start}", "gap.dat"),
                                   ["time", "residue"])
        axis.plot(table["time"] * 1e3, table["residue"] * 1e3, label=f"from {float(start) * 1e3:+.0f} mV")
    for level in (100, -100):
        axis.axhline(level, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("residue (mV)")
    axis.legend(fontsize=8)
    return save(figure, "datasheet_cycle.png")


def plot_wake(folder):
    table = measure.read_table(os.path.join(folder, "spec", "wake", "tt", "wake.dat"),
                               ["time", "v(en)", "pass", "vo", "imacro"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 3.6), sharex=True)
    t = table["time"] * 1e6
    top.plot(t, table["vo"], label="VO")
    top.plot(t, table["v(en)"], label="EN")
    top.plot(t, table["pass"], label="PASS", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="upper right")
    bottom.plot(t, table["imacro"] * 1e6)
    bottom.set_ylabel("I(E) (uA)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(150, 870)
    return save(figure, "datasheet_wake.png")


def plot_longrun(folder):
    residues = model_bench.read_longrun(os.path.join(folder, "spec", "model", "tt", "longrun"), 1000)
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    axis.plot(np.arange(1, len(residues) + 1), residues * 1e3, linewidth=0.8)
    for level in (100, -100):
        axis.axhline(level, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("cycle")
    axis.set_ylabel("residue at the gap's end (mV)")
    return save(figure, "datasheet_longrun.png")


# application notes, on the model fitted at tt in the same run

def model_settle(model_folder, work, name, vdl0, rs="2k", cdl="2.2u", stop="40m"):
    with open(os.path.join(model_folder, "command.log")) as handle:
        card = next(line.strip() for line in handle if line.startswith(".model pbmodel"))
    corner = model_bench.corner_lines(os.path.join(model_folder, "header.spice"))
    text = model_bench.model_deck(os.path.join(ROOT, "benches", "gap.sp"), corner, card,
                                  os.path.join(model_folder, "padbalancer.osdi"),
                                  [f".param vdl0={vdl0}"])
    text, n = re.subn(r"^Rs e el 2k$", f"Rs e el {rs}", text, flags=re.MULTILINE)
    text, m = re.subn(r"^Cdl el ret 2\.2u", f"Cdl el ret {cdl}", text, flags=re.MULTILINE)
    text, k = re.subn(r"^tran 1u 10\.01m 0 2u$", f"tran 1u {stop} 0 20u", text, flags=re.MULTILINE)
    if (n, m, k) != (1, 1, 1):
        raise RuntimeError("benches/gap.sp no longer has the electrode or run lines this expects")
    folder = os.path.join(work, name)
    model_bench.finish(model_bench.start(folder, "gap", text))
    return measure.gap(folder)["settle_ms"]


def application_runs(folder):
    model_folder = os.path.join(folder, "spec", "model", "tt")
    work = os.path.join(ROOT, "build", "datasheet")
    starts = [0.15, 0.2, 0.3, 0.5, -0.15, -0.2, -0.3, -0.5]
    by_start = [(v, model_settle(model_folder, work, f"start_{v}", v)) for v in starts]
    electrodes = [("1k", "2.2u"), ("2k", "1u"), ("2k", "2.2u"), ("2k", "4.7u"), ("5k", "2.2u"),
                  ("2k", "10u")]
    by_electrode = [(rs, cdl, model_settle(model_folder, work, f"rc_{rs}_{cdl}", 0.2, rs, cdl,
                                           stop="100m")) for rs, cdl in electrodes]
    return by_start, by_electrode


def si(text):
    scale = {"k": 1e3, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]]


def run_name(folder):
    """When the run ended, and the commit of the checkout that holds it (build/signoff/NAME)."""
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(folder, "report.json")),
                                            datetime.timezone.utc)
    checkout = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(folder))))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=checkout,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    return stamp, commit


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("signoff", nargs="?", default=os.path.join(ROOT, "build", "signoff"),
                        help="folder holding the sign-off run's padbalancer and pb_core reports")
    parser.add_argument("--commit", help="the commit the run was made on, where its checkout is gone")
    args = parser.parse_args()
    folder = os.path.join(args.signoff, "padbalancer")
    with open(os.path.join(folder, "report.json")) as handle:
        report = json.load(handle)
    with open(os.path.join(args.signoff, "pb_core", "report.json")) as handle:
        core_report = json.load(handle)
    values = read_values(folder)
    core_values = read_values(os.path.join(args.signoff, "pb_core"))
    values.update(core_values)
    verdicts = verdicts_of(report)
    verdicts.update(verdicts_of(core_report))
    rows = rows_of(CONFIG) + [dict(row, cell="pb_core") for row in rows_of(CORE_CONFIG)
                              if row["name"] not in {r["name"] for r in rows_of(CONFIG)}]
    stamp, commit = run_name(folder)
    commit = args.commit or commit

    plots = [plot_window(folder), plot_cycle(folder), plot_wake(folder), plot_longrun(folder)]
    by_start, by_electrode = application_runs(folder)

    core_area = core_report["figures"]["pb_core.area_um2"]
    estimates = {cell: count * block_area(cell) for cell, count in BLOCKS.items()}
    total = core_area + sum(estimates.values())

    text = []
    add = text.extend
    add([
        "padbalancer datasheet",
        "=====================",
        "",
        f".. This file is written by doc/datasheet.py from the sign-off run of "
        f"{stamp:%Y-%m-%d %H:%M} UTC",
        f"   on commit {commit} (padbalancer verdict {report['verdict']}, "
        f"pb_core verdict {core_report['verdict']}). Do not edit it by hand.",
        "",
        "padbalancer is an inter-pulse charge control (IPCC) macro for an implantable neural",
        "stimulator in SKY130. After every biphasic pulse it pulls the voltage left on the",
        "electrode's double layer (the residue) back inside +-100 mV, in at most "
        f"{max(v for _, v in values['settle']):.1f} ms from +-200 mV, with no reference voltage.",
        "An inverting amplifier of gain 31 senses the electrode against a mid-rail reference and",
        "drives the common gate of a complementary source-follower pair on the electrode. A",
        "follower conducts only when the residue exceeds its threshold over the gain plus one, so",
        "the drivers' own thresholds set the window's edges "
        f"(+{typical(values['window_hi']):.1f} and -{typical(values['window_lo']):.1f} mV at tt) "
        "and the current falls away as the residue shrinks. The macro sleeps while EN is low "
        f"(during the pulse) and wakes {min(v for _, v in values['wake']):.0f} to "
        f"{max(v for _, v in values['wake']):.0f} us after EN rises at the three corners, and "
        f"in at most {max(v for _, v in values['wake_mc']):.0f} us over ten mismatch samples at "
        "ss_cold.",
        "",
        "Every figure below comes from the sign-off run named above. The source column says",
        "whether it was simulated on the Verilog-A model, on the extracted layout of the core",
        "(the amplifier and the drivers) with the other blocks as schematics, or on the extracted",
        "core alone.",
        "",
        "Block diagram",
        "-------------",
        "",
        "::",
        "",
        "    VDDL --+",
        "    EN ---[pb_ls]-- EN5, EN5B --+-------------+------------------+",
        "                                |             |                  |",
        "                           [pb_bias]--IB-->[pb_vref]--VREF--+  [pb_rel] release timer",
        "                                |          divider, buffer  |     | ENG, PASS, PARK",
        "                                +--IB-----------------------+-----+",
        "                                                            |",
        "                                        [pb_core] amplifier, clamp, MN and MP --> E",
        "",
        "    OCEN, SMP, RST --[pb_ls_static, pb_ls]--> twin track: [pb_smp] window and sample switch,",
        "                     [pb_pi] integrator and held proportional term, [pb_ioc] --> IOC",
        "",
        "Pins",
        "----",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - pin",
        "     - function",
        "   * - VDD",
        "     - supply, 4.5 to 5.5 V",
        "   * - VDDL",
        "     - logic supply of the logic inputs, 1.62 to 1.98 V, asleep and the track off when missing",
        "   * - VSS",
        "     - ground",
        "   * - EN",
        "     - high (VDDL) in the gap between pulses, low during the pulse",
        "   * - E",
        "     - working electrode, 0 to VDD",
        "   * - OCEN",
        "     - twin-track mode, static; low leaves the track unpowered and IOC at zero",
        "   * - SMP",
        "     - the track's sample request, high for the first 300 us of each gap",
        "   * - RST",
        "     - while high, the track's integrator returns to zero correction",
        "   * - IOC",
        "     - correction into the stimulator's cathodic DAC bias, positive out of the pin, pin at 0.3 to 1.5 V",
        "",
        "Operating conditions",
        "--------------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - condition",
        "     - range",
        "   * - supply VDD",
        "     - 4.5 to 5.5 V (5.0 V typical)",
        "   * - VDDL",
        "     - 1.62 to 1.98 V",
        "   * - temperature",
        "     - 0 to 70 C",
        "   * - electrode",
        "     - 2 kOhm in series with 2.2 uF (4.4 ms), return at VDD/2",
        "   * - stimulus",
        "     - biphasic, 100 us a phase, 0.8 mA, 100 Hz",
        "",
        "The corners are tt (5.0 V, 27 C), ss_cold (4.5 V, 0 C, high R and C, VDDL 1.62 V) and",
        "ff_hot (5.5 V, 70 C, low R and C, VDDL 1.98 V).",
        "",
        "Electrical characteristics",
        "--------------------------",
        "",
        "Minimum and maximum are taken over the three corners, the row's mismatch samples and its",
        "swept parameters (the starting residue, for example). The typical value is the tt corner",
        "without mismatch, the first of its sweep. An open verdict is on the project's pending list",
        "with its reason.",
        "",
    ])
    add(characteristics(rows, values, verdicts))
    add(["", "The window over 300 fixed-seed mismatch samples at each corner (``make mc``) is "
         "recorded in ``doc/records/window_mc.rst``."])
    add([
        "",
        "Area",
        "----",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - block",
        "     - area (um2)",
        "     - how",
        "   * - pb_core",
        f"     - {core_area:,.0f}",
        "     - drawn, LVS area of ``build/gds/pb_core.gds``",
    ])
    for cell, area in estimates.items():
        copies = f", {BLOCKS[cell]} instances" if BLOCKS[cell] > 1 else ""
        add([f"   * - {cell}", f"     - {area:,.0f}",
             f"     - estimate: devices' area times {AREA_FACTOR:g}{copies}"])
    add(["   * - macro", f"     - {total:,.0f}", "     - sum, an estimate until every block is drawn",
         "", ".. image:: pb_core_layout.png", "   :alt: pb_core layout", ""])
    add([
        "Curves",
        "------",
        "",
        "Electrode current against the residue seen at the pin, awake, at the three corners. Each",
        "side is the ``window`` bench's triangular sweep with its two passes combined, which",
        "cancels the loop's lag behind the ramp. The dotted line is the 1 uA that defines an edge.",
        "",
        f".. image:: {plots[0]}",
        "",
        "One cycle at tt from +200 mV and from -200 mV (``gap`` bench): the pulse, then the gap.",
        "",
        f".. image:: {plots[1]}",
        "",
        "Wake-up at tt (``wake`` bench): a balanced pulse asleep, EN rises at 220 us, the clamp",
        "opens and VO settles, PASS releases the drivers, and EN falls again at 720 us. The",
        "macro's current into the electrode shows short spikes at the edges, whose charge the rows",
        "charge_on and charge_off hold.",
        "",
        f".. image:: {plots[2]}",
        "",
        "The model's 1000-cycle run at tt (``model`` bench): from +200 mV, the cathodic phase at",
        "0.88 mA and 0.72 mA in turn every 100 cycles. The 100,000-cycle runs are recorded in",
        "``doc/records/longrun.rst``.",
        "",
        f".. image:: {plots[3]}",
        "",
        "Application notes",
        "-----------------",
        "",
        "Residue and the electrode's time constant",
        "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        "Outside the window the drivers carry whatever current the electrode's series resistance",
        "lets through, so the residue decays roughly as exp(-t/(Rs Cdl)) towards the edge, and then",
        "slows down as the drivers enter weak inversion. The time to stay within 100 mV therefore",
        "grows with the starting residue and in proportion to Rs Cdl. The figures below come from",
        "the model fitted at tt in this run (source: model), with EN high from 210 us after one",
        "balanced pulse.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - starting residue (mV)",
        "     - time to stay within 100 mV (ms)",
    ])
    for start, settle in by_start:
        add([f"   * - {start * 1e3:+.0f}", f"     - {settle:.2f}"])
    add(["", ".. list-table::", "   :header-rows: 1", "", "   * - Rs", "     - Cdl",
         "     - Rs Cdl (ms)", "     - time from +200 mV to stay within 100 mV (ms)"])
    for rs, cdl, settle in by_electrode:
        add([f"   * - {rs}Ohm", f"     - {cdl}F", f"     - {si(rs) * si(cdl) * 1e3:.1f}",
             f"     - {settle:.2f}"])
    toggle = values.get("settle_en_toggle", [])
    loss = values.get("vddl_loss", [])
    settle = values.get("settle", [])
    nominal = next(settle for rs, cdl, settle in by_electrode if (rs, cdl) == ("2k", "2.2u"))
    ratio = nominal / (si("2k") * si("2.2u") * 1e3)
    largest = GAP_MS / ratio
    fitting = [f"{si(rs) * si(cdl) * 1e3:.1f}" for rs, cdl, settle in by_electrode if settle <= GAP_MS]
    add([
        "",
        f"The settling must fit the {GAP_MS} ms gap. With the specified electrode (4.4 ms) it takes "
        f"{nominal:.2f} ms from 200 mV, {ratio:.2f} times Rs Cdl, so from 200 mV an electrode up to "
        f"about {largest:.1f} ms of Rs Cdl settles within one gap (of the runs above, those of "
        f"{', '.join(fitting)} ms). With a slower electrode a residue of 200 mV is still above "
        "100 mV when the next pulse comes, and it takes more than one gap to come inside.",
        "",
        "EN toggling in the gap",
        "~~~~~~~~~~~~~~~~~~~~~",
        "",
        "When EN falls, the pass switches open, the drivers' gates are parked at the rails within a",
        "microsecond and the electrode is left alone; when EN rises again the macro goes through a",
        "full wake-up before the drivers are released. Removal simply pauses for the low time plus",
        "the wake-up. The ``en_toggle`` bench drops EN from 2.0 to 2.2 ms of the gap, from +-200 mV:",
    ])
    if toggle:
        add([f"it settles within {min(v for _, v in toggle):.2f} to {max(v for _, v in toggle):.2f} ms "
             f"over the corners (transistors), against {min(v for _, v in settle):.2f} to "
             f"{max(v for _, v in settle):.2f} ms without the toggle.", ""])
    else:
        add(["the run gave no value.", ""])
    add([
        "VDDL missing",
        "~~~~~~~~~~~~",
        "",
        "The level shifter's outputs default to sleep when VDDL is absent, so the macro parks its",
        "drivers and draws only leakage whatever EN does. The ``vddl_loss`` bench collapses VDDL and",
    ])
    if loss:
        add([f"EN while the macro is awake and reads {min(v for _, v in loss):.3g} to "
             f"{max(v for _, v in loss):.3g} nA from VDD afterwards at 70 C (transistors).", ""])
    else:
        add(["EN while the macro is awake; the run gave no value.", ""])
    with open(os.path.join(ROOT, "doc", "datasheet.rst"), "w") as handle:
        handle.write("\n".join(text) + "\n")
    print("doc/datasheet.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
