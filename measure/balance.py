#!/usr/bin/env python3
"""Capacitance of each half of a drawn block's differential nets, from its extracted netlist."""

import argparse
import os
import sys

from npn import NetlistError, _lines, spice_number


def capacitances(text, cell):
    """{net: total capacitance in farads} of every capacitor inside the subcircuit cell."""
    totals, inside, seen = {}, False, False
    for line in _lines(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = seen = True
        elif first == ".ends":
            inside = False
        elif inside and first.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"capacitor without a value: {line}")
            value = spice_number(words[3])
            for net in words[1:3]:
                totals[net.lower()] = totals.get(net.lower(), 0.0) + value
    if not seen:
        raise NetlistError(f"no subcircuit {cell}")
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("pairs", nargs="+", help="POSITIVE:NEGATIVE net names")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args()
    if not arguments.netlist:
        sys.exit("no netlist: SIGNOFF_NETLIST is not set")
    try:
        totals = capacitances(open(arguments.netlist, encoding="utf-8").read(), arguments.cell)
        worst = 0.0
        for pair in arguments.pairs:
            names = pair.lower().split(":")
            if len(names) != 2:
                raise NetlistError(f"not a pair: {pair}")
            missing = [name for name in names if not totals.get(name)]
            if missing:
                # a schematic carries no wiring, so this figure exists only for the drawn block
                raise NetlistError(f"no extracted capacitance on {', '.join(missing)} of {arguments.cell}")
            positive, negative = (totals[name] for name in names)
            difference = 200 * abs(positive - negative) / (positive + negative)
            worst = max(worst, difference)
            print(f"cap_{names[0]}_ff = {positive * 1e15:.3f}")
            print(f"cap_{names[1]}_ff = {negative * 1e15:.3f}")
            print(f"cap_{names[0]}_{names[1]}_pct = {difference:.3f}")
        print(f"cap_imbalance_pct = {worst:.3f}")
    except (OSError, NetlistError) as error:
        sys.exit(f"balance: {error}")


if __name__ == "__main__":
    main()
