#!/usr/bin/env python3
"""Writes doc/results.md, the per-corner table of a sign-off run, from its values.csv.

For a row taken at several codes or samples, each corner shows its worst value.
"""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def load(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def worst(values, spec):
    if "min" in spec:
        return min(values)
    return max(values)


def limit_text(spec):
    if "min" in spec:
        return f"≥ {spec['min']:g}"
    if "max" in spec:
        return f"≤ {spec['max']:g}"
    return "reported"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default="build/signoff/algshuntvga/spec/values.csv")
    parser.add_argument("--out", default="doc/results.md")
    parser.add_argument("--run", default="signoff run signoff/algshuntvga.toml")
    args = parser.parse_args()

    limits, configuration = load("signoff/algshuntvga.limits.toml"), load("signoff/algshuntvga.toml")
    specs = {spec["name"]: spec for spec in limits.get("spec", []) + configuration.get("spec", [])}
    # cells that the configuration simulates from their extracted layouts
    drawn = sorted(cell["name"] for cell in configuration.get("cell", []) if cell.get("layout"))
    table = defaultdict(lambda: defaultdict(list))
    units = {}
    conditions = defaultdict(set)
    netlists = {"simulated": set(), "drawing": set()}
    try:
        with open(args.values, newline="", encoding="utf-8") as stream:
            for record in csv.DictReader(stream):
                corner = record["where"].split()[0]
                if corner not in CORNERS:
                    # a row on the drawing itself, such as an area: no corner bears on it
                    corner = "drawn"
                table[record["row"]][corner].append(float(record["value"]))
                units[record["row"]] = record["unit"]
                conditions[record["row"]].update(word for word in record["where"].split() if word.startswith("temp="))
                netlists["drawing" if corner == "drawn" else "simulated"].add(record["netlist"])
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"results: cannot read {args.values}: {error}")
    unknown = [name for name in table if name not in specs]
    if unknown:
        sys.exit(f"results: rows not in the configuration: {', '.join(unknown)}")

    lines = [
        "# Results by corner",
        "",
        f"Written by doc/results.py from the values of `{args.run}`. "
        + (f"Every simulated figure comes from the extracted layouts of {' and '.join(drawn)} (Magic, "
           "capacitance only, as each run's cells.spice holds them) with the schematics of the other "
           "blocks; values.csv marks the netlist of the simulated rows "
           f"{', '.join(sorted(netlists['simulated']))} and that of the rows on the drawing "
           f"{', '.join(sorted(netlists['drawing'])) or 'none'}. " if drawn
           else f"Every figure comes from the {', '.join(sorted(set().union(*netlists.values())))}. ")
        + "Where a row runs at several codes or mismatch samples, a corner shows its worst value.",
        "",
        "| Row | Limit | Unit | " + " | ".join(CORNERS) + " |",
        "|---|---|---|" + "---|" * len(CORNERS),
    ]
    on_drawing = []
    for name, spec in specs.items():
        if name not in table:
            continue
        if "drawn" in table[name]:
            on_drawing.append(f"{name} {worst(table[name]['drawn'], spec):.5g} {units[name]}")
            continue
        cells = []
        for corner in CORNERS:
            values = table[name].get(corner)
            cells.append(f"{worst(values, spec):.4g}" if values else "")
        label = " ".join([name] + sorted(conditions[name]))
        lines.append(f"| {label} | {limit_text(spec)} | {units[name]} | " + " | ".join(cells) + " |")
    if on_drawing:
        lines += ["", "Rows on the drawn layouts, at no corner: " + ", ".join(on_drawing) + "."]
    missing = [name for name in specs if name not in table]
    lines += ["", "Rows with no figure in this run: " + ", ".join(missing) + "." if missing else ""]
    with open(args.out, "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines).rstrip() + "\n")


if __name__ == "__main__":
    main()
