#!/usr/bin/env python3
"""Loop gain of the input stage's shunt feedback, broken at the pair's collectors, and its modulus margin."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from npn import DEVICE, NetlistError, read_subcircuits
from spice_run import ROOT, SimulationError, run, setting, standard_cells
from tone import WaveformError, read_wrdata

CELL = "input_stage"
START, STOP, PER_DECADE = 10e6, 50e9, 50
SIGNS = {"dm": (1, -1), "cm": (1, 1)}
BREAK_NODE = "loop_break_{}"
PROBE_VOLTAGE = "loop_voltage_{}"
PROBE_CURRENT = "loop_current_{}"


@dataclass
class Source:
    includes: list
    resistance: float
    pins: str
    modes: tuple


SOURCES = {
    "matched": Source(["benches/balun.inc"], 100.0, "inp inn", ("dm", "cm")),
    "200": Source(["benches/balun.inc"], 200.0, "inp inn", ("dm",)),
    "coupled": Source(["benches/coupled_source.inc"], 100.0, "pinp pinn", ("dm", "cm")),
}

# common mode behind the balun alone floats
CASE_NAMES = {("matched", "dm"): "dm_matched", ("200", "dm"): "dm_200", ("coupled", "dm"): "dm_coupled",
              ("matched", "cm"): "cm_floating", ("coupled", "cm"): "cm_coupled"}


@dataclass
class Side:
    collector: str
    base: str
    devices: list


# netlist with the probes

def _cards(lines):
    cards = []
    for line in lines:
        if line.lstrip().startswith("+") and cards:
            cards[-1] += " " + line.lstrip()[1:].strip()
        else:
            cards.append(line)
    return cards


def pair_sides(subcircuits, cell=CELL):
    """The two sides of the pair: npn13G2 of cell whose base is one of its first two ports (the inputs),
    grouped by collector. Tails whose base is the bias port are left out."""
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell}")
    definition = subcircuits[cell]
    sides = {}
    inputs = definition.ports[:2]
    for instance, nodes, master, _ in definition.instances:
        if master != DEVICE or len(nodes) < 3 or nodes[1] not in inputs:
            continue
        side = sides.setdefault(nodes[0], Side(nodes[0], nodes[1], []))
        if side.base != nodes[1]:
            raise NetlistError(f"{cell}: collector {nodes[0]} is driven from bases {side.base} and {nodes[1]}")
        side.devices.append(instance)
    if len(sides) != 2:
        raise NetlistError(f"{cell}: the pair has {len(sides)} collector nets, not two")
    found = [sides[name] for name in sorted(sides)]
    if found[0].base == found[1].base:
        raise NetlistError(f"{cell}: both sides of the pair share the base {found[0].base}")
    return found


def broken_netlist(text, cell=CELL):
    """(netlist, sides): the pair's collectors moved to a break node per side, each behind its probe."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:1] and line.split()[0].lower() == ".subckt" and line.split()[1:2]
              and line.split()[1].lower() == cell]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of {cell}")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].split()[:1]
            and lines[index].split()[0].lower() == ".ends"]
    if not ends:
        raise NetlistError(f"{cell} has no .ends")
    end = ends[0]

    sides = pair_sides(read_subcircuits("\n".join(lines[start:end + 1])), cell)
    body = _cards(lines[start + 1:end])
    used = {word.lower() for card in body for word in card.split()}
    for index in range(len(sides)):
        if BREAK_NODE.format(index) in used:
            raise NetlistError(f"{cell} already has a net {BREAK_NODE.format(index)}")

    moved = {device: index for index, side in enumerate(sides) for device in side.devices}
    rewritten = []
    for card in body:
        words = card.split()
        if words and words[0].lower() in moved:
            words[1] = BREAK_NODE.format(moved[words[0].lower()])
            card = " ".join(words)
        rewritten.append(card)

    # the series source sits between the collector net and the devices, so v(net) - v(device) is its value
    for index, side in enumerate(sides):
        node = BREAK_NODE.format(index)
        rewritten.append(f"vloop_{index} {side.collector} {node} dc 0 ac {{{PROBE_VOLTAGE.format(index)}}}")
        rewritten.append(f"iloop_{index} 0 {node} dc 0 ac {{{PROBE_CURRENT.format(index)}}}")
    return "\n".join(lines[:start + 1] + rewritten + lines[end:]) + "\n", sides


def probe_parameters(count=2):
    names = [template.format(index) for template in (PROBE_VOLTAGE, PROBE_CURRENT) for index in range(count)]
    return ".param " + " ".join(f"{name}=0" for name in names)


def sweep():
    return f"dec {PER_DECADE} {START:g} {STOP:g}"


