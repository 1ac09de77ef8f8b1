#!/usr/bin/env python3
"""Highest collector-emitter voltage of any biased npn13G2, at rest, at full scale and past compression."""

import argparse
import os
import sys

import numpy as np

from npn import NetlistError, from_files
from p1db import step_amplitudes
from spice_run import ROOT, SimulationError, preamble, run, setting
from tone import WaveformError, compression_point, read_wrdata

TOP_NETS = "inp inn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0".split()
FREQUENCY, FIRST_STEP, STEP_DB, STEP_TIME, STEPS = 1e9, 5e-3, 1.0, 3e-9, 41
FULL_SCALE_VPPD = 0.6
PAST_COMPRESSION_DB = 10.0
BIASED = 10e-6


def deck(devices, gain_code):
    vectors = []
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    lines.append("save v(outp) v(outn) " + " ".join(
        f"v({device.collector}) v({device.emitter}) {device.current_vector}" for device in devices))
    lines.append(f"tran 5p {STEPS * STEP_TIME * 1e9:g}n 0 10p")
    lines.append("let vod = v(outp)-v(outn)")
    for index, device in enumerate(devices):
        lines.append(f"let vce{index} = v({device.collector})-v({device.emitter})")
        lines.append(f"let ic{index} = {device.current_vector}")
        vectors += [f"vce{index}", f"ic{index}"]
    lines.append("wrdata op.txt vod " + " ".join(vectors))
    lines.append(".endc")
    body = preamble("ALG Shunt VGA collector-emitter voltages over tone steps", ["benches/tone_steps.inc"])
    return body + f".param gain_code={gain_code}\n" + "\n".join(lines) + "\n.end\n"


def worst(columns, devices):
    """(vce, device path) over the steps up to full scale and 10 dB past compression."""
    outputs = step_amplitudes(columns, "vod", FREQUENCY, STEP_TIME, STEPS)
    inputs = FIRST_STEP * 10 ** (STEP_DB * np.arange(STEPS) / 20)
    compressed = compression_point(inputs, outputs)
    compressed_input = np.interp(compressed, outputs, inputs)
    full_scale_input = np.interp(FULL_SCALE_VPPD / 2, outputs, inputs)
    highest = max(compressed_input * 10 ** (PAST_COMPRESSION_DB / 20), full_scale_input)
    last = int(np.searchsorted(inputs, highest))
    if last >= STEPS:
        raise WaveformError("the steps end before 10 dB past compression")
    within = columns["time"] <= (last + 1) * STEP_TIME
    found = []
    for index, device in enumerate(devices):
        biased = within & (columns[f"ic{index}"] > BIASED)
        if np.any(biased):
            found.append((float(columns[f"vce{index}"][biased].max()), device.path))
    if not found:
        raise WaveformError(f"no npn13G2 carries more than {BIASED * 1e6:g} uA")
    return max(found), 2 * compressed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        devices = from_files([setting("netlist"), ROOT / "circuits" / "algshuntvga.spice"], "algshuntvga", "xdut", TOP_NETS)
        folder = setting("dir")
        run(deck(devices, int(float(setting("gain_code")))), folder, "op")
        columns = read_wrdata(os.path.join(folder, "op.txt"), ["time", "vod"])
        (vce, path), compressed_vppd = worst(columns, devices)
    except (NetlistError, SimulationError, WaveformError) as error:
        sys.exit(f"op: {error}")
    print(f"* highest at {path}, output compression {compressed_vppd:.3g} Vppd")
    print(f"vce_max_v = {vce:.6g}")
    print(f"npn_count = {len(devices)}")


if __name__ == "__main__":
    main()
