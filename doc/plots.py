#!/usr/bin/env python3
"""Datasheet plots from the waveforms of a sign-off run at typical.

Writes doc/gain.png, doc/match.png and doc/wake.png. Each plot names the run folder it
was drawn from; the figures come from the schematic.
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
from tone import read_wrdata  # noqa: E402


def load(folder, name, columns):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        sys.exit(f"plots: missing {path}")
    return read_wrdata(path, columns)


def frequency_plot(curves, column, label, title, xlim, ylim, limit, corner, source, path):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for code, data in curves.items():
        axis.semilogx(data["frequency"], data[column], label=f"code {code:02b}")
    axis.axhline(limit, color="grey", linestyle=":", linewidth=1)
    axis.axvline(3e9, color="grey", linestyle=":", linewidth=1)
    axis.set_xlim(*xlim)
    axis.set_ylim(*ylim)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(label)
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=8, loc=corner)
    axis.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, source, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/algshuntvga/spec",
                        help="the spec folder of a sign-off run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    source = f"schematic, {args.corner}, run folder {os.path.normpath(args.spec)}"

    curves = {}
    for code in range(4):
        folder = os.path.join(args.spec, "ac", f"{args.corner}_gain_code_{code}")
        curves[code] = load(folder, "ac.txt", ["frequency", "sdd21", "sdd11"])

    frequency_plot(curves, "sdd21", "|Sdd21| (dB)", "Differential gain into 100 ohm",
                   (1e7, 2e10), (-5, 25), 18, "lower left", source, os.path.join(args.out, "gain.png"))
    frequency_plot(curves, "sdd11", "|Sdd11| (dB)", "Input match, 100 ohm differential",
                   (1e8, 2e10), (-30, 0), -10, "upper left", source, os.path.join(args.out, "match.png"))

    folder = os.path.join(args.spec, "wake", f"{args.corner}_gain_code_3")
    wake = load(folder, "wake.txt", ["time", "vod", "v(pd)", "v(ready)", "idd"])
    time_ns = wake["time"] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(time_ns, wake["vod"] * 1e3, linewidth=0.5)
    top.set_ylabel("output (mV)")
    top.set_title("Wake-up with a 10 mV, 1 GHz tone, code 11", fontsize=10)
    top.grid(True, linewidth=0.3)
    bottom.plot(time_ns, wake["v(pd)"], label="PD")
    bottom.plot(time_ns, wake["v(ready)"], label="READY")
    bottom.plot(time_ns, np.asarray(wake["idd"]) * 1e3 / 25, label="IDD / 25 mA")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=8, loc="center right")
    bottom.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, source, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(args.out, "wake.png"), dpi=100)


if __name__ == "__main__":
    main()
