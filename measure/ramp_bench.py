#!/usr/bin/env python3
"""Enables, bases and npn13G2 stress while both supplies ramp with PD high, in every supply order."""

import argparse
import sys
from pathlib import Path

import numpy as np

from npn import TOP_NETS, NetlistError, from_files
from spice_run import ROOT, SimulationError, bench_lines, device_probes, preamble, run, setting
from stress import BIASED, biased_vces
from tone import WaveformError, read_wrdata

RAMP = 3e-6
# figures are taken while VDD is above this, where the level shifter's inverters can switch
VDD_JUDGED = 1.0
OVERSTRESS_V = 1.5
# (VDD start, VDDL start) in ramp times; the second supply starts as the first one is up
ORDERS = {"together": (0, 0), "vdd_first": (0, 1), "vddl_first": (1, 0)}
SETTLE = 0.2
POINTS_PER_RAMP = 250
WAVEFORMS = ["time", "vdd", "en", "en_b", "bias", "idd"]


def deck(bench, devices, bases, ramp, vdd_start, vddl_start):
    """The bench's deck with the models, cells, top, ramp and a control section that probes every device."""
    title, body = bench_lines(bench)
    stop = (max(vdd_start, vddl_start) + 1 + SETTLE) * ramp

    saves = ["v(vdd)", "v(xdut.en)", "v(xdut.en_b)", "v(xdut.bias)", "vdd#branch"]
    saves += [f"v({base})" for base in bases]
    lets = [f"let vb{index} = v({base})" for index, base in enumerate(bases)]
    vectors = [f"vb{index}" for index in range(len(bases))]
    device_saves, device_lets, device_vectors = device_probes(devices)
    saves += device_saves
    lets += device_lets
    vectors += device_vectors
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
               "save " + " ".join(dict.fromkeys(saves)),
               f"tran {ramp / POINTS_PER_RAMP:g} {stop:g} 0 {ramp / POINTS_PER_RAMP:g}",
               "let vdd = v(vdd)", "let en = v(xdut.en)", "let en_b = v(xdut.en_b)", "let bias = v(xdut.bias)",
               "let idd = -i(vdd)", *lets,
               "wrdata ramp.txt vdd en en_b bias idd " + " ".join(vectors), ".endc"]
    parameters = f".param ramp={ramp:g} vdd_start={vdd_start * ramp:g} vddl_start={vddl_start * ramp:g}"
    return preamble(title) + parameters + "\n" + "\n".join(body) + "\n" + "\n".join(control) + "\n.end\n"


def judged(columns):
    inside = columns["vdd"] > VDD_JUDGED
    if not np.any(inside):
        raise WaveformError(f"VDD never rises above {VDD_JUDGED:g} V")
    return inside


def enable(columns):
    """(volts, signal, time) of the highest EN, or of VDD less EN_B, while VDD is above VDD_JUDGED."""
    inside = judged(columns)
    time = columns["time"][inside]
    found = []
    for name, signal in (("EN", columns["en"]), ("VDD - EN_B", columns["vdd"] - columns["en_b"])):
        at = int(np.argmax(signal[inside]))
        found.append((float(signal[inside][at]), name, float(time[at])))
    return max(found)


def highest_base(columns, bases):
    """(volts, base net, time) of the highest npn13G2 base while VDD is above VDD_JUDGED."""
    if not bases:
        raise WaveformError("no npn13G2 base to judge")
    inside = judged(columns)
    time = columns["time"][inside]
    found = []
    for index, base in enumerate(bases):
        name = f"vb{index}"
        if name not in columns:
            raise WaveformError(f"no column {name}")
        at = int(np.argmax(columns[name][inside]))
        found.append((float(columns[name][inside][at]), base, float(time[at])))
    return max(found)


def overstress(columns, devices):
    """(amperes, device path, time) of the largest collector current of an npn13G2 while its VCE is above
    OVERSTRESS_V and VDD above VDD_JUDGED; (0, None, None) where no VCE passes OVERSTRESS_V."""
    if not devices:
        raise WaveformError("no npn13G2 to judge")
    inside = judged(columns)
    time = columns["time"]
    found = [(0.0, None, None)]
    for index, device in enumerate(devices):
        if f"vce{index}" not in columns or f"ic{index}" not in columns:
            raise WaveformError(f"no VCE or collector current of {device.path}")
        stressed = inside & (columns[f"vce{index}"] > OVERSTRESS_V)
        if np.any(stressed):
            current = np.abs(columns[f"ic{index}"])
            at = np.flatnonzero(stressed)[np.argmax(current[stressed])]
            found.append((float(current[at]), device.path, float(time[at])))
    return max(found, key=lambda one: one[0])


