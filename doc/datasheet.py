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
# the drawn blocks' own configurations
BLOCK_CONFIGS = {"pb_core": "signoff/pb_core.toml", "pb_pi": "signoff/pb_pi.toml"}
CORNERS = ("tt", "ss_cold", "ff_hot")
# blocks not drawn yet, with their instance count in the macro
BLOCKS = {"pb_ls": 3, "pb_ls_static": 1, "pb_bias": 1, "pb_vref": 1, "pb_ota": 1, "pb_rel": 1,
          "pb_smp": 1, "pb_ioc": 1}
# the twin track's rows, by name
TRACK_ROWS = ("oc_gain", "oc_gain_typical", "oc_null", "ioc_fs", "ioc_hold", "q_smp",
              "q_smp_fall", "idd_active_twin", "idd_sleep_twin", "leak_twin", "settle_twin",
              "twin_end", "twin_ipcc_q", "twin_err", "pi_window_gain")
# the twin bench's cathodic factors, and the transistor record beside the model
FACTORS = ("1.2", "0.8")
TWIN_RECORD = os.path.join(ROOT, "doc", "records", "twin.csv")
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


def drawn_cells():
    return [cell["name"] for cell in load_toml(CONFIG).get("cell", []) if cell.get("layout")]


def source_of(row):
    macro = f"extracted {', '.join(drawn_cells())}, other blocks schematic"
    if row["figure"].startswith("model."):
        return f"model against {macro}" if row["figure"].endswith("err_mv") else "model"
    if row.get("cell"):
        return f"extracted {row['cell']} alone"
    return macro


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


# twin track

