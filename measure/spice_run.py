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
