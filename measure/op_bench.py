#!/usr/bin/env python3
"""Device stress over tone steps: npn13G2 VCE, rppd current density, and the tail currents against IREF."""

import argparse
import os
import sys

import numpy as np

from npn import TOP_NETS, NetlistError, net_name, read_files, resistors, transistors
from p1db import step_amplitudes
from spice_run import ROOT, SimulationError, preamble, run, setting
from stress import bias_error, highest_density, highest_vce
from tone import WaveformError, compression_point, read_wrdata

FREQUENCY, FIRST_STEP, STEP_DB, STEP_TIME = 1e9, 5e-3, 1.0, 3e-9
STEP_COUNTS = (41, 51, 61)
FULL_SCALE_VPPD = 0.6
PAST_COMPRESSION_DB = 10.0

# tail nodes, as (instance below the top, node), and their share of IREF
TAILS = {
    ("xin", "tail"): 70,
    ("xgain", "e1"): 30,
    ("xgain", "e2"): 30,
    ("xout", "outp"): 60,
    ("xout", "outn"): 60,
}


class TooFewSteps(WaveformError):
    pass


def deck(devices, loads, tail_devices, gain_code, steps):
    vectors = []
    saves = ["v(outp)", "v(outn)", "viref#branch"]
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for device in devices:
        saves += [f"v({device.collector})", f"v({device.emitter})", device.current_vector]
        if device in tail_devices:
            saves.append(device.base_current_vector)
    saves += [resistor.current_vector for resistor in loads]
    lines.append("save " + " ".join(dict.fromkeys(saves)))
    lines.append(f"tran 5p {steps * STEP_TIME * 1e9:g}n 0 10p")
    lines += ["let vod = v(outp)-v(outn)", "let iref = i(viref)"]
    for index, device in enumerate(devices):
        lines.append(f"let vce{index} = v({device.collector})-v({device.emitter})")
        lines.append(f"let ic{index} = {device.current_vector}")
        vectors += [f"vce{index}", f"ic{index}"]
        if device in tail_devices:
            lines.append(f"let ib{index} = {device.base_current_vector}")
            vectors.append(f"ib{index}")
    for index, resistor in enumerate(loads):
        lines.append(f"let ir{index} = {resistor.current_vector}")
        vectors.append(f"ir{index}")
    lines.append("wrdata op.txt vod iref " + " ".join(vectors))
    lines.append(".endc")
    body = preamble("ALG Shunt VGA device stress over tone steps", ["benches/tone_steps.inc"])
    return body + f".param gain_code={gain_code}\n.param steps={steps}\n" + "\n".join(lines) + "\n.end\n"


def first_input_reaching(inputs, outputs, level):
    """Input at which the output first reaches level, interpolated between steps, or None if it never does."""
    above = np.flatnonzero(outputs >= level)
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(inputs[0])
    share = (level - outputs[index - 1]) / (outputs[index] - outputs[index - 1])
    return float(inputs[index - 1] * (inputs[index] / inputs[index - 1]) ** share)


def stress_window(columns, steps):
    """(end time, output compression in Vppd, whether full scale was reached) of the steps to judge.

    The window ends with the step that reaches 10 dB past compression or full scale, whichever is higher."""
    outputs = step_amplitudes(columns, "vod", FREQUENCY, STEP_TIME, steps)
    inputs = FIRST_STEP * 10 ** (STEP_DB * np.arange(steps) / 20)
    gain = outputs / inputs
    if np.all(gain > gain[0] * 10 ** (-1 / 20)):
        raise TooFewSteps(f"the gain never falls by 1 dB over {steps} steps")
    compressed = compression_point(inputs, outputs)
    highest = compressed / (gain[0] * 10 ** (-1 / 20)) * 10 ** (PAST_COMPRESSION_DB / 20)

    # at codes 0 and 1 the output saturates below full scale, so there the window ends
    # at 10 dB past compression alone
    full_scale = first_input_reaching(inputs, outputs, FULL_SCALE_VPPD / 2)
    if full_scale is not None:
        highest = max(highest, full_scale)
    last = int(np.searchsorted(inputs, highest))
    if last >= steps:
        raise TooFewSteps(f"the {steps} steps end before 10 dB past compression")
    return (last + 1) * STEP_TIME, 2 * compressed, full_scale is not None


def stepped_run(simulate, counts=STEP_COUNTS):
    """(columns, steps, window) of the first step count whose run reaches the end of the window."""
    for steps in counts:
        columns = simulate(steps)
        try:
            return columns, steps, stress_window(columns, steps)
        except TooFewSteps as error:
            short = error
    raise short


def tail_currents(columns, devices, tails):
    """{tail net: sum of IC + IB of the devices whose emitter is that net}, at the first point."""
    found = {}
    for net in tails:
        members = [index for index, device in enumerate(devices) if device.emitter == net]
        if not members:
            raise NetlistError(f"no npn13G2 has its emitter on {net}")
        missing = [f"ib{index}" for index in members if f"ib{index}" not in columns]
        if missing:
            raise WaveformError(f"no column {', '.join(missing)}")
        found[net] = float(sum(columns[f"ic{index}"][0] + columns[f"ib{index}"][0] for index in members))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        subcircuits = read_files([setting("netlist"), ROOT / "circuits" / "algshuntvga.spice"])
        devices = list(transistors(subcircuits, "algshuntvga", "xdut", TOP_NETS))
        loads = list(resistors(subcircuits, "algshuntvga", "xdut", TOP_NETS))
        if not devices:
            raise NetlistError("no npn13G2 under algshuntvga")
        ratios = {net_name(subcircuits, "algshuntvga", "xdut", TOP_NETS, f"xdut.{instance}", node): ratio
                  for (instance, node), ratio in TAILS.items()}
        tail_devices = [device for device in devices if device.emitter in ratios]
        folder = setting("dir")
        gain_code = int(float(setting("gain_code")))

        def simulate(steps):
            run(deck(devices, loads, tail_devices, gain_code, steps), folder, "op")
            wanted = ["time", "vod", "iref"] + [f"ir{index}" for index in range(len(loads))]
            return read_wrdata(os.path.join(folder, "op.txt"), wanted)

        columns, steps, (stop, compressed_vppd, full_scale) = stepped_run(simulate)
        within = columns["time"] <= stop * (1 + 1e-9)
        vce, vce_path, vce_time = highest_vce(columns, devices, within)
        density, density_path, density_time = highest_density(columns, loads, within)
        currents = tail_currents(columns, devices, ratios)
        error, tail, signed = bias_error(currents, ratios, float(columns["iref"][0]))
    except (NetlistError, SimulationError, WaveformError) as error:
        sys.exit(f"op: {error}")
    reached = "" if full_scale else ", output below full scale throughout"
    print(f"* {steps} steps judged to {stop * 1e9:g} ns, output compression {compressed_vppd:.3g} Vppd{reached}")
    print(f"* highest VCE at {vce_path}, {vce_time * 1e9:.3f} ns")
    print(f"vce_max_v = {vce:.6g}")
    print(f"npn_count = {len(devices)}")
    width = {one.path: one.width for one in loads}[density_path]
    print(f"* densest rppd {density_path}, w = {width * 1e6:g} um, at {density_time * 1e9:.3f} ns")
    print(f"rppd_ma_per_um = {density:.6g}")
    print(f"* worst tail {tail}, {currents[tail] * 1e3:.4g} mA against {ratios[tail]} x IREF"
          f" of {columns['iref'][0] * 1e6:.4g} uA, {signed:+.3g} %")
    print(f"bias_error_pct = {error:.6g}")


if __name__ == "__main__":
    main()
