#!/usr/bin/env python3
"""Wake-up time and tone gain from the wake bench's waveforms."""

import argparse
import os
import sys

import numpy as np

from tone import WaveformError, envelope, read_wrdata, settling_time

FINAL_WINDOWS = 20
BIASED = 10e-6


def crossing(time, signal, level, rising, after=0.0):
    above = signal > level
    edges = np.nonzero((above[1:] if rising else ~above[1:]) & (~above[:-1] if rising else above[:-1]))[0]
    edges = edges[time[edges] >= after]
    if len(edges) == 0:
        raise WaveformError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")
    index = edges[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def measure(columns, frequency, source_amplitude, tolerance_db):
    time = columns["time"]
    logic = max(columns["v(pd)"].max(), columns["v(ready)"].max())
    released = crossing(time, columns["v(pd)"], logic / 2, rising=False)
    ready = crossing(time, columns["v(ready)"], logic / 2, rising=True, after=released)
    starts, amplitudes = envelope(time, columns["vod"], frequency, released, time[-1])
    if len(starts) < 2 * FINAL_WINDOWS:
        raise WaveformError("the run ends too soon after PD falls")
    final = float(np.mean(amplitudes[-FINAL_WINDOWS:]))
    settled = settling_time(starts, amplitudes, final, tolerance_db) + 1 / frequency
    if starts[-FINAL_WINDOWS] < ready:
        raise WaveformError("the final windows start before READY rises")
    awake = time >= released
    biased = []
    for name in columns:
        if name.startswith("vce_"):
            current = columns.get("ic_" + name[4:])
            if current is None:
                raise WaveformError(f"{name} has no current column ic_{name[4:]}")
            on = awake & (current > BIASED)
            if np.any(on):
                biased.append(float(columns[name][on].max()))
    return {
        "wake_ns": (settled - released) * 1e9,
        "ready_ns": (ready - released) * 1e9,
        "tone_gain_db": 20 * np.log10(2 * final / source_amplitude),
        "peak_idd_ma": float(columns["idd"][awake].max()) * 1e3,
        "vce_wake_max_v": max(biased) if biased else float("nan"),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.txt"))
    parser.add_argument("--frequency", type=float, default=1e9)
    parser.add_argument("--source-amplitude", type=float, required=True, help="peak EMF of the 100 ohm source, volts")
    parser.add_argument("--tolerance-db", type=float, default=1.0)
    args = parser.parse_args()
    try:
        columns = read_wrdata(args.data, ["time", "vod", "v(pd)", "v(ready)", "idd"])
        figures = measure(columns, args.frequency, args.source_amplitude, args.tolerance_db)
    except WaveformError as error:
        sys.exit(f"wake: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
