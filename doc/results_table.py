#!/usr/bin/env python3
"""Results table for the README, from the report.json files of one sign-off run."""

import json
import re
import sys
import tomllib

CONFIGS = ["signoff/padbalancer.toml", "signoff/pb_core.toml", "signoff/pb_pi.toml"]
SCHEMATIC_NOTE = re.compile(r"^(.*): simulated from the SPICE netlist, with no layout extracted$")
STRETCH_NOTE = re.compile(r"^stretch row (\S+), ([^:]+): (.*)$")


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def rows_of(path):
    """Every [[spec]] row of a configuration and of the files it includes, by name."""
    config = load(path)
    rows = {row["name"]: row for row in config.get("spec", [])}
    if "include" in config:
        rows.update(rows_of(config["include"]))
    return rows


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}"
    if "max" in row:
        return f"at most {row['max']} {unit}"
    return f"at least {row['min']} {unit}"


def source(config, notes):
    """Which blocks the benches simulated from their layout and which from their schematic."""
    settings = load(config)
    library = settings["library"]
    drawn = [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
    if library.get("layout"):
        drawn += [name for name in library["cells"] if name not in drawn]
    schematic = []
    for note in notes:
        match = SCHEMATIC_NOTE.match(note)
        if match:
            schematic = [name.strip() for name in match.group(1).split(",")]
    if not drawn:
        return "schematic", schematic
    return "extracted " + ", ".join(drawn), schematic


def main(folder):
    lines = ["| row | limit | result over the corners | verdict | source |",
             "|---|---|---|---|---|"]
    sources = []
    for config in CONFIGS:
        name = config.split("/")[-1].removesuffix(".toml")
        with open(f"{folder}/{name}/report.json") as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
        rows = rows_of(config)
        where, schematic = source(config, spec["notes"])
        if schematic:
            sources.append(f"{name}: {where}; schematic {', '.join(schematic)}")
        entries = [(item["name"], "open (pending)" if item.get("pending") else item["status"],
                    item["text"]) for item in spec["items"]]
        for note in spec["notes"]:
            match = STRETCH_NOTE.match(note)
            if match:
                verdict = "pass" if match.group(2).startswith("met") else "miss"
                entries.append((match.group(1), f"{verdict} (stretch)", match.group(3)))
        for row_name, status, text in entries:
            row = rows.get(row_name)
            if row is None:
                continue
            kind = where
            if row["figure"].startswith("model."):
                # a row of the model against the transistors names both
                kind = f"model against {where}" if row["figure"].endswith("err_mv") else "model"
            lines.append(f"| {row_name} | {limit(row)} | {text} | {status} | {kind} |")
    print("\n".join(lines))
    for line in sources:
        print(f"\nIn {line}.")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
