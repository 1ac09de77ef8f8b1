#!/usr/bin/env python3
"""Eye height and width of PRBS records written by model/eye_tb.sv, with the eye table and plot."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BINS = 64
HEADER = {"code": int, "seed": int, "amplitude_v": float, "bits": int, "ui_ps": float, "edge_ps": float,
          "pd_fall_ps": float, "start_ps": float, "step_ps": float}


class EyeError(Exception):
    pass


@dataclass
class Record:
    path: Path
    code: int
    seed: int
    amplitude_v: float
    bits: int
    ui_ps: float
    edge_ps: float
    pd_fall_ps: float
    start_ps: float
    step_ps: float
    voltage: np.ndarray
    sent: np.ndarray


@dataclass
class Eye:
    height_v: float
    width_ui: float
    centre_ui: float
    lag: int


# record

def read_record(path):
    """The record at path. Bit boundaries fall on whole unit intervals from time zero."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise EyeError(f"{path}: {error}") from None

    header, data = {}, []
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            words = line[1:].split()
            if len(words) == 2 and words[0] in HEADER:
                try:
                    header[words[0]] = HEADER[words[0]](words[1])
                except ValueError:
                    raise EyeError(f"{path} line {number}: {words[0]} is not a number") from None
        elif line.strip():
            data.append(line)
    missing = [name for name in HEADER if name not in header]
    if missing:
        raise EyeError(f"{path}: the header gives no {', '.join(missing)}")
    if header["ui_ps"] <= 0 or header["step_ps"] <= 0 or header["bits"] < 100:
        raise EyeError(f"{path}: the header's unit interval, step or bit count is out of range")

    try:
        columns = np.loadtxt(data, ndmin=2)
    except ValueError as error:
        raise EyeError(f"{path}: {error}") from None
    if columns.shape[1] != 2:
        raise EyeError(f"{path}: {columns.shape[1]} columns where a voltage and a bit were expected")
    voltage, sent = columns[:, 0], columns[:, 1]
    if not np.all((sent == 0) | (sent == 1)):
        raise EyeError(f"{path}: a sent bit is neither 0 nor 1")
    if not np.all(np.isfinite(voltage)):
        raise EyeError(f"{path}: the record holds a voltage that is not finite")
    sent = sent.astype(np.int8)

    expected = header["bits"] * header["ui_ps"] / header["step_ps"]
    if abs(len(voltage) - expected) > 1:
        raise EyeError(f"{path}: {len(voltage)} samples where {header['bits']} bits give {expected:.0f}")
    return Record(path, voltage=voltage, sent=sent, **header)


# eye

def correlation_lag(record):
    """Samples by which the output trails the sent bits, at the peak of their correlation."""
    levels = 2.0 * record.sent - 1.0
    longest = int(round(2 * record.ui_ps / record.step_ps))
    values = [np.dot(record.voltage[lag:], levels[:len(levels) - lag]) for lag in range(longest + 1)]
    lag = int(np.argmax(np.abs(values)))
    if values[lag] <= 0:
        raise EyeError(f"{record.path}: the output is inverted against the sent bits")
    return lag


def folded(record, lag):
    """(phase in UI within the bit sent lag samples earlier, voltage, that bit) of every sample that has one.
    The lag is negative where the output crosses ahead of the source, as a zero in the chain can make it."""
    count = len(record.voltage) - abs(lag)
    first = max(lag, 0)
    time = record.start_ps + record.step_ps * np.arange(first, first + count)
    phase = np.mod((time - lag * record.step_ps) / record.ui_ps, 1.0)
    return phase, record.voltage[first:first + count], record.sent[first - lag:first - lag + count]


def threshold(record, lag):
    _, voltage, bit = folded(record, lag)
    return (voltage[bit == 1].mean() + voltage[bit == 0].mean()) / 2


def crossings(record, level):
    """Times in ps at which the output crosses level, interpolated between samples."""
    above = record.voltage > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) < 2:
        raise EyeError(f"{record.path}: the output never crosses its threshold")
    before, after = record.voltage[index], record.voltage[index + 1]
    return record.start_ps + record.step_ps * (index + (level - before) / (after - before))


def wrapped(phase):
    return np.mod(phase + 0.5, 1.0) - 0.5


