#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_SPICE = STDCELL / "spice/sg13g2_stdcell.spice"

TOP = "sequencer"
PORTS = ["CLK", "PD", "BIAS_ON", "BOOST", "CLAMP", "READY"]
SUPPLIES = {"VDD": "VDDL", "VSS": "VSS"}


def yosys_script(source, json_path, stat_path):
    liberty = str(LIBERTY)
    return "; ".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {source} --top {TOP}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        "opt",
        f"abc -liberty {liberty}",
        "opt_clean",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "check -assert",
        f"tee -q -o {stat_path} stat -liberty {liberty}",
        f"write_json {json_path}",
    ])


def synthesise(source, json_path, log_path, stat_path):
    # abc writes its scratch files under TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["yosys", "-q", "-l", str(log_path), "-p", yosys_script(source, json_path, stat_path)]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"yosys failed, see {log_path}\n{result.stderr}")
    version = subprocess.run(["yosys", "-V"], capture_output=True, text=True).stdout.strip()
    return version


def kit_pin_orders(path):
    orders = {}
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            orders[current] = words[2:]
        elif line.startswith("+") and current is not None:
            orders[current].extend(line[1:].split())
        else:
            current = None
    return orders


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    names = {}
    for port, data in module["ports"].items():
        if len(data["bits"]) != 1:
            sys.exit(f"port {port} is wider than one bit")
        bit = data["bits"][0]
        if bit in names:
            sys.exit(f"ports {names[bit]} and {port.upper()} share one net")
        names[bit] = port.upper()

    for name, data in sorted(module["netnames"].items()):
        if data.get("hide_name", 0):
            continue
        for index, bit in enumerate(data["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(data["bits"]) > 1 else ""
                names[bit] = spice_name(name) + suffix
    return names


def convert(module, orders, header):
    names = net_names(module)
    missing = set(PORTS) - set(names.values())
    if missing:
        sys.exit(f"ports missing from the netlist: {sorted(missing)}")

    lines = [header, "", f".subckt {TOP} {' '.join(PORTS)} VDDL VSS"]
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"cell {cell_name} of type {kind} is not in {CELL_SPICE}")
        if cell_name.startswith("$"):
            instance = f"x{index}_{kind.removeprefix('sg13g2_')}"
        else:
            instance = "x" + spice_name(cell_name)

        pins = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                pins.append(f"unconnected_{instance}_{pin}")
                continue
            bit = bits[0]
            if not isinstance(bit, int):
                sys.exit(f"{cell_name}.{pin} is tied to constant {bit} without a tie cell")
            pins.append(names.get(bit, f"net_{bit}"))
        lines.append(f"{instance} {' '.join(pins)} {kind}")
    lines += [f".ends {TOP}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="synthesise the sequencer onto the kit cells as a SPICE netlist")
    parser.add_argument("--source", default=ROOT / "rtl/sequencer.sv", type=Path)
    parser.add_argument("--output", default=ROOT / "build/rtl/sequencer.spice", type=Path)
    arguments = parser.parse_args()

    build = arguments.output.parent
    build.mkdir(parents=True, exist_ok=True)
    json_path = build / "sequencer.json"
    version = synthesise(arguments.source, json_path, build / "sequencer_yosys.log", build / "sequencer_stat.txt")

    design = json.loads(json_path.read_text())
    module = design["modules"][TOP]
    header = f"* generated from rtl/sequencer.sv by flow/sequencer_netlist.py with {version}, do not edit"
    netlist = convert(module, kit_pin_orders(CELL_SPICE), header)
    arguments.output.write_text(netlist)

    counts = {}
    for cell in module["cells"].values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    print(f"{arguments.output}: {sum(counts.values())} cells")
    for kind, count in sorted(counts.items()):
        print(f"  {count:3d} {kind}")


if __name__ == "__main__":
    main()
