#!/usr/bin/env python3
"""Gain against frequency and compression at 1 GHz of the real-number model, every gain code."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

CODES = (0, 1, 2, 3)
FREQUENCIES = np.union1d(np.logspace(8, 10, 21), [3e9])
SMALL_AMPLITUDE = 0.01
COMPRESSION_FREQUENCY = 1e9
AMPLITUDES = 1e-3 * 10 ** (np.arange(0, 67, 3) / 20)
SEED = 1
WORKERS = 2

# the specification's rows that the sweep can show on the model
GAIN_MIN_DB, GAIN_BAND_HZ = 18.0, 3e9
STEP_DB, STEP_ERROR_DB = 6.0, 1.0
COMPRESSION_MIN_VPPD = 0.6


class SweepError(Exception):
    pass


def printed(output, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise SweepError(f"the tone run printed {len(found)} lines '{name} = X'")
    try:
        value = float(found[0])
    except ValueError:
        raise SweepError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{name} = {found[0]} is not finite")
    return value


def tone(compiled, parameters, code, amplitude, frequency):
    command = ["vvp", "-n", str(compiled), f"+params={parameters}", f"+code={code}",
               f"+amplitude={amplitude:.6g}", f"+frequency={frequency:.6g}", f"+seed={SEED}"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SweepError(f"{' '.join(command[3:])} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return printed(done.stdout, "model_gain_db")


# figures

def bandwidth(frequency, gain_db):
    """Frequency where the gain has fallen 3 dB below its value at the first frequency, or None."""
    drop = gain_db[0] - gain_db
    below = np.nonzero(drop >= 3.0)[0]
    if len(below) == 0:
        return None
    index = below[0]
    if index == 0:
        raise SweepError("the gain is 3 dB down at the first frequency")
    fraction = (3.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(10 ** (math.log10(frequency[index - 1])
                        + fraction * (math.log10(frequency[index]) - math.log10(frequency[index - 1]))))


def compression(amplitude, gain_db):
    """(input peak, gain) where the gain has fallen 1 dB below its value at the smallest amplitude, or None."""
    drop = gain_db[0] - gain_db
    below = np.nonzero(drop >= 1.0)[0]
    if len(below) == 0:
        return None
    index = below[0]
    if index == 0:
        raise SweepError("the gain is 1 dB down at the smallest amplitude")
    fraction = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    low, high = math.log10(amplitude[index - 1]), math.log10(amplitude[index])
    return float(10 ** (low + fraction * (high - low))), float(gain_db[0] - 1.0)


def output_vppd(input_peak, gain_db):
    """Differential peak-to-peak output for an EMF peak, with the gain as 20 log10(2 Vout / Vemf)."""
    return 2 * input_peak * 10 ** (gain_db / 20) / 2


def run_sweep(compiled, parameters):
    jobs = [("frequency", code, SMALL_AMPLITUDE, frequency) for code in CODES for frequency in FREQUENCIES]
    jobs += [("amplitude", code, amplitude, COMPRESSION_FREQUENCY) for code in CODES for amplitude in AMPLITUDES]
    with ThreadPoolExecutor(WORKERS) as pool:
        gains = list(pool.map(lambda job: tone(compiled, parameters, *job[1:]), jobs))
    results = {"frequency": {code: [] for code in CODES}, "amplitude": {code: [] for code in CODES}}
    for (kind, code, _, _), gain in zip(jobs, gains):
        results[kind][code].append(gain)
    return {kind: {code: np.array(values) for code, values in codes.items()} for kind, codes in results.items()}


# outputs

def verdict(met):
    return "met" if met else "**missed**"


def gain_at(results, code, frequency):
    index = int(np.argmin(np.abs(FREQUENCIES - frequency)))
    if abs(FREQUENCIES[index] / frequency - 1) > 1e-6:
        raise SweepError(f"{frequency:g} Hz is not a sweep point")
    return float(results["frequency"][code][index])


def figures(results):
    rows = {}
    for code in CODES:
        gains = results["frequency"][code]
        squeezed = compression(AMPLITUDES, results["amplitude"][code])
        rows[code] = {
            "low": float(gains[0]),
            "at_1ghz": gain_at(results, code, 1e9),
            "bandwidth": bandwidth(FREQUENCIES, gains),
            "compression": squeezed,
            "vppd": output_vppd(*squeezed) if squeezed else None,
        }
    inside = FREQUENCIES <= GAIN_BAND_HZ * (1 + 1e-9)
    lowest = float(np.min(results["frequency"][3][inside]))
    steps = [rows[code + 1]["at_1ghz"] - rows[code]["at_1ghz"] for code in CODES[:-1]]
    wide_steps = [results["frequency"][code + 1][inside] - results["frequency"][code][inside] for code in CODES[:-1]]
    worst_wide = max(float(np.max(np.abs(step - STEP_DB))) for step in wide_steps)
    return rows, lowest, steps, worst_wide


def table(results, parameters):
    rows, lowest, steps, worst_wide = figures(results)
    worst_step = max(abs(step - STEP_DB) for step in steps)
    compressed = [rows[code]["vppd"] for code in CODES if rows[code]["vppd"] is not None]
    lines = ["<!-- generated by model/sweep.py (make sweep), do not edit -->", "", "# Model sweeps", "",
             "The sweeps below come from `make sweep` on the real-number model (model/algshuntvga_model.sv) "
             f"with the parameters of `{parameters}`, one run of model/tone_tb.sv per point at seed {SEED}. "
             "Each gain is 20 log10(2 Vout / Vemf) of the tone fitted over the whole cycles from 120 to 200 ns. "
             f"The frequency sweep uses {SMALL_AMPLITUDE * 1e3:g} mV of EMF peak at {len(FREQUENCIES)} points "
             "from 100 MHz to 10 GHz, and the compression sweep steps the EMF peak at 1 GHz from "
             f"{AMPLITUDES[0] * 1e3:g} mV to {AMPLITUDES[-1]:.2g} V in 3 dB steps.", "",
             "## Against the specification", "",
             "| Row | Limit | Model | Result |", "|---|---|---|---|",
             f"| Lowest gain at code 11, 100 MHz to 3 GHz | ≥ {GAIN_MIN_DB:g} dB | {lowest:.2f} dB | "
             f"{verdict(lowest >= GAIN_MIN_DB)} |",
             f"| Gain step error at 1 GHz | ≤ {STEP_ERROR_DB:g} dB | {worst_step:.2f} dB | "
             f"{verdict(worst_step <= STEP_ERROR_DB)} |",
             f"| Gain step error, 100 MHz to 3 GHz | ≤ {STEP_ERROR_DB:g} dB | {worst_wide:.2f} dB | "
             f"{verdict(worst_wide <= STEP_ERROR_DB)} |"]
    if compressed:
        least = min(compressed)
        lines.append(f"| Output 1 dB compression, lowest over the codes (stretch) | ≥ {COMPRESSION_MIN_VPPD:g} Vppd | "
                     f"{least:.2f} Vppd | {verdict(least >= COMPRESSION_MIN_VPPD)} |")
    else:
        lines.append(f"| Output 1 dB compression (stretch) | ≥ {COMPRESSION_MIN_VPPD:g} Vppd | not reached | "
                     "**missed** |")
    lines += ["", "## Per code", "",
              "| Code | Gain at 100 MHz | Gain at 1 GHz | −3 dB bandwidth | Step to the next code at 1 GHz | "
              "Input 1 dB compression (EMF peak) | Output 1 dB compression |",
              "|---|---|---|---|---|---|---|"]
    for code in CODES:
        row = rows[code]
        band = f"{row['bandwidth'] / 1e9:.2f} GHz" if row["bandwidth"] else "above 10 GHz"
        step = f"{steps[code]:.2f} dB" if code < CODES[-1] else ""
        if row["compression"]:
            squeeze = f"{row['compression'][0] * 1e3:.0f} mV"
            vppd = f"{row['vppd']:.2f} Vppd"
        else:
            squeeze = vppd = f"not reached below {AMPLITUDES[-1]:.2g} V"
        lines.append(f"| {code:02b} | {row['low']:.2f} dB | {row['at_1ghz']:.2f} dB | {band} | {step} | "
                     f"{squeeze} | {vppd} |")
    lines += ["", "![gain and compression](sweep.png)", ""]
    return "\n".join(lines)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for code in CODES:
        left.semilogx(FREQUENCIES, results["frequency"][code], marker=".", label=f"{code:02b}")
        right.semilogx(AMPLITUDES * 1e3, results["amplitude"][code], marker=".", label=f"{code:02b}")
    left.axhline(GAIN_MIN_DB, color="grey", linestyle=":")
    left.axvline(GAIN_BAND_HZ, color="grey", linestyle=":")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("gain (dB)")
    left.set_title(f"{SMALL_AMPLITUDE * 1e3:g} mV EMF peak")
    right.set_xlabel("EMF peak (mV)")
    right.set_title("1 GHz")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
    left.legend(title="code", fontsize="small")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--compiled", required=True, type=Path, help="model/tone_tb.sv compiled by iverilog")
    parser.add_argument("--params", required=True, help="the model's parameter file")
    parser.add_argument("--table", type=Path)
    parser.add_argument("--plot", type=Path)
    arguments = parser.parse_args()
    try:
        if not Path(arguments.params).is_file():
            raise SweepError(f"no parameter file {arguments.params}")
        results = run_sweep(arguments.compiled, arguments.params)
        text = table(results, arguments.params)
    except (SweepError, OSError) as error:
        sys.exit(f"sweep: {error}")
    print(text)
    if arguments.table:
        arguments.table.write_text(text)
    if arguments.plot:
        plot(results, arguments.plot)


if __name__ == "__main__":
    main()