def measure(record, bins=BINS):
    """The eye: its width is one UI less the spread of the threshold crossings, and its height is the
    gap between the lowest one and the highest zero within the bin halfway between the crossings."""
    first_lag = correlation_lag(record)
    level = threshold(record, first_lag)
    phase = np.mod(crossings(record, level) / record.ui_ps, 1.0)
    centre = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
    spread = np.ptp(wrapped(phase - centre))

    # delay the sent bits so that their boundaries fall on the mean crossing
    offset = wrapped(centre - first_lag * record.step_ps / record.ui_ps)
    lag = first_lag + int(round(offset * record.ui_ps / record.step_ps))
    bin_phase, voltage, bit = folded(record, lag)
    inside = np.abs(bin_phase - 0.5) <= 0.5 / bins
    ones, zeros = voltage[inside & (bit == 1)], voltage[inside & (bit == 0)]
    if len(ones) == 0 or len(zeros) == 0:
        raise EyeError(f"{record.path}: the middle of the eye holds no one or no zero")
    return Eye(float(ones.min() - zeros.max()), float(max(0.0, 1.0 - spread)), 0.5, lag)


# outputs

def table(records, eyes, parameters):
    lines = ["<!-- generated by measure/eyes.py (make eyes), do not edit -->", "", "# PRBS eyes", "",
             f"The eyes below come from `make eyes` on the real-number model (model/algshuntvga_model.sv) with "
             f"the parameters of `{parameters}`. The source sends one period of PRBS15 "
             f"({records[0].bits} bits) at {1e3 / records[0].ui_ps:.3g} Gb/s with linear "
             f"{records[0].edge_ps:g} ps edges and {records[0].amplitude_v * 1e3:g} mV of EMF peak into the "
             "matched input, and the model adds its input noise with the seed given in the table. The record starts "
             f"{(records[0].start_ps - records[0].pd_fall_ps) / 1e3:.0f} ns after PD falls. The threshold lies "
             "halfway between the mean one and the mean zero. The eye width is one unit interval less the "
             "peak-to-peak spread of the output's threshold crossings, and the eye height is the gap between "
             f"the lowest one and the highest zero within {records[0].ui_ps / BINS / 2:.1f} ps of the middle "
             "between the crossings.", "",
             "| Code | Noise seed | Eye height (mV, differential) | Eye width (UI) | Eye width (ps) |",
             "|---|---|---|---|---|"]
    for record, eye in zip(records, eyes):
        width_ps = eye.width_ui * record.ui_ps
        lines.append(f"| {record.code:02b} | {record.seed} | {eye.height_v * 1e3:.1f} | {eye.width_ui:.3f} | "
                     f"{width_ps:.1f} |")
    lines += ["", "![eye at code 11](eyes.png)", ""]
    return "\n".join(lines)


def plot(record, eye, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phase, voltage, _ = folded(record, eye.lag)
    # two unit intervals, the eye centred in the middle
    shown = np.mod(phase - eye.centre_ui + 1.0, 2.0)
    shown = np.concatenate([shown, np.mod(shown + 1.0, 2.0)])
    millivolts = np.concatenate([voltage, voltage]) * 1e3
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    counts, x_edges, y_edges = np.histogram2d(shown, millivolts, bins=(100, 200))
    axes.imshow(np.log1p(counts.T), origin="lower", aspect="auto", cmap="viridis",
                extent=(x_edges[0], x_edges[-1], y_edges[0], y_edges[-1]))
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(f"PRBS15 at {1e3 / record.ui_ps:.3g} Gb/s, code {record.code:02b}, model")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", type=Path)
    parser.add_argument("--params", required=True, help="the model's parameter file, named in the table")
    parser.add_argument("--table", type=Path)
    parser.add_argument("--plot", type=Path, help="eye diagram of the highest code")
    arguments = parser.parse_args()
    try:
        records = sorted((read_record(path) for path in arguments.records), key=lambda record: record.code)
        eyes = [measure(record) for record in records]
    except EyeError as error:
        sys.exit(f"eyes: {error}")

    for record, eye in zip(records, eyes):
        print(f"code {record.code:02b}: eye height {eye.height_v * 1e3:.1f} mV, "
              f"width {eye.width_ui:.3f} UI ({eye.width_ui * record.ui_ps:.1f} ps)")
    if arguments.table:
        arguments.table.write_text(table(records, eyes, arguments.params))
    if arguments.plot:
        highest = [index for index, record in enumerate(records) if record.code == 3]
        if not highest:
            sys.exit("eyes: no record of code 11 to plot")
        plot(records[highest[0]], eyes[highest[0]], arguments.plot)


if __name__ == "__main__":
    main()
