"""Decks that command benches write around the sign-off header and netlist, and their ngspice runs."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"unable to open input file|no such command|undefined parameter|could not find a valid modelname",
                   re.I | re.M)


class SimulationError(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set; run this through the sign-off tool")
    return value


def standard_cells():
    """The kit's transistor-level standard cells, for the decode and the sequencer."""
    if "PDK_ROOT" not in os.environ:
        raise SimulationError("PDK_ROOT is not set")
    return f".include {Path(os.environ['PDK_ROOT']) / STANDARD_CELLS}"


def preamble(title, includes=()):
    """Title, the corner's models and parameters, the cells, the top subcircuit and bench includes."""
    lines = [title, f".include {setting('header')}", f".include {setting('netlist')}", standard_cells(),
             f".include {ROOT / 'circuits' / 'algshuntvga.spice'}"]
    lines += [f".include {ROOT / path}" for path in includes]
    return "\n".join(lines) + "\n"


def bench_lines(bench):
    """(title, body) of a bench deck, its body cut at .end and its relative includes made absolute."""
    lines = Path(bench).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{bench} is empty")
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".end":
            break
        if words and words[0].lower() == ".include" and len(words) == 2:
            included = Path(words[1].strip("\"'"))
            if not included.is_absolute():
                line = f".include {(Path(bench).resolve().parent / included).resolve()}"
        body.append(line)
    return lines[0], body


def device_probes(devices):
    """(saves, lets, vectors) for the VCE and collector current of every npn13G2, as vce<i> and ic<i>."""
    saves, lets, vectors = [], [], []
    for index, device in enumerate(devices):
        saves += [f"v({device.collector})", f"v({device.emitter})", device.current_vector]
        lets += [f"let vce{index} = v({device.collector})-v({device.emitter})",
                 f"let ic{index} = {device.current_vector}"]
        vectors += [f"vce{index}", f"ic{index}"]
    return saves, lets, vectors


def run(deck, folder, name):
    """Run the deck in folder; return ngspice's output, or raise on any error line or exit code."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    found = ERROR.search(output)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}")
    return output
