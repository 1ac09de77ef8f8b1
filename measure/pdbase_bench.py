#!/usr/bin/env python3
"""Highest npn13G2 base voltage in power-down with 1 uA forced into every base."""

import argparse
import sys
from pathlib import Path

import numpy as np

from npn import TOP_NETS, NetlistError, base_nets, read_subcircuits, transistors
from spice_run import ROOT, SimulationError, run, setting, standard_cells
from tone import WaveformError, read_wrdata

FORCED = "1u"
PHASES = {"present": (100e-9, 290e-9), "absent": (400e-9, 590e-9)}


def forced(text, nets):
    """The netlist with a current source into each base net, inside the subcircuit that holds it."""
    out, current = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
        elif words and words[0].lower() == ".ends" and current in nets:
            out += [f"iforce_{index} 0 {net} {FORCED}" for index, net in enumerate(nets[current])]
            current = None
        out.append(line)
    return "\n".join(out) + "\n"


def highest(columns, names, bases):
    """(voltage, base, phase) of the highest base over both phases."""
    worst = []
    for phase, (start, stop) in PHASES.items():
        inside = (columns["time"] >= start) & (columns["time"] <= stop)
        if not np.any(inside):
            raise WaveformError(f"the run holds no point with VDDL {phase}")
        for name, base in zip(names, bases):
            worst.append((float(columns[name][inside].max()), base, phase))
    return max(worst)


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        folder = Path(setting("dir"))
        top = (ROOT / "circuits" / "algshuntvga.spice").read_text()
        cells = Path(setting("netlist")).read_text()
        subcircuits = read_subcircuits(cells + "\n" + top)
        nets = base_nets(subcircuits)
        bases = sorted({device.base for device in transistors(subcircuits, "algshuntvga", "xdut", TOP_NETS)})
        if not bases:
            raise NetlistError("no npn13G2 base found")
        (folder / "forced.spice").write_text(forced(cells, nets) + forced(top, nets))
        names = [f"vb{index}" for index in range(len(bases))]
        deck = "\n".join([
            "ALG Shunt VGA base voltages in power-down with forced base current",
            f".include {setting('header')}",
            f".include {folder / 'forced.spice'}",
            standard_cells(),
            f".include {ROOT / 'build' / 'rtl' / 'sequencer.spice'}",
            f".include {ROOT / 'benches' / 'powerdown.inc'}",
            ".param gain_code=3",
            ".control", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(f"v({base})" for base in bases),
            "tran 50p 600n",
            *(f"let {name} = v({base})" for name, base in zip(names, bases)),
            "wrdata pdbase.txt " + " ".join(names),
            ".endc", ".end", ""])
        run(deck, folder, "pdbase")
        columns = read_wrdata(folder / "pdbase.txt", ["time", *names])
        value, base, phase = highest(columns, names, bases)
    except (NetlistError, SimulationError, WaveformError, OSError) as error:
        sys.exit(f"pdbase: {error}")
    print(f"* highest at {base} with VDDL {phase}, {len(bases)} base nets")
    print(f"vbase_max_v = {value:.6g}")


if __name__ == "__main__":
    main()
