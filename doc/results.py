#!/usr/bin/env python3
"""Writes doc/results.md, the per-corner table of a sign-off run, from its values.csv.

For a row taken at several codes or samples, each corner shows its worst value.
"""

import argparse
import csv
import os
import sys
import tomllib
from collections import defaultdict

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def rows_of(paths):
    rows = {}
    for path in paths:
        with open(path, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def drawn_cells(path):
    """Cells that the configuration simulates from their extracted layouts."""
    with open(path, "rb") as stream:
        return sorted(cell["name"] for cell in tomllib.load(stream).get("cell", []) if cell.get("layout"))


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

    specs = rows_of(["signoff/algshuntvga.limits.toml", "signoff/algshuntvga.toml"])
    drawn = drawn_cells("signoff/algshuntvga.toml")
    table = defaultdict(lambda: defaultdict(list))
    units = {}
    conditions = defaultdict(set)
    sources = set()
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
                sources.add((corner == "drawn", record["netlist"]))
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
           f"{', '.join(sorted(name for on, name in sources if not on))} and that of the rows on the drawing "
           f"{', '.join(sorted(name for on, name in sources if on)) or 'none'}. " if drawn
           else f"Every figure comes from the {', '.join(sorted(name for _, name in sources))}. ")
        + 
        "Where a row runs at several codes or mismatch samples, a corner shows its worst value.",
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
