"""Tone amplitudes from transient waveforms written by ngspice's wrdata."""

import math

import numpy as np


class WaveformError(Exception):
    pass


def read_wrdata(path, wanted):
    """{name: column} of a file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="utf-8") as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    if not header or not rows:
        raise WaveformError(f"{path}: no data")
    if any(len(row) != len(header) for row in rows):
        raise WaveformError(f"{path}: a row has another number of columns than the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in wanted if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    time = columns[header[0].lower()]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not rise")
    return columns


def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of the tone at frequency over [start, stop), a whole number of periods."""
    periods = round((stop - start) * frequency)
    if periods < 1 or abs((stop - start) * frequency - periods) > 1e-6:
        raise WaveformError(f"window {start:g} to {stop:g} s is not a whole number of periods")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run")
    points = 64 * periods
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    values = np.interp(grid, time, signal)
    phasor = np.exp(-2j * math.pi * frequency * grid)
    return 2 * abs(np.mean(values * phasor))


def envelope(time, signal, frequency, start, stop):
    """(window starts, amplitudes) over consecutive single periods."""
    period = 1 / frequency
    count = int(math.floor((stop - start) * frequency + 1e-9))
    if count < 1:
        raise WaveformError("no whole period between start and stop")
    starts = start + period * np.arange(count)
    return starts, np.array([tone_amplitude(time, signal, frequency, one, one + period) for one in starts])


def settling_time(starts, amplitudes, final, tolerance_db):
    """Start of the first window from which every amplitude stays within tolerance of final."""
    if final <= 0:
        raise WaveformError("the final amplitude is zero")
    error = np.abs(20 * np.log10(np.maximum(amplitudes, 1e-30) / final))
    outside = np.nonzero(error > tolerance_db)[0]
    if len(outside) == 0:
        return starts[0]
    if outside[-1] + 1 >= len(starts):
        raise WaveformError("the tone never settles within the run")
    return starts[outside[-1] + 1]


def compression_point(inputs, outputs, drop_db=1.0):
    """Output amplitude where the gain has fallen drop_db below that of the smallest input.

    inputs rise; the gain is interpolated linearly in dB against the input level in dB."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if len(inputs) < 3 or np.any(np.diff(inputs) <= 0) or np.any(inputs <= 0) or np.any(outputs <= 0):
        raise WaveformError("compression needs three or more rising, positive input levels")
    gain = 20 * np.log10(outputs / inputs)
    drop = gain[0] - gain
    beyond = np.nonzero(drop >= drop_db)[0]
    if len(beyond) == 0:
        raise WaveformError(f"the gain never falls by {drop_db:g} dB over the steps")
    index = beyond[0]
    if index == 0:
        raise WaveformError("the smallest input is already compressed")
    level = 20 * np.log10(inputs)
    share = (drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    at_level = level[index - 1] + share * (level[index] - level[index - 1])
    at_gain = gain[0] - drop_db
    return 10 ** ((at_level + at_gain) / 20)
