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


def source_network(resistance, line):
    """Source EMF vsig behind its resistor at 290 K, and the LC line when asked, ending at node p."""
    lines = [f"rsource src n0 {resistance:g} temp=16.85"]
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


def noise_deck(resistance, line, gain_code):
    return (preamble("ALG Shunt VGA noise temperature against source reflection",
                     ["benches/static.inc", "benches/balun.inc", "benches/load.inc"])
            + f".param gain_code={gain_code}\n"
            + "vsig src 0 dc 0 ac 1\n" + source_network(resistance, line)
            + "xdut inp inn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            + f"ac lin 1 {AT:g} {AT:g}\nlet s11 = 2*v(p)-1\nprint real(s11) imag(s11)\n"
            + f"noise v(outp,outn) vsig {sweep()} 1\nsetplot noise1\nwrdata noise.txt inoise_spectrum\n.endc\n.end\n")


def reflection_deck(resistance, line):
    """The source network alone, driven by 1 A at p, so that v(p) is its impedance."""
    return ("ALG Shunt VGA source reflection\nvsig src 0 0\n" + source_network(resistance, line)
            + "iprobe 0 p dc 0 ac 1\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            + f"ac {sweep()}\nlet zr = real(v(p))\nlet zi = imag(v(p))\nwrdata source.txt zr zi\n.endc\n.end\n")


def read_table(path, columns):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != columns or len(rows) != POINTS:
        raise SimulationError(f"{path}: expected {POINTS} rows of {columns} columns")
    return rows


def measure_case(folder, name, resistance, line, gain_code):
    case = folder / name
    case.mkdir(exist_ok=True)
    output = run(noise_deck(resistance, line, gain_code), case, "noise")
    noise = read_table(case / "noise.txt", 2)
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
    return table, complex(float(values["real(s11)"]), float(values["imag(s11)"]))


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        folder = Path(setting("dir"))
        # the noise parameters are those of the highest code, as the noise figure's
        gain_code = 3
        matched, s11 = measure_case(folder, "matched", LINE_IMPEDANCE, False, gain_code)
        mismatched, _ = measure_case(folder, "mismatched", MISMATCHED_SOURCE, True, gain_code)
    except (SimulationError, OSError, ValueError) as error:
        sys.exit(f"noiseparam: {error}")
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "noiseparam.py"), str(matched), str(mismatched), "--at", f"{AT:g}"],
                          capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        sys.exit(f"noiseparam: extractor failed: {done.stderr.strip()}")
    found = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    optimum = cmath.rect(float(found["gamma_opt_mag"]), math.radians(float(found["gamma_opt_deg"])))
    print(done.stdout.strip())
    print(f"s11_mag = {abs(s11):.6g}")
    print(f"s11_deg = {math.degrees(cmath.phase(s11)):.6g}")
    print(f"gamma_error = {abs(optimum - s11.conjugate()):.6g}")


if __name__ == "__main__":
    main()