def control(path, modes, prefix):
    """Control lines for a voltage and a current injection per mode; path is the instance of the broken cell."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    nodes = [f"{path}.{BREAK_NODE.format(index)}" for index in range(2)]
    branches = [f"v.{path}.vloop_{index}" for index in range(2)]
    lines.append("save " + " ".join(f"v({node})" for node in nodes) + " " + " ".join(f"i({name})" for name in branches))
    for mode in modes:
        for injection in ("voltage", "current"):
            for index, sign in enumerate(SIGNS[mode]):
                lines.append(f"alterparam {PROBE_VOLTAGE.format(index)}={sign if injection == 'voltage' else 0}")
                lines.append(f"alterparam {PROBE_CURRENT.format(index)}={sign if injection == 'current' else 0}")
            lines += ["reset", f"ac {sweep()}"]
            names = []
            for index in range(2):
                measured = f"v({nodes[index]})" if injection == "voltage" else f"i({branches[index]})"
                lines.append(f"let re{index} = real({measured})")
                lines.append(f"let im{index} = imag({measured})")
                names += [f"re{index}", f"im{index}"]
            lines.append(f"wrdata {prefix}_{mode}_{injection}.txt " + " ".join(names))
    lines.append(".endc")
    return "\n".join(lines) + "\n"


# loop gain

def read_run(path):
    columns = read_wrdata(path, ["frequency", "re0", "im0", "re1", "im1"])
    frequency = columns["frequency"]
    if abs(frequency[0] / START - 1) > 1e-6 or abs(frequency[-1] / STOP - 1) > 1e-6:
        raise WaveformError(f"{path}: the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return frequency, [columns[f"re{index}"] + 1j * columns[f"im{index}"] for index in range(2)]


def loop_gain(voltage_run, current_run, mode):
    """(frequency, T) of a mode from the two injections, each a (frequency, [side 0, side 1]) pair.

    The voltage run gives the device-side voltage per volt injected, the current run the current that enters
    the collector net per ampere injected. With both, T = -(v + i) / (1 + v + i) holds for any loading on
    either side of the break (Middlebrook's double injection, solved for the two-port at the break)."""
    frequency, voltages = voltage_run
    other, currents = current_run
    if len(frequency) != len(other) or not np.allclose(frequency, other, rtol=1e-9):
        raise WaveformError("the voltage and current injections were run on different sweeps")
    signs = SIGNS[mode]
    device_voltage = sum(sign * value for sign, value in zip(signs, voltages)) / 2
    # i(vloop) flows from the collector net into the devices
    net_current = -sum(sign * value for sign, value in zip(signs, currents)) / 2
    returned = device_voltage + net_current
    return frequency, -returned / (1 + returned)


def margin(frequency, gain):
    """(smallest |1 + T|, its frequency, largest |T|, its frequency)."""
    distance = np.abs(1 + gain)
    lowest, highest = int(np.argmin(distance)), int(np.argmax(np.abs(gain)))
    return float(distance[lowest]), float(frequency[lowest]), float(abs(gain[highest])), float(frequency[highest])


def worst(results):
    """Name of the case with the smallest margin."""
    if not results:
        raise WaveformError("no loop gain was measured")
    return min(results, key=lambda name: results[name][0])


# bench

def instance_path(top_text, cell=CELL, top="algshuntvga", instance="xdut"):
    """Path of the one instance of cell in the top subcircuit, as ngspice names it."""
    subcircuits = read_subcircuits(top_text)
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    found = [name for name, _, master, _ in subcircuits[top].instances if master == cell]
    if len(found) != 1:
        raise NetlistError(f"{top} holds {len(found)} instances of {cell}")
    return f"{instance}.{found[0]}"


def deck(source_name, netlist, path, gain_code):
    source = SOURCES[source_name]
    lines = [f"ALG Shunt VGA input-stage loop gain, {source_name} source",
             f".include {setting('header')}", f".include {netlist}", standard_cells(),
             f".include {ROOT / 'circuits' / 'algshuntvga.spice'}"]
    lines += [f".include {ROOT / include}" for include in ["benches/static.inc", *source.includes, "benches/load.inc"]]
    lines += [f".param gain_code={gain_code}", probe_parameters(),
              "vsig src 0 dc 0", f"rsource src p {source.resistance:g}",
              f"xdut {source.pins} outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga"]
    return "\n".join(lines) + "\n" + control(path, source.modes, source_name) + ".end\n"


def measure(folder, netlist, path, gain_code):
    results = {}
    for source_name, source in SOURCES.items():
        run(deck(source_name, netlist, path, gain_code), folder, f"loop_{source_name}")
        for mode in source.modes:
            voltage = read_run(folder / f"{source_name}_{mode}_voltage.txt")
            current = read_run(folder / f"{source_name}_{mode}_current.txt")
            results[CASE_NAMES[source_name, mode]] = margin(*loop_gain(voltage, current, mode))
    return results


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        folder = Path(setting("dir"))
        text, sides = broken_netlist(Path(setting("netlist")).read_text())
        netlist = folder / "loop_cells.spice"
        netlist.write_text(text)
        path = instance_path((ROOT / "circuits" / "algshuntvga.spice").read_text())
        results = measure(folder, netlist, path, int(float(setting("gain_code"))))
    except (NetlistError, SimulationError, WaveformError, OSError) as error:
        sys.exit(f"loop: {error}")

    name = worst(results)
    print(f"* broken at {', '.join(side.collector for side in sides)} of {CELL}, "
          f"{' and '.join(str(len(side.devices)) for side in sides)} devices a side")
    print(f"* worst {name}, |1+T| = {results[name][0]:.4g} at {results[name][1] / 1e9:.4g} GHz")
    for case, (lowest, at, peak, peak_at) in results.items():
        print(f"* {case}: min |1+T| at {at / 1e9:.4g} GHz, peak |T| at {peak_at / 1e9:.4g} GHz")
    print(f"modulus_margin = {results[name][0]:.6g}")
    for case, (lowest, _, peak, _) in results.items():
        print(f"margin_{case} = {lowest:.6g}")
        print(f"peak_t_{case} = {peak:.6g}")


if __name__ == "__main__":
    main()
