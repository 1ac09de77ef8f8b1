#!/usr/bin/env python3
"""Wake-up time, tone gain, peak supply current and the highest npn13G2 VCE of a wake-up bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from npn import TOP_NETS, NetlistError, from_files
from spice_run import ROOT, SimulationError, bench_lines, device_probes, preamble, run, setting
from stress import highest_vce
from tone import WaveformError, envelope, read_wrdata, settling_time

FINAL_WINDOWS = 20
WAVEFORMS = ["time", "vod", "v(pd)", "v(ready)", "idd"]


def crossing(time, signal, level, rising, after=0.0):
    above = signal > level
    edges = np.nonzero((above[1:] if rising else ~above[1:]) & (~above[:-1] if rising else above[:-1]))[0]
    edges = edges[time[edges] >= after]
    if len(edges) == 0:
        raise WaveformError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")
    index = edges[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def logic_level(columns):
    return max(columns["v(pd)"].max(), columns["v(ready)"].max())


def release_time(columns):
    return crossing(columns["time"], columns["v(pd)"], logic_level(columns) / 2, rising=False)


def measure(columns, frequency, source_amplitude, tolerance_db):
    time = columns["time"]
    released = release_time(columns)
    ready = crossing(time, columns["v(ready)"], logic_level(columns) / 2, rising=True, after=released)
    starts, amplitudes = envelope(time, columns["vod"], frequency, released, time[-1])
    if len(starts) < 2 * FINAL_WINDOWS:
        raise WaveformError("the run ends too soon after PD falls")
    final = float(np.mean(amplitudes[-FINAL_WINDOWS:]))
    settled = settling_time(starts, amplitudes, final, tolerance_db) + 1 / frequency
    if starts[-FINAL_WINDOWS] < ready:
        raise WaveformError("the final windows start before READY rises")
    awake = time >= released
    return {
        "wake_ns": (settled - released) * 1e9,
        "ready_ns": (ready - released) * 1e9,
        "tone_gain_db": 20 * np.log10(2 * final / source_amplitude),
        "peak_idd_ma": float(columns["idd"][awake].max()) * 1e3,
    }


def wake_stress(columns, devices):
    """(vce, device path, time) of the highest VCE of a biased npn13G2 over the whole run, supply ramps included."""
    return highest_vce(columns, devices, np.ones_like(columns["time"], dtype=bool))


def deck(bench, devices, gain_code):
    """The bench's deck with the models, cells and top added, and a control section that probes every device."""
    title, body = bench_lines(bench)
    saves, lets, vectors = device_probes(devices)
    saves = ["v(outp)", "v(outn)", "v(pd)", "v(boost)", "v(clamp)", "v(ready)", "vdd#branch", *saves]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
               "save " + " ".join(dict.fromkeys(saves)), "run",
               "let vod = v(outp)-v(outn)", "let idd = -i(vdd)", *lets,
               "wrdata wake.txt vod v(pd) v(boost) v(clamp) v(ready) idd " + " ".join(vectors), ".endc"]
    return (preamble(title) + f".param gain_code={gain_code}\n" + "\n".join(body) + "\n"
            + "\n".join(control) + "\n.end\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="deck with its .tran card, without models, cells or top")
    parser.add_argument("--frequency", type=float, default=1e9)
    parser.add_argument("--source-amplitude", type=float, required=True, help="peak EMF of the 100 ohm source, volts")
    parser.add_argument("--tolerance-db", type=float, default=1.0)
    args = parser.parse_args()
    try:
        devices = from_files([setting("netlist"), ROOT / "circuits" / "algshuntvga.spice"], "algshuntvga", "xdut", TOP_NETS)
        folder = Path(setting("dir"))
        gain_code = int(float(setting("gain_code")))

        # the cosimulated sequencer opens ./sequencer.vvp
        link = folder / "sequencer.vvp"
        if not link.is_symlink():
            link.symlink_to(ROOT / "build" / "rtl" / "sequencer.vvp")

        run(deck(args.bench, devices, gain_code), folder, "wake")
        names = [f"{kind}{index}" for index in range(len(devices)) for kind in ("vce", "ic")]
        columns = read_wrdata(os.path.join(folder, "wake.txt"), WAVEFORMS + names)
        figures = measure(columns, args.frequency, args.source_amplitude, args.tolerance_db)
        vce, path, time = wake_stress(columns, devices)
        released = release_time(columns)
    except (NetlistError, SimulationError, WaveformError, OSError) as error:
        sys.exit(f"wake: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"* highest VCE at {path}, {time * 1e9:.3f} ns, {(time - released) * 1e9:.3f} ns from PD falling")
    print(f"vce_max_v = {vce:.6g}")
    print(f"npn_count = {len(devices)}")


if __name__ == "__main__":
    main()