def biased_vce(columns, devices):
    """(vce, device path, time) of the highest VCE of a biased npn13G2 while VDD is above VDD_JUDGED, or
    (0, None, None) where none carries more than BIASED."""
    return max(biased_vces(columns, devices, judged(columns)), default=(0.0, None, None))


def measure(columns, devices, bases):
    return {"enable": enable(columns), "base": highest_base(columns, bases),
            "overstress": overstress(columns, devices), "biased_vce": biased_vce(columns, devices)}


def worst(orders):
    """Each figure's worst over the supply orders, as (value, order, where, time)."""
    found = {}
    for name in ("enable", "base", "overstress"):
        found[name] = max(((figures[name][0], order, *figures[name][1:]) for order, figures in orders.items()),
                          key=lambda one: one[0])
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="deck without models, cells, top, ramp timing or probes")
    parser.add_argument("--ramp", type=float, default=RAMP, help="ramp time of each supply, seconds")
    args = parser.parse_args()
    try:
        devices = from_files([setting("netlist"), ROOT / "circuits" / "algshuntvga.spice"], "algshuntvga", "xdut", TOP_NETS)
        bases = sorted({device.base for device in devices})
        folder = Path(setting("dir"))
        names = [f"vb{index}" for index in range(len(bases))]
        names += [f"{kind}{index}" for index in range(len(devices)) for kind in ("vce", "ic")]
        orders, currents = {}, {}
        for order, (vdd_start, vddl_start) in ORDERS.items():
            run(deck(args.bench, devices, bases, args.ramp, vdd_start, vddl_start), folder, f"ramp_{order}")
            (folder / "ramp.txt").replace(folder / f"ramp_{order}.txt")
            columns = read_wrdata(folder / f"ramp_{order}.txt", WAVEFORMS + names)
            orders[order] = measure(columns, devices, bases)
            inside = judged(columns)
            currents[order] = (float(columns["idd"][inside].max()), float(columns["bias"][inside].max()))
    except (NetlistError, SimulationError, WaveformError, OSError) as error:
        sys.exit(f"ramp: {error}")

    for order, figures in orders.items():
        enable_v, signal, _ = figures["enable"]
        base_v, base, _ = figures["base"]
        stress_a, device, _ = figures["overstress"]
        vce, biased, _ = figures["biased_vce"]
        peak, line = currents[order]
        conducting = (f"highest biased VCE {vce:.4g} V at {biased}" if biased
                      else f"no npn13G2 above {BIASED * 1e6:g} uA")
        print(f"* {order}: {signal} {enable_v:.4g} V, base {base} {base_v:.4g} V, base line {line:.4g} V, "
              f"{stress_a * 1e6:.4g} uA above {OVERSTRESS_V:g} V at {device}, {conducting}, "
              f"peak VDD current {peak * 1e3:.4g} mA")
    found = worst(orders)
    value, order, signal, time = found["enable"]
    print(f"* highest enable: {signal}, {order}, {time * 1e6:.4g} us")
    print(f"enable_v = {value:.6g}")
    value, order, base, time = found["base"]
    print(f"* highest base: {base}, {order}, {time * 1e6:.4g} us")
    print(f"base_max_v = {value:.6g}")
    value, order, device, time = found["overstress"]
    if device is None:
        print(f"* no npn13G2 passes {OVERSTRESS_V:g} V of VCE while VDD is above {VDD_JUDGED:g} V")
    else:
        print(f"* largest current above {OVERSTRESS_V:g} V: {device}, {order}, {time * 1e6:.4g} us")
    print(f"overstress_ua = {value * 1e6:.6g}")
    print(f"ramp_us = {args.ramp * 1e6:.6g}")
    print(f"npn_count = {len(devices)}")


if __name__ == "__main__":
    main()
