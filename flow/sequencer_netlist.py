#!/usr/bin/env python3
"""Convert the flow's final gate netlist of the sequencer into a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys
from pathlib import Path

from run_flow import DESIGN

ROOT = Path(__file__).resolve().parents[1]
CELL_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TOP = "sequencer"
PORTS = ["CLK", "PD", "BIAS_ON", "BOOST", "CLAMP", "READY"]
SUPPLIES = {"VDD": "VDDL", "VSS": "VSS"}
PUNCTUATION = set("(),;.")
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[(),;.]")


class NetlistError(Exception):
    pass


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found = []
    for word in text.split():
        while word:
            piece = TOKEN.match(word)
            if piece is None:
                raise NetlistError(f"cannot read {word!r}")
            found.append(piece.group())
            word = word[piece.end():]
    return found


def read_netlist(text):
    """(module, ports, instances) of a flat gate netlist as OpenROAD writes it.

    Each instance is (cell, name, {pin: net or None}).
    """
    words = tokens(text)
    position = 0

    def peek():
        if position >= len(words):
            raise NetlistError("the netlist ends early")
        return words[position]

    def take(expected=None):
        nonlocal position
        word = peek()
        if expected is not None and word != expected:
            raise NetlistError(f"{expected!r} expected, found {word!r}")
        position += 1
        return word

    def name():
        word = take()
        if word in PUNCTUATION:
            raise NetlistError(f"a name expected, found {word!r}")
        return word

    def names(stop):
        found = [name()]
        while take() == ",":
            found.append(name())
        if words[position - 1] != stop:
            raise NetlistError(f"{stop!r} expected after {found[-1]!r}")
        return found

    take("module")
    module = name()
    take("(")
    ports = names(")")
    take(";")
    directions, instances = {}, []
    while True:
        word = take()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            for port in names(";"):
                if word != "wire":
                    directions[port] = word
            continue
        if word in PUNCTUATION or word in ("assign", "module", "reg", "supply0", "supply1"):
            raise NetlistError(f"{word!r} is not expected in a flat gate netlist")
        cell, instance, connections = word, name(), {}
        take("(")
        while peek() != ")":
            take(".")
            pin = name()
            take("(")
            net = None if peek() == ")" else name()
            take(")")
            if pin in connections:
                raise NetlistError(f"{instance} connects {pin} twice")
            connections[pin] = net
            if peek() == ",":
                take()
        take(")")
        take(";")
        instances.append((cell, instance, connections))
    if position != len(words):
        raise NetlistError(f"text after endmodule: {words[position]!r}")
    undeclared = [port for port in ports if port not in directions]
    if undeclared:
        raise NetlistError(f"ports without a direction: {undeclared}")
    return module, ports, instances


def kit_pin_orders(path):
    orders, current = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            orders[current] = words[2:]
        elif line.startswith("+") and current is not None:
            orders[current].extend(line[1:].split())
        else:
            current = None
    return orders


def spice_name(name, prefix="n"):
    name = re.sub(r"\[(\d+)\]", r"_\1", name.lstrip("\\"))
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if name[:1].isalpha() else prefix + name


def convert(text, orders):
    """The lines of the SPICE subcircuit and the number of cells left out for having supply pins only."""
    module, ports, instances = read_netlist(text)
    if module != TOP:
        raise NetlistError(f"the module is {module}, not {TOP}")
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise NetlistError(f"the ports are {ports}, not {PORTS}")

    nets = {port: port.upper() for port in ports}
    owners = {name: port for port, name in nets.items()}

    def net_name(net):
        if net not in nets:
            name = spice_name(net)
            if name in owners:
                raise NetlistError(f"nets {owners[name]} and {net} are both {name} in SPICE")
            nets[net], owners[name] = name, net
        return nets[net]

    lines = [f".subckt {TOP} {' '.join(PORTS)} {' '.join(SUPPLIES.values())}"]
    instance_names, dropped = set(), 0
    for cell, name, connections in instances:
        if cell not in orders:
            raise NetlistError(f"{name} is a {cell}, which is not in {CELL_SPICE.name}")
        signals = [pin for pin in orders[cell] if pin not in SUPPLIES]
        if not signals:
            dropped += 1
            continue
        stray = set(connections) - set(signals)
        if stray:
            raise NetlistError(f"{name} ({cell}) has no pins {sorted(stray)}")
        instance = "x" + spice_name(name, prefix="")
        if instance in instance_names:
            raise NetlistError(f"two instances are {instance} in SPICE")
        instance_names.add(instance)
        pins = []
        for pin in orders[cell]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif connections.get(pin) is None:
                pins.append(f"unconnected_{instance}_{pin}")
            else:
                pins.append(net_name(connections[pin]))
        lines.append(f"{instance} {' '.join(pins)} {cell}")
    lines.append(f".ends {TOP}")
    return lines, dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = ROOT / "build" / "flow" / "results" / DESIGN / "6_final.v"
    parser.add_argument("--netlist", default=default, type=Path, help="the flow's final gate netlist")
    parser.add_argument("--output", default=ROOT / "build/rtl/sequencer.spice", type=Path)
    arguments = parser.parse_args()

    try:
        lines, dropped = convert(arguments.netlist.read_text(), kit_pin_orders(CELL_SPICE))
    except (NetlistError, OSError) as error:
        sys.exit(f"sequencer_netlist: {error}")
    header = [
        f"* generated by flow/sequencer_netlist.py from {arguments.netlist.name}, the final gate netlist of",
        "* rtl/sequencer.sv from the OpenROAD flow (flow/run_flow.py), do not edit",
        f"* cells with supply pins only (fill, tap, decap) left out: {dropped}",
    ]
    netlist = "\n".join(header + [""] + lines) + "\n"

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(netlist)
    counts = {}
    for line in lines[1:-1]:
        cell = line.split()[-1]
        counts[cell] = counts.get(cell, 0) + 1
    print(f"{arguments.output}: {sum(counts.values())} cells")
    for cell, number in sorted(counts.items()):
        print(f"  {number:3d} {cell}")


if __name__ == "__main__":
    main()
