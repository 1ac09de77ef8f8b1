#!/usr/bin/env python3
"""Output 1 dB compression from the tone steps of the p1db bench."""

import argparse
import os
import sys

import numpy as np

from tone import WaveformError, compression_point, read_wrdata, tone_amplitude


def step_amplitudes(columns, name, frequency, step_time, steps, settle_periods=1):
    """Tone amplitude of each step, over its periods after the first settle_periods."""
    time, signal = columns["time"], columns[name]
    periods = round(step_time * frequency)
    if periods <= settle_periods:
        raise WaveformError("a step holds no period after settling")
    found = []
    for step in range(steps):
        start = step * step_time + settle_periods / frequency
        found.append(tone_amplitude(time, signal, frequency, start, (step + 1) * step_time))
    return np.array(found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "p1db.txt"))
    parser.add_argument("--frequency", type=float, default=1e9)
    parser.add_argument("--first-step", type=float, default=5e-3, help="peak EMF of the first step, volts")
    parser.add_argument("--step-db", type=float, default=1.0)
    parser.add_argument("--step-time", type=float, default=3e-9)
    parser.add_argument("--steps", type=int, default=41)
    args = parser.parse_args()
    try:
        columns = read_wrdata(args.data, ["time", "vod"])
        outputs = step_amplitudes(columns, "vod", args.frequency, args.step_time, args.steps)
        inputs = args.first_step * 10 ** (args.step_db * np.arange(args.steps) / 20)
        output = compression_point(inputs, outputs)
    except WaveformError as error:
        sys.exit(f"p1db: {error}")
    print(f"out_vppd = {2 * output:.6g}")
    print(f"small_signal_gain_db = {20 * np.log10(2 * outputs[0] / inputs[0]):.6g}")


if __name__ == "__main__":
    main()
