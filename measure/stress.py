"""Worst device stresses from waveform columns: npn13G2 VCE, rppd current density, tail currents."""

import numpy as np

from tone import WaveformError

BIASED = 10e-6


def _column(columns, name):
    if name not in columns:
        raise WaveformError(f"no column {name}")
    return columns[name]


def biased_vces(columns, devices, inside):
    """[(vce, device path, time)] of the highest VCE of each device that carries more than BIASED where
    inside holds; devices that never do are left out.

    Device i's VCE and collector current are the columns vce<i> and ic<i>."""
    time = columns["time"]
    found = []
    for index, device in enumerate(devices):
        vce = _column(columns, f"vce{index}")
        biased = inside & (_column(columns, f"ic{index}") > BIASED)
        if np.any(biased):
            at = np.flatnonzero(biased)[np.argmax(vce[biased])]
            found.append((float(vce[at]), device.path, float(time[at])))
    return found


def highest_vce(columns, devices, inside):
    """(vce, device path, time) of the highest VCE of any device carrying more than BIASED where inside holds."""
    found = biased_vces(columns, devices, inside)
    if not found:
        raise WaveformError(f"no npn13G2 carries more than {BIASED * 1e6:g} uA")
    return max(found)


def highest_density(columns, resistors, inside):
    """(mA per um, resistor path, time) of the highest |current| over width where inside holds.

    Resistor i's current is the column ir<i>."""
    if not resistors:
        raise WaveformError("no rppd to judge")
    if not np.any(inside):
        raise WaveformError("no point to judge the rppd currents at")
    time = columns["time"]
    found = []
    for index, resistor in enumerate(resistors):
        density = np.abs(_column(columns, f"ir{index}")[inside]) / resistor.width * 1e-3
        at = int(np.argmax(density))
        found.append((float(density[at]), resistor.path, float(time[inside][at])))
    return max(found)


def bias_error(currents, ratios, reference):
    """(largest |error| in percent, tail, signed error in percent) of tail currents against ratio times reference."""
    if not reference > 0:
        raise WaveformError(f"the reference current is {reference:g} A")
    if not ratios or set(currents) != set(ratios):
        raise WaveformError("the tails measured are not the tails listed")
    errors = [(100 * (currents[tail] / (ratios[tail] * reference) - 1), tail) for tail in ratios]
    signed, tail = max(errors, key=lambda one: (abs(one[0]), one[1]))
    return abs(signed), tail, signed
