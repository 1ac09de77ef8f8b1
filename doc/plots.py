#!/usr/bin/env python3
"""Datasheet plots from a sign-off run.

Writes doc/gain.png, doc/match.png and doc/wake.png from the typical waveforms, and
doc/smith.png from the noise parameters of every corner. Each plot names the sign-off run it
was drawn from, by command and commit, and the netlist its figures come from.
"""

import argparse
import cmath
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
from results import CORNERS, printed  # noqa: E402
from tone import envelope, read_wrdata  # noqa: E402


def load(folder, name, columns):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        sys.exit(f"plots: missing {path}")
    return read_wrdata(path, columns)


def smith_plot(spec, source, path):
    figure, axis = plt.subplots(figsize=(4.6, 4.6))
    circle = np.exp(1j * np.linspace(0, 2 * math.pi, 400))
    axis.plot(circle.real, circle.imag, color="black", linewidth=0.8)
    for resistance in (0.2, 0.5, 1, 2, 5):
        centre, radius = resistance / (1 + resistance), 1 / (1 + resistance)
        points = centre + radius * circle
        axis.plot(points.real, points.imag, color="grey", linewidth=0.3)
    for reactance in (0.2, 0.5, 1, 2, 5):
        for sign in (1, -1):
            centre, radius = 1 + 1j * sign / reactance, 1 / reactance
            points = centre + radius * circle
            points = points[np.abs(points) <= 1.0001]
            axis.plot(points.real, points.imag, color="grey", linewidth=0.3, linestyle="none", marker=".",
                      markersize=0.4)
    axis.axhline(0, color="grey", linewidth=0.3)
    for index, corner in enumerate(CORNERS):
        figures = printed(spec, "noiseparam", corner)
        optimum = cmath.rect(figures["gamma_opt_mag"], math.radians(figures["gamma_opt_deg"]))
        conjugate = cmath.rect(figures["s11_mag"], -math.radians(figures["s11_deg"]))
        colour = f"C{index}"
        axis.plot([optimum.real, conjugate.real], [optimum.imag, conjugate.imag], color=colour, linewidth=0.8)
        axis.plot(optimum.real, optimum.imag, "o", color=colour, markersize=5, label=f"{corner} Γopt")
        axis.plot(conjugate.real, conjugate.imag, "x", color=colour, markersize=6, label=f"{corner} S11*")
    axis.set_xlim(-0.2, 0.5)
    axis.set_ylim(-0.35, 0.35)
    axis.set_aspect("equal")
    axis.set_xlabel("real")
    axis.set_ylabel("imaginary")
    axis.set_title("Γopt and S11* at 1 GHz, code 11, 100 Ω", fontsize=10)
    axis.legend(fontsize=6, loc="lower left", ncol=2)
    figure.text(0.01, 0.01, source, fontsize=5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)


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
    parser.add_argument("--netlist", default="input and gain stages extracted, other blocks schematic")
    parser.add_argument("--run", required=True, help="the sign-off run, by command and commit, for the footers")
    args = parser.parse_args()
    netlist = args.netlist
    source = f"{netlist}, {args.corner}, {args.run}"

    curves = {}
    for code in range(4):
        folder = os.path.join(args.spec, "ac", f"{args.corner}_gain_code_{code}")
        curves[code] = load(folder, "ac.txt", ["frequency", "sdd21", "sdd11"])

    frequency_plot(curves, "sdd21", "|Sdd21| (dB)", "Differential gain into 100 ohm",
                   (1e7, 2e10), (-5, 25), 18, "lower left", source, os.path.join(args.out, "gain.png"))
    frequency_plot(curves, "sdd11", "|Sdd11| (dB)", "Input match, 100 ohm differential",
                   (1e8, 2e10), (-30, 0), -10, "upper left", source, os.path.join(args.out, "match.png"))

    folder = os.path.join(args.spec, "wake", f"{args.corner}_gain_code_3")
    wake = load(folder, "wake.txt", ["time", "vod", "v(pd)", "v(boost)", "v(clamp)", "v(ready)"])
    time_ns = wake["time"] * 1e9
    starts, amplitudes = envelope(wake["time"], wake["vod"], 1e9, 0.0, wake["time"][-1])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [1, 1.4]})
    top.plot(time_ns, wake["vod"] * 1e3, linewidth=0.4, color="C0")
    top.step((starts + 0.5e-9) * 1e9, amplitudes * 1e3, where="mid", color="C3", linewidth=1,
             label="envelope, per period")
    top.set_ylabel("output (mV)")
    top.set_title("Wake-up with a 10 mV, 1 GHz tone, code 11", fontsize=10)
    top.legend(fontsize=7, loc="upper left")
    top.grid(True, linewidth=0.3)
    logic = wake["v(pd)"].max()
    for offset, name in enumerate(["v(pd)", "v(boost)", "v(clamp)", "v(ready)"]):
        level = 3 - offset
        bottom.plot(time_ns, level * 1.5 + wake[name] / logic, linewidth=1)
        bottom.text(time_ns[-1] + 1, level * 1.5 + 0.3, name[2:-1].upper(), fontsize=8)
    bottom.set_yticks([])
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, axis="x", linewidth=0.3)
    figure.text(0.01, 0.01, source, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 0.95, 1))
    figure.savefig(os.path.join(args.out, "wake.png"), dpi=100)

    smith_plot(args.spec, f"{netlist}, every corner, {args.run}",
               os.path.join(args.out, "smith.png"))


if __name__ == "__main__":
    main()
