#!/usr/bin/env python3
"""Reset test of the sequencer in Icarus: no output may be unknown once PD is asserted."""

import argparse
import sys

from logic_bench import ROOT, BenchError, count, notes, run_folder, simulate

SOURCES = ["benches/reset_tb.sv", "rtl/sequencer.sv"]


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        output = simulate("reset_tb", [ROOT / source for source in SOURCES], run_folder())
        unknown = count(output, "unknown_outputs")
    except (BenchError, OSError) as error:
        sys.exit(f"reset: {error}")
    print("\n".join(notes(output)))
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
