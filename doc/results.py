#!/usr/bin/env python3
"""Writes doc/results.md, the per-corner table of a sign-off run, and the generated tables of
doc/datasheet.md and README.md, from the run's values.csv and the figures its benches printed.

For a row taken at several codes or samples, each corner shows its worst value. A generated
table sits between a line <!-- results.py: NAME --> and the next <!-- end -->.
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from collections import defaultdict

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", re.M)
MARKER = re.compile(r"^<!-- results\.py: (\w+) -->\n.*?^<!-- end -->\n", re.M | re.S)

# electrical characteristics: row, quantity, condition
RAMPS = "3 µs ramps, PD high, VDD above 1 V, every order"
CHARACTERISTICS = [
    ("gain_max", "Gain \\|Sdd21\\|", "code 11, lowest from 100 MHz to 3 GHz"),
    ("bandwidth", "−3 dB bandwidth", "code 11"),
    ("s11", "S11", "every code, highest from 100 MHz to 3 GHz"),
    ("gain_step", "Gain step error", "between adjacent codes, at 1 GHz"),
    ("gain_step_wide", "Gain step error", "between adjacent codes, 100 MHz to 3 GHz"),
    ("noise_figure", "Noise figure", "code 11, 1 GHz, 100 Ω source at 290 K"),
    ("gamma_match_corners", "\\|Γopt − S11*\\|", "code 11, 1 GHz"),
    ("p1db", "Output 1 dB compression", "code 11, 1 GHz"),
    ("stability", "Lowest μ", "codes 00 and 11, 10 MHz to 50 GHz"),
    ("feedback_margin", "Input-stage loop, smallest \\|1 + T\\|", "code 11"),
    ("active_power", "Active power", "code 11"),
    ("pd_current", "Power-down current", "VDD + VDDL + IREF, 100 C, CLK running"),
    ("pd_base", "Highest base voltage in power-down", "1 µA forced into every base"),
    ("wake_up", "Wake-up, PD falling to the tone within 1 dB", "code 11, 1 GHz tone"),
    ("wake_vdd_first", "Wake-up after VDD first", "code 11"),
    ("wake_vddl_first", "Wake-up after VDDL first", "code 11"),
    ("function", "Tone gain after READY, whole chain", "code 11, 1 GHz"),
    ("vce_max", "Highest VCE of a biased npn13G2",
     "every code, at rest, full-scale tone and overload to 10 dB past the 1 dB compression point"),
    ("wake_vce", "Highest VCE of a biased npn13G2 from the supply ramp through wake-up",
     "code 11, 10 ns supply ramps with PD high"),
    ("ramp_enable", "Highest EN, or VDD − EN_B, in a supply ramp", RAMPS),
    ("ramp_base", "Highest npn13G2 base in a supply ramp", RAMPS),
    ("ramp_overstress", "npn13G2 current above 1.5 V of VCE in a supply ramp", RAMPS),
    ("rppd_density", "Highest rppd current density", "every code"),
    ("bias_error", "Tail current against its ratio of IREF", "every code"),
    ("gain_mismatch", "Gain over 30 mismatch samples, lowest", "code 11, tt"),
    ("offset", "Output offset, sigma of 30 mismatch samples", "code 11, tt"),
    ("model_gain_code3", "Model gain", "code 11, 1 GHz tone"),
    ("model_gain", "Model against the whole chain", "code 11, 1 GHz tone"),
]

# README summary: row, quantity
SUMMARY = [
    ("gain_max", "Gain at code 11, \\|Sdd21\\| into 100 Ω"),
    ("bandwidth", "−3 dB bandwidth at code 11"),
    ("s11", "Worst S11, 100 MHz to 3 GHz, every code"),
    ("gain_step", "Gain step error at 1 GHz"),
    ("gain_step_wide", "Gain step error, 100 MHz to 3 GHz (own row)"),
    ("noise_figure", "Noise figure at 1 GHz, code 11"),
    ("gamma_match_corners", "\\|Γopt − S11*\\| at 1 GHz (stretch)"),
    ("stability", "Lowest μ, 10 MHz to 50 GHz"),
    ("feedback_margin", "Input-stage loop, smallest \\|1 + T\\| (own row)"),
    ("vce_max", "Highest VCE of a biased npn13G2"),
    ("wake_vce", "Highest VCE from the supply ramp through wake-up (worst of three)"),
    ("ramp_enable", "Highest EN, or VDD − EN_B, in a 3 µs supply ramp with PD high (own row)"),
    ("ramp_base", "Highest base in a 3 µs supply ramp with PD high (own row)"),
    ("ramp_overstress", "npn13G2 current above 1.5 V of VCE in a 3 µs supply ramp (own row)"),
    ("rppd_density", "Highest rppd current density (own row)"),
    ("bias_error", "Tail current against its ratio of IREF (own row)"),
    ("function", "Tone gain after READY, whole chain"),
    ("wake_up", "Wake-up, PD falling to tone within 1 dB"),
    ("pd_current", "Power-down current, VDD + VDDL + IREF"),
    ("pd_base", "Highest base voltage in power-down, 1 µA forced"),
    ("active_power", "Active power"),
    ("gain_mismatch", "Gain at code 11 over 30 mismatch samples, lowest"),
    ("offset", "Output offset, sigma of 30 samples (reported)"),
    ("p1db", "Output 1 dB compression (stretch)"),
    ("model_gain_code3", "Model gain at code 11 (own row)"),
    ("model_gain", "Model against the whole chain"),
    ("logic_bench", "Logic testbench failures"),
    ("logic_reset", "Unknown outputs after reset"),
    ("flow_violations", "Routing and DRC violations of the sequencer"),
    ("flow_setup", "Setup slack, slow and fast, 5 % derate"),
    ("flow_hold", "Hold slack, slow and fast, 5 % derate"),
]
WAKE_VCE_ROWS = ["wake_vce", "wake_vdd_first_vce", "wake_vddl_first_vce"]
UNITS = {"uA": "µA", "um2": "µm²", "mA/um": "mA/µm"}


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


def number(value, digits=3):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    places = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{places}f}".replace("-", "−")


def printed(spec_folder, bench, corner, code=None):
    """{name: value} that a bench printed in one run of the sign-off."""
    folder = os.path.join(spec_folder, bench, corner if code is None else f"{corner}_gain_code_{code}")
    found = {}
    for name in ("run.log", "command.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            with open(path, encoding="utf-8", errors="replace") as stream:
                found.update((key, float(value)) for key, value in FIGURE.findall(stream.read()))
    if not found:
        sys.exit(f"results: no printed figures in {folder}")
    return found


class Run:
    def __init__(self, values_path):
        self.limits = load("signoff/algshuntvga.limits.toml")
        self.configuration = load("signoff/algshuntvga.toml")
        self.specs = {spec["name"]: spec
                      for spec in self.limits.get("spec", []) + self.configuration.get("spec", [])}
        self.drawn = sorted(cell["name"] for cell in self.configuration.get("cell", []) if cell.get("layout"))
        self.table = defaultdict(lambda: defaultdict(list))
        self.units = {}
        self.conditions = defaultdict(set)
        self.netlists = {"simulated": set(), "drawing": set()}
        try:
            with open(values_path, newline="", encoding="utf-8") as stream:
                for record in csv.DictReader(stream):
                    corner = record["where"].split()[0]
                    if corner not in CORNERS:
                        # a row on the drawing itself, such as an area: no corner bears on it
                        corner = "drawn"
                    self.table[record["row"]][corner].append(float(record["value"]))
                    self.units[record["row"]] = record["unit"]
                    self.conditions[record["row"]].update(
                        word for word in record["where"].split() if word.startswith("temp="))
                    self.netlists["drawing" if corner == "drawn" else "simulated"].add(record["netlist"])
        except (OSError, KeyError, ValueError) as error:
            sys.exit(f"results: cannot read {values_path}: {error}")
        unknown = [name for name in self.table if name not in self.specs]
        if unknown:
            sys.exit(f"results: rows not in the configuration: {', '.join(unknown)}")

    def per_corner(self, name):
        spec = self.specs[name]
        return {corner: worst(values, spec) for corner, values in self.table[name].items() if corner in CORNERS}

    def unit(self, name):
        unit = self.units.get(name, self.specs[name].get("unit", ""))
        return UNITS.get(unit, unit)

    def source(self, name):
        bench = self.specs[name]["figure"].split(".")[0]
        if bench in ("logic",):
            return "RTL and model, Icarus"
        if bench == "reset":
            return "RTL, Icarus"
        if bench == "flow":
            return "routed sequencer, OpenROAD"
        if name == "model_gain_code3":
            return "model"
        if name == "model_gain":
            return "model against extracted"
        return "extracted" if self.drawn else "schematic"


def results_table(run, args):
    drawn = run.drawn
    lines = [
        "# Results by corner",
        "",
        f"Written by doc/results.py from the values of `{args.run}`. "
        + (f"Every simulated figure comes from the extracted layouts of {' and '.join(drawn)} (Magic, "
           "capacitance only, as each run's cells.spice holds them) with the schematics of the other "
           "blocks; values.csv marks the netlist of the simulated rows "
           f"{', '.join(sorted(run.netlists['simulated']))} and that of the rows on the drawing "
           f"{', '.join(sorted(run.netlists['drawing'])) or 'none'}. " if drawn
           else f"Every figure comes from the {', '.join(sorted(set().union(*run.netlists.values())))}. ")
        + "The model rows come from the real-number model in Icarus, built from block runs at the "
        "same corner, and the logic and flow rows from Icarus and OpenROAD, at no corner. "
        "Where a row runs at several codes or mismatch samples, a corner shows its worst value.",
        "",
        "| Row | Limit | Unit | " + " | ".join(CORNERS) + " |",
        "|---|---|---|" + "---|" * len(CORNERS),
    ]
    on_drawing = []
    for name, spec in run.specs.items():
        if name not in run.table:
            continue
        if "drawn" in run.table[name]:
            on_drawing.append(f"{name} {worst(run.table[name]['drawn'], spec):.5g} {run.units[name]}")
            continue
        values = run.per_corner(name)
        cells = [f"{values[corner]:.4g}" if corner in values else "" for corner in CORNERS]
        label = " ".join([name] + sorted(run.conditions[name]))
        lines.append(f"| {label} | {limit_text(spec)} | {run.units[name]} | " + " | ".join(cells) + " |")
    if on_drawing:
        lines += ["", "Rows on the drawn layouts, at no corner: " + ", ".join(on_drawing) + "."]
    missing = [name for name in run.specs if name not in run.table]
    lines += ["", "Rows with no figure in this run: " + ", ".join(missing) + "." if missing else ""]
    return "\n".join(lines).rstrip() + "\n"


def met(run, name, value):
    spec = run.specs[name]
    if spec.get("stretch") or ("min" not in spec and "max" not in spec):
        return True
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def characteristics(run):
    lines = ["| Quantity | Condition | Min | Typ | Max | Unit | Limit | From |",
             "|---|---|---|---|---|---|---|---|"]
    for name, quantity, condition in CHARACTERISTICS:
        values = run.per_corner(name)
        if not values:
            lines.append(f"| {quantity} | {condition} | | | | {run.unit(name)} | "
                         f"{limit_text(run.specs[name])} | not measured |")
            continue
        typical = values.get("tt")
        cells = [number(min(values.values())), number(typical) if typical is not None else "",
                 number(max(values.values()))]
        if len(values) == 1:
            (corner, value), = values.items()
            side = 1 if corner == "tt" else (0 if "min" in run.specs[name] else 2)
            cells = ["", "", ""]
            cells[side] = number(value)
            condition = condition if corner == "tt" else f"{condition}, {corner}"
        missed = [corner for corner, value in values.items() if not met(run, name, value)]
        limit = limit_text(run.specs[name]) + (" (**missed**)" if missed else "")
        lines.append(f"| {quantity} | {condition} | " + " | ".join(cells)
                     + f" | {run.unit(name)} | {limit} | {run.source(name)} |")
    return "\n".join(lines) + "\n"


def summary(run):
    lines = ["| Row | Limit | tt | Worst | At | From |", "|---|---|---|---|---|---|"]
    for name, quantity in SUMMARY:
        spec = run.specs[name]
        if name == "wake_vce":
            values = defaultdict(list)
            for row in WAKE_VCE_ROWS:
                for corner, value in run.per_corner(row).items():
                    values[corner].append(value)
            values = {corner: max(found) for corner, found in values.items()}
        else:
            values = run.per_corner(name)
        unit = run.unit(name)
        limit = f"{limit_text(spec)} {unit}".strip() if ("min" in spec or "max" in spec) else "reported"
        if not values:
            lines.append(f"| {quantity} | {limit} | | | not measured | |")
            continue
        corner = (min if "min" in spec else max)(values, key=values.get)
        missed = "" if all(met(run, name, value) for value in values.values()) else ", **missed**"
        typical = f"{number(values['tt'])} {unit}".strip() if "tt" in values else ""
        if spec["figure"].split(".")[0] in ("logic", "reset", "flow"):
            at = "no corner"
        elif len(values) == 1:
            at = f"{corner} only"
        else:
            at = corner + missed
        lines.append(f"| {quantity} | {limit} | {typical} | "
                     f"{number(values[corner])} {unit} | {at} | {run.source(name)} |".replace("  |", " |"))
    return "\n".join(lines) + "\n"


def pins(run, spec_folder):
    lines = ["| Level | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    figures = {corner: printed(spec_folder, "ac", corner, 3) for corner in CORNERS}
    supply = {corner: corner_vdd(run, corner) for corner in CORNERS}
    rows = [("Input common mode, INP and INN (V)", lambda c: figures[c]["input_cm_v"]),
            ("Output common mode, OUTP and OUTN (V)", lambda c: figures[c]["output_cm_v"]),
            ("IREF pin voltage (V)", lambda c: figures[c]["iref_pin_v"]),
            ("Headroom across the IREF source, VDD − V(IREF) (V)",
             lambda c: supply[c] - figures[c]["iref_pin_v"])]
    for label, value in rows:
        lines.append(f"| {label} | " + " | ".join(number(value(corner)) for corner in CORNERS) + " |")
    return "\n".join(lines) + "\n"


def corner_vdd(run, corner):
    for entry in run.limits.get("corner", []):
        if entry["name"] == corner:
            return float(entry["vdd"])
    sys.exit(f"results: no corner {corner} in the limits")


def noise(spec_folder):
    figures = {corner: printed(spec_folder, "noiseparam", corner) for corner in CORNERS}
    rows = [("Tmin (K)", lambda f: number(f["tmin_k"])),
            ("NFmin (dB)", lambda f: number(10 * math.log10(1 + f["tmin_k"] / 290))),
            ("NF, 100 Ω source (dB)", lambda f: number(10 * math.log10(1 + f["tmin_k"] / 290) + f["nf_excess_db"])),
            ("N = Rn·Gopt", lambda f: number(f["n"])),
            ("Rn (Ω)", lambda f: number(f["rn_ohm"])),
            ("\\|Γopt\\|", lambda f: number(f["gamma_opt_mag"])),
            ("∠Γopt (deg)", lambda f: number(f["gamma_opt_deg"])),
            ("\\|S11\\|", lambda f: number(f["s11_mag"])),
            ("∠S11 (deg)", lambda f: number(f["s11_deg"])),
            ("\\|Γopt − S11*\\|", lambda f: number(f["gamma_error"]))]
    lines = ["| Quantity | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, value in rows:
        lines.append(f"| {label} | " + " | ".join(value(figures[corner]) for corner in CORNERS) + " |")
    return "\n".join(lines) + "\n"


def steps(spec_folder):
    figures = {corner: printed(spec_folder, "steps", corner) for corner in CORNERS}
    rows = [("Step 00 to 01 at 1 GHz (dB)", "step_1_db"), ("Step 01 to 10 at 1 GHz (dB)", "step_2_db"),
            ("Step 10 to 11 at 1 GHz (dB)", "step_3_db"), ("Largest error at 1 GHz (dB)", "step_error_db"),
            ("Largest error, 100 MHz to 3 GHz (dB)", "step_error_wide_db")]
    lines = ["| Quantity | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, key in rows:
        lines.append(f"| {label} | " + " | ".join(number(figures[corner][key]) for corner in CORNERS) + " |")
    return "\n".join(lines) + "\n"


def model(spec_folder):
    figures = {corner: printed(spec_folder, "model", corner) for corner in CORNERS}
    rows = [("Whole chain on transistors, 1 GHz tone, code 11 (dB)", "chain_gain_db"),
            ("Model, same tone (dB)", "model_gain_db"),
            ("Distance between the two (dB)", "gain_error_db"),
            ("Model wake-up, PD falling to within 1 dB (ns)", "model_wake_ns")]
    rows += [(f"gain_db_{code}, low-frequency gain, code {code:02b} (dB)", f"gain_db_{code}") for code in range(4)]
    rows += [(f"zero, pole 1, pole 2, code {code:02b} (GHz)", (f"zero_ghz_{code}", f"pole1_ghz_{code}",
                                                              f"pole2_ghz_{code}")) for code in range(4)]
    rows += [("clamp_db, gain change while clamped (dB)", "clamp_db"),
             ("vsat_v, tanh level, differential peak (V)", "vsat_v"),
             ("noise_nv, input noise density, source included (nV/√Hz)", "noise_nv"),
             ("bias_tau_ns, bias time constant (ns)", "bias_tau_ns"),
             ("out_cm_v, output common mode (V)", "out_cm_v")]
    lines = ["| Quantity | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, key in rows:
        if isinstance(key, tuple):
            cells = [" / ".join(number(figures[corner][part]) for part in key) for corner in CORNERS]
        else:
            cells = [number(figures[corner][key]) for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def fill(path, tables):
    with open(path, encoding="utf-8") as stream:
        text = stream.read()
    names = set()

    def replace(match):
        name = match.group(1)
        if name not in tables:
            sys.exit(f"results: {path} asks for an unknown table {name}")
        names.add(name)
        return f"<!-- results.py: {name} -->\n{tables[name]}<!-- end -->\n"

    text = MARKER.sub(replace, text)
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/algshuntvga/spec",
                        help="the spec folder of a sign-off run")
    parser.add_argument("--out", default="doc/results.md")
    parser.add_argument("--run", default="signoff run signoff/algshuntvga.toml")
    args = parser.parse_args()

    run = Run(os.path.join(args.spec, "values.csv"))
    with open(args.out, "w", encoding="utf-8") as stream:
        stream.write(results_table(run, args))

    tables = {"characteristics": characteristics(run), "summary": summary(run),
              "pins": pins(run, args.spec), "noise": noise(args.spec), "steps": steps(args.spec),
              "model": model(args.spec)}
    used = fill("doc/datasheet.md", tables) | fill("README.md", tables)
    unused = set(tables) - used
    if unused:
        sys.exit(f"results: no place for the tables {', '.join(sorted(unused))}")


if __name__ == "__main__":
    main()