def printed(path):
    """Every "name = number" line a command printed."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def twin_fits(folder):
    """The track's fitted figures at each corner, from the model bench's run at the first factor."""
    fits = {}
    for corner in CORNERS:
        fits[corner] = printed(os.path.join(folder, "spec", "model", f"{corner}_cath_{FACTORS[0]}",
                                            "command.log"))
    return fits


def pole_radius(ki, kp):
    """Largest pole magnitude of z^2 - (2 - Ki - Kp) z + (1 - Kp)."""
    return float(max(abs(np.roots([1.0, -(2.0 - ki - kp), 1.0 - kp]))))


def read_twin_cycles(path):
    with open(path) as handle:
        records = list(csv.DictReader(handle))
    return ([float(r["residue_mv"]) for r in records], [float(r["ioc_na"]) for r in records])


def read_twin_record():
    """The transistor record of make twin at tt, by factor: residue and IOC per gap."""
    record = {}
    with open(TWIN_RECORD) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for entry in csv.DictReader(lines):
        factor = f"{float(entry['factor']):g}"
        residue, ioc = record.setdefault(factor, ([], []))
        residue.append(float(entry["residue_transistor_mv"]))
        ioc.append(float(entry["ioc_transistor_na"]))
    return record


def plot_twin(folder):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.4), sharex=True)
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for corner in CORNERS:
        for factor in FACTORS:
            residue, ioc = read_twin_cycles(os.path.join(
                folder, "spec", "model", f"{corner}_cath_{factor}", "twin_cycles.csv"))
            gaps = np.arange(1, len(residue) + 1)
            style = "-" if factor == FACTORS[0] else "--"
            label = f"{corner}, model" if factor == FACTORS[0] else None
            top.plot(gaps, residue, style, color=colours[corner], linewidth=0.9, label=label)
            bottom.plot(gaps, ioc, style, color=colours[corner], linewidth=0.9)
    for factor, (residue, ioc) in read_twin_record().items():
        gaps = np.arange(1, len(residue) + 1)
        label = "tt, transistors" if factor == f"{float(FACTORS[0]):g}" else None
        top.plot(gaps, residue, ".", color="black", markersize=2.5, label=label)
        bottom.plot(gaps, ioc, ".", color="black", markersize=2.5)
    top.set_ylim(-25, 25)
    top.set_ylabel("residue at gap end (mV)")
    top.legend(fontsize=7, loc="upper right")
    bottom.set_ylabel("IOC (nA)")
    bottom.set_xlabel("gap")
    return save(figure, "datasheet_twin.png")


def twin_section(fits, plot, rows, values, verdicts):
    lines = [
        "Twin track",
        "----------",
        "",
        "The IPCC removes each pulse's consequence, not its cause. With OCEN high the twin track",
        "samples the residue at E for the first 300 us of each gap (SMP, from the moment the",
        "drivers are released), integrates it, and returns a current IOC that the stimulator adds",
        "to its cathodic DAC's bias, so a steady imbalance between the phases is corrected until",
        "the gaps end near zero residue and the IPCC idles. A positive residue means the cathodic",
        "phase was too weak, and IOC then flows out of the pin. The stimulator in the benches",
        "scales its cathodic amplitude by 1 + IOC/110 nA.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - mode",
        "     - pins",
        "     - behaviour",
        "   * - IPCC alone",
        "     - OCEN low",
        "     - the track unpowered, IOC zero; every other row of this datasheet holds",
        "   * - twin track",
        "     - OCEN high, SMP high for the gap's first 300 us",
        "     - sample, integral and held proportional terms, IOC held through the pulse",
        "   * - reset",
        "     - RST high (OCEN high)",
        "     - the integral and proportional terms return to zero correction",
        "",
        "Per cycle k, with r the residue sampled and m the stimulator's own imbalance in volts a",
        "pulse on the double layer, the loop is",
        "",
        "::",
        "",
        "    r(k+1) = r(k) + m - Ki (r(1) + ... + r(k)) - Kp r(k)",
        "",
        "with Ki = G2 (Gm/C_int) t_s (0.8 mA 100 us / 110 nA) / Cdl and Kp = (C_int/C_p) Ki, both",
        "on 2.2 uF. The behavioural model is fitted at each corner from the transistor benches of",
        "the track's rows (``model`` bench), and gives:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - Ki",
        "     - Kp",
        "     - largest pole",
        "     - G2 (nS)",
        "     - C_int/C_p",
        "     - null (mV)",
        "     - t_s (us)",
    ]
    for corner, fitted in fits.items():
        lines += [f"   * - {corner}", f"     - {fitted['ki']:.4f}", f"     - {fitted['kp']:.3f}",
                  f"     - {pole_radius(fitted['ki'], fitted['kp']):.3f}",
                  f"     - {fitted['g2_ns']:.1f}", f"     - {fitted['cp_ratio']:.2f}",
                  f"     - {fitted['x_null_mv']:+.2f}", f"     - {fitted['sample_us']:.0f}"]
    lines += [
        "",
        "The null is the residue at which IOC does not move over a cycle of the track bench. The",
        "gain's spread over the corners is open (row oc_gain): every bias current of the track goes",
        "as 1/R, so Ki and Kp go as 1/(R^2 C).",
        "",
        "From the integrator's reset, with the cathodic phase 20 % strong (solid) and 20 % weak",
        "(dashed), on the model at the three corners, and the transistor record of ``make twin``",
        "at tt (dots, ``doc/records/twin.rst``):",
        "",
        f".. image:: {plot}",
        "",
        "The track's rows, with their source:",
        "",
    ]
    lines += characteristics([row for row in rows if row["name"] in TRACK_ROWS], values, verdicts)
    lines += [
        "",
        "A thousand cycles with the cathodic factor stepping at random between 0.7 and 1.3, on",
        "electrodes of 1.1, 2.2 and 4.4 uF, are recorded in ``doc/records/twinrun.rst``.",
        "",
    ]
    return lines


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
    values = read_values(folder)
    verdicts = verdicts_of(report)
    rows = rows_of(CONFIG)
    block_reports = {}
    for cell, config in BLOCK_CONFIGS.items():
        with open(os.path.join(args.signoff, cell, "report.json")) as handle:
            block_reports[cell] = json.load(handle)
        values.update(read_values(os.path.join(args.signoff, cell)))
        verdicts.update(verdicts_of(block_reports[cell]))
        rows += [dict(row, cell=cell) for row in rows_of(config)
                 if row["name"] not in {r["name"] for r in rows_of(CONFIG)}]
    stamp, commit = run_name(folder)
    commit = args.commit or commit

    plots = [plot_window(folder), plot_cycle(folder), plot_wake(folder), plot_longrun(folder),
             plot_twin(folder)]
    by_start, by_electrode = application_runs(folder)
    fits = twin_fits(folder)

    drawn = {cell: block_reports[cell]["figures"][f"{cell}.area_um2"] for cell in BLOCK_CONFIGS}
    estimates = {cell: count * block_area(cell) for cell, count in BLOCKS.items()}
    total = sum(drawn.values()) + sum(estimates.values())
    verdict_line = ", ".join(f"{cell} verdict {block_reports[cell]['verdict']}"
                             for cell in BLOCK_CONFIGS)

    text = []
    add = text.extend
    add([
        "padbalancer datasheet",
        "=====================",
        "",
        f".. This file is written by doc/datasheet.py from the sign-off run of "
        f"{stamp:%Y-%m-%d %H:%M} UTC",
        f"   on commit {commit} (padbalancer verdict {report['verdict']}, {verdict_line}).",
        "   Do not edit it by hand.",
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
        "whether it was simulated on the Verilog-A model, on the whole macro with the drawn blocks",
        f"extracted ({', '.join(drawn_cells())}) and the others as schematics, or on one drawn",
        "block alone.",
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
        "     - the track's sample request, high for the first 300 us of each gap, and low while EN is low",
        "   * - RST",
        "     - while high, the track's integrator returns to zero correction; high only while EN is high",
        "   * - IOC",
        "     - correction into the stimulator's cathodic DAC bias, positive out of the pin, pin at 0.3 to 1.5 V",
        "",
        "SMP and RST must be low whenever EN is low. Held high while the macro sleeps, RST makes the",
        "sleep supply current fail its limit, and SMP uses the same level shifter.",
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
    ])
    for cell, area in drawn.items():
        add([f"   * - {cell}", f"     - {area:,.0f}", f"     - drawn, LVS area of ``build/gds/{cell}.gds``"])
    for cell, area in estimates.items():
        copies = f", {BLOCKS[cell]} instances" if BLOCKS[cell] > 1 else ""
        add([f"   * - {cell}", f"     - {area:,.0f}",
             f"     - estimate: devices' area times {AREA_FACTOR:g}{copies}"])
    add(["   * - macro", f"     - {total:,.0f}", "     - sum, an estimate until every block is drawn",
         "", ".. image:: pb_core_layout.png", "   :alt: pb_core layout", "",
         ".. image:: pb_pi_layout.png", "   :alt: pb_pi layout", ""])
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
    ])
    add(twin_section(fits, plots[4], rows, values, verdicts))
    add([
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
    add([
        "Power-up",
        "~~~~~~~~",
        "",
        "The rows vdd_on and vdd_on_ff_4v5 ramp VDD from 0 in 10 us to 1 ms with EN already high.",
        "With EN high on a slower ramp the charge into the electrode grows with the ramp time and",
        "fails their 1 nC on a 10 ms ramp, so hold EN low until VDD is within its range.",
        "",
    ])
    with open(os.path.join(ROOT, "doc", "datasheet.rst"), "w") as handle:
        handle.write("\n".join(text) + "\n")
    print("doc/datasheet.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
