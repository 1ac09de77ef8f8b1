#!/usr/bin/env python3
"""Matched and mismatched .noise runs, the source reflection of the line, and the extracted noise parameters."""

import argparse
import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from spice_run import ROOT, SimulationError, preamble, run, setting

BOLTZMANN, T0 = 1.380649e-23, 290.0
START, STOP, POINTS = 0.5e9, 6e9, 551
AT = 1e9
LINE_IMPEDANCE, LINE_DELAY, SECTIONS = 100.0, 0.9e-9, 70
MISMATCHED_SOURCE = 200.0
AMPLIFIER = "xdut inp inn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga\n"
EXTRACTED = ("tmin_k", "n", "gamma_opt_mag", "gamma_opt_deg", "rn_ohm")


def source_network(resistance, line):
    """Source EMF vsig behind its resistor at 290 K, and the LC line when asked, ending at node p."""
    # ngspice-45 makes a resistor with an instance temp noisy at temp + tnom
    # (300.15 K) at any circuit temperature, so -10.15 gives 290 K. source_k
    # reads it back from every run.
    lines = [f"rsource src n0 {resistance:g} temp=-10.15"]
    if not line:
        return "\n".join(lines + ["vlink n0 p 0"]) + "\n"
    inductance = LINE_IMPEDANCE * LINE_DELAY / SECTIONS
    capacitance = LINE_DELAY / LINE_IMPEDANCE / SECTIONS
    # half capacitors at both ends, so that each end sees the line's mid-shunt image impedance
    lines.append(f"cline_start n0 0 {capacitance / 2:.6g}")
    for index in range(SECTIONS):
        after = "p" if index == SECTIONS - 1 else f"n{index + 1}"
        lines.append(f"lline{index} n{index} {after} {inductance:.6g}")
        lines.append(f"cline{index} {after} 0 {capacitance / (2 if index == SECTIONS - 1 else 1):.6g}")
    return "\n".join(lines) + "\n"


def sweep():
    return f"lin {POINTS} {START:g} {STOP:g}"


def amplifier_header(gain_code):
    """Corner, cells, supplies, balun and load of the sign-off run."""
    return (preamble("ALG Shunt VGA noise temperature against source reflection",
                     ["benches/static.inc", "benches/balun.inc", "benches/load.inc"])
            + f".param gain_code={gain_code}\n")


def noise_deck(header, two_port, resistance, line):
    """The two-port between inp, inn and outp, outn, fed through the balun from the source network."""
    return (header + "vsig src 0 dc 0 ac 1\n" + source_network(resistance, line) + two_port
            + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            + f"ac lin 1 {AT:g} {AT:g}\nlet s11 = 2*v(p)-1\nprint real(s11) imag(s11)\n"
            + f"noise v(outp,outn) vsig {sweep()} 1\nsetplot noise1\n"
            + "wrdata noise.txt inoise_spectrum onoise_spectrum onoise_rsource\n.endc\n.end\n")


def reflection_deck(resistance, line):
    """The source network alone, driven by 1 A at p, so that v(p) is its impedance."""
    return ("ALG Shunt VGA source reflection\nvsig src 0 0\n" + source_network(resistance, line)
            + "iprobe 0 p dc 0 ac 1\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            + f"ac {sweep()}\nlet zr = real(v(p))\nlet zi = imag(v(p))\nwrdata source.txt zr zi\n.endc\n.end\n")


def read_table(path, columns):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != columns or len(rows) != POINTS:
        raise SimulationError(f"{path}: expected {POINTS} rows of {columns} columns")
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path}: holds a NaN or infinite value")
    return rows


def source_temperature(noise, resistance):
    """Noise temperature of rsource at each frequency, from its share of the output noise."""
    # vsig sits in series with rsource, so onoise/inoise is also the gain of rsource's own noise
    input_referred = noise[:, 3] * noise[:, 1] / noise[:, 2]
    return input_referred ** 2 / (4 * BOLTZMANN * resistance)


def measure_case(folder, name, resistance, line, header, two_port):
    """CSV of Te against source reflection, S11 at AT, and the source temperature furthest from T0."""
    case = folder / name
    case.mkdir(exist_ok=True)
    output = run(noise_deck(header, two_port, resistance, line), case, "noise")
    noise = read_table(case / "noise.txt", 4)
    run(reflection_deck(resistance, line), case, "source")
    source = read_table(case / "source.txt", 3)
    if not np.allclose(noise[:, 0], source[:, 0]):
        raise SimulationError("the noise and reflection sweeps differ")

    impedance = source[:, 1] + 1j * source[:, 2]
    gamma = (impedance - LINE_IMPEDANCE) / (impedance + LINE_IMPEDANCE)
    factor = noise[:, 1] ** 2 / (4 * BOLTZMANN * T0 * resistance)
    table = case.with_suffix(".csv")
    with open(table, "w") as stream:
        stream.write("freq_hz,te_k,gamma_s_re,gamma_s_im\n")
        for frequency, te, reflection in zip(noise[:, 0], (factor - 1) * T0, gamma):
            stream.write(f"{frequency:.9g},{te:.9g},{reflection.real:.9g},{reflection.imag:.9g}\n")

    values = dict(line.split(" = ") for line in output.splitlines() if line.startswith(("real(s11) = ", "imag(s11) = ")))
    if len(values) != 2:
        raise SimulationError(f"{name}: S11 was not printed")
    s11 = complex(float(values["real(s11)"]), float(values["imag(s11)"]))

    kelvin = source_temperature(noise, resistance)
    te_at = float(np.interp(AT, noise[:, 0], (factor - 1) * T0))
    return table, s11, kelvin[np.argmax(np.abs(kelvin - T0))], te_at


def measure(folder, header, two_port):
    """Noise parameters of the two-port at AT and the figures around them, in print order."""
    folder = Path(folder)
    matched, s11, matched_k, te_matched = measure_case(folder, "matched", LINE_IMPEDANCE, False, header, two_port)
    mismatched, _, mismatched_k, _ = measure_case(folder, "mismatched", MISMATCHED_SOURCE, True, header, two_port)

    done = subprocess.run([sys.executable, str(ROOT / "measure" / "noiseparam.py"), str(matched), str(mismatched),
                           "--at", f"{AT:g}"], capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"extractor failed: {done.stderr.strip()}")
    found = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    if tuple(found) != EXTRACTED:
        raise SimulationError(f"extractor printed {', '.join(found) or 'nothing'}, expected {', '.join(EXTRACTED)}")
    figures = {name: float(value) for name, value in found.items()}

    # noise figure of the matched source against the minimum, both to T0
    nf_db = 10 * math.log10(1 + te_matched / T0)
    nf_min_db = 10 * math.log10(1 + figures["tmin_k"] / T0)
    optimum = cmath.rect(figures["gamma_opt_mag"], math.radians(figures["gamma_opt_deg"]))

    figures["source_k"] = max(matched_k, mismatched_k, key=lambda kelvin: abs(kelvin - T0))
    figures["nf_excess_db"] = nf_db - nf_min_db
    figures["s11_mag"] = abs(s11)
    figures["s11_deg"] = math.degrees(cmath.phase(s11))
    figures["gamma_error"] = abs(optimum - s11.conjugate())
    return figures


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        # the noise parameters are those of the highest code, as the noise figure's
        figures = measure(Path(setting("dir")), amplifier_header(3), AMPLIFIER)
    except (SimulationError, OSError, ValueError) as error:
        sys.exit(f"noiseparam: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
