#!/usr/bin/env python3
"""Self-checking testbench of the sequencer around the real-number model, run in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SOURCES = ["model/algshuntvga_model.sv", "benches/logic_tb.sv", "rtl/sequencer.sv"]
PARAMETERS = ROOT / "model" / "tt.params"


class BenchError(Exception):
    pass


def run_folder():
    value = os.environ.get("SIGNOFF_DIR")
    if value is None:
        raise BenchError("SIGNOFF_DIR is not set; run this through the sign-off tool")
    return Path(value)


def cell_models():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    return [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]


def simulate(top, sources, folder, plusargs=()):
    """Compile sources with the kit's cell models, run top in folder and return what it printed."""
    folder = Path(folder)
    compiled = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(compiled)]
    command += [str(source) for source in sources] + [str(path) for path in cell_models()]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{top}_iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        errors = [line for line in done.stderr.splitlines() if "sorry: ifnone" not in line]
        raise BenchError(f"iverilog failed on {top}: {' '.join(errors[-3:])}")

    done = subprocess.run(["vvp", "-n", str(compiled), *plusargs], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"vvp failed on {top} with exit code {done.returncode}: {output.strip()[-300:]}")
    return done.stdout


def count(output, name):
    """The one count printed as 'name = N'."""
    found = re.findall(rf"^{name} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise BenchError(f"the testbench printed {len(found)} lines '{name} = N'")
    if not found[0].isdigit():
        raise BenchError(f"{name} = {found[0]} is not a count")
    return int(found[0])


def notes(output):
    return [line for line in output.splitlines() if line.startswith("* ")]


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        if not PARAMETERS.is_file():
            raise BenchError(f"no model parameters at {PARAMETERS}")
        output = simulate("logic_tb", [ROOT / source for source in SOURCES], run_folder(),
                          [f"+params={PARAMETERS}", "+seed=1"])
        failures = count(output, "failures")
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")
    print("\n".join(notes(output)))
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
