#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the supply, temperature and passive ranges."""

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# name, process, vdd, temp, res and cap, vddl, what it crosses
CROSSINGS = [
    ("ss_0c_5v5", "ss", 5.5, 0, "high", 1.98, "slow and cold at high supply"),
    ("ff_70c_4v5", "ff", 4.5, 70, "low", 1.62, "fast and hot at low supply"),
    ("ss_0c_4v5_lowrc", "ss", 4.5, 0, "low", 1.62, "slow transistors, low R and C"),
    ("ff_70c_5v5_highrc", "ff", 5.5, 70, "high", 1.98, "fast transistors, high R and C"),
]

# the block each bench stands for
BENCHES = [
    ("startup", "level shifter and bias start-up"),
    ("sleep", "every block asleep, 70 C"),
    ("buf_stb", "reference buffer loop"),
    ("amp_stb", "amplifier loop, drivers off"),
    ("loop_stb", "amplifier and driver loop"),
    ("window", "amplifier and class-B window"),
    ("leak", "zero-residue current"),
    ("wake", "release timer and wake-up"),
    ("track", "the track's integrator, hold and output"),
]

ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")


def configuration(folder):
    lines = ['include = "signoff/padbalancer.toml"', 'name = "crossings"', ""]
    for name, process, vdd, temp, rc, vddl, _ in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{rc}"', f'cap = "{rc}"',
                  f"params = {{vddl = {vddl}}}", ""]
    path = os.path.join(folder, "crossings.toml")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def run_corner(config, folder, corner):
    out = os.path.relpath(os.path.join(folder, corner), ROOT)
    command = ["signoff", "sim", config, *[bench for bench, _ in BENCHES], "--corner", corner,
               "--samples", "0", "-j", "1", "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, f"{corner}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    rows = []
    source = None
    for line in result.stdout.splitlines():
        match = ROW.match(line)
        if match:
            rows.append(match.groups())
        elif line.startswith("Not a sign-off."):
            source = line
        elif line.startswith("row "):
            raise RuntimeError(f"{corner}: unparsed line: {line}")
    if not rows or source is None:
        raise RuntimeError(f"{corner}: signoff sim printed no rows (exit {result.returncode}); "
                           f"see {folder}/{corner}.log")
    return corner, " ".join(command), rows, source


def sources(line):
    """Which blocks ran from their layout and which from their schematic, from signoff's summary.

    The summary names the schematic blocks and may end a long list with "and N more", so the
    names it gives must be blocks of the configuration and their count must match the blocks
    that have no layout there.
    """
    with open(os.path.join(ROOT, "signoff", "padbalancer.toml"), "rb") as handle:
        config = tomllib.load(handle)
    cells = config["library"]["cells"]
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    listed = line.replace("Not a sign-off. Schematic of ", "").split(";")[0].strip()
    more = re.search(r"\s+and (\d+) more$", listed)
    extra = int(more.group(1)) if more else 0
    if more:
        listed = listed[:more.start()]
    named = [name.strip() for name in listed.split(",")]
    unknown = [name for name in named if name not in cells]
    if unknown:
        raise RuntimeError(f"unknown blocks in signoff's summary: {unknown}")
    schematic = [name for name in cells if name not in drawn]
    if len(named) + extra != len(schematic):
        raise RuntimeError(f"signoff's summary counts {len(named) + extra} schematic blocks, "
                           f"the configuration {len(schematic)}")
    text = f"Schematic of {', '.join(schematic)}"
    if drawn:
        text = f"Extracted layout of {', '.join(drawn)}; " + text[0].lower() + text[1:]
    return text + "."


def report(results, path):
    today = datetime.date.today().isoformat()
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench was run once at the four crossings of the supply, temperature",
        "and passive ranges below, outside CI, by ``make crossings`` on " + today + ". Every row",
        "of the specification that the bench feeds is listed with its figure and limit, misses",
        "included. The rows are those of the sign-off configuration, judged as at its corners.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - VDD",
        "     - Temp.",
        "     - R and C",
        "     - VDDL",
        "     - What it crosses",
    ]
    for name, process, vdd, temp, rc, vddl, about in CROSSINGS:
        lines += [f"   * - {name}", f"     - {process}", f"     - {vdd} V", f"     - {temp} C",
                  f"     - {rc}", f"     - {vddl} V", f"     - {about}"]
    lines += ["", "The benches stand for these blocks:", ""]
    lines += [f"- ``{bench}``: {about}" for bench, about in BENCHES]
    for corner, command, rows, source in results:
        lines += ["", corner, "-" * len(corner), "", f"Command: ``{command}``", "",
                  sources(source), "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Verdict",
                  "     - Figure and limit"]
        for name, verdict, rest in rows:
            lines += [f"   * - {name}", f"     - {verdict.split(' on the ')[0]}",
                      f"     - {rest}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--report", default=os.path.join(ROOT, "doc", "crossings.rst"))
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    config = os.path.relpath(configuration(args.out), ROOT)
    corners = [crossing[0] for crossing in CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(lambda corner: run_corner(config, args.out, corner), corners))
    report(results, args.report)
    missed = [(corner, name) for corner, _, rows, _ in results for name, verdict, _ in rows
              if not verdict.startswith("met")]
    for corner, name in missed:
        print(f"crossings: {name} not met at {corner}")
    print(f"crossings: {len(missed)} rows not met; report in {os.path.relpath(args.report, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
