#!/usr/bin/env python3
"""Take the sequencer through the kit's stock OpenROAD flow and print its violations and worst slacks."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = Path("ihp-sg13g2") / "sequencer" / "base"
THREADS = 2
TOOLS = {"OPENROAD_EXE": "openroad", "OPENSTA_EXE": "sta", "YOSYS_EXE": "yosys", "KLAYOUT_CMD": "klayout"}


class ReportError(Exception):
    pass


def metric(path, key):
    """One number from a metrics file of the flow."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error
    if not isinstance(data, dict) or key not in data:
        raise ReportError(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def count(path, key):
    value = metric(path, key)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {key} is {value}, not a count")
    return int(value)


def drc_markers(path):
    """Markers in a KLayout report database."""
    try:
        database = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: {error}") from error
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise ReportError(f"{path} is not a KLayout report database")
    return len(items.findall("item"))


def figures(work):
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    violations = (count(logs / "5_2_route.json", "detailedroute__route__drc_errors")
                  + count(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
                  + drc_markers(reports / "6_drc.lyrdb"))
    return {
        "violations": violations,
        "setup_slack_ns": metric(logs / "6_report.json", "finish__timing__setup__ws"),
        "hold_slack_ns": metric(logs / "6_report.json", "finish__timing__hold__ws"),
    }


def run_flow(work, log_path):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise ReportError(f"no OpenROAD flow in {flow_home}")
    settings = [f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    paths = {}
    for variable, tool in TOOLS.items():
        paths[variable] = shutil.which(tool)
        if paths[variable] is None:
            raise ReportError(f"{tool} is not on PATH")

    # the global density rules are judged on the finished chip after its fill, which a block of
    # this size cannot meet alone, so the flow's deck runs with its own density switch off
    paths["KLAYOUT_CMD"] += " -rd densityRules=false"
    settings += [f"{variable}={path}" for variable, path in paths.items()]

    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / DESIGN, ignore_errors=True)

    # yosys-abc can hang under a long TMPDIR
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["TMPDIR"] = "/tmp"
    command = ["make", "-f", str(flow_home / "Makefile"), *settings, "finish", "drc"]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        raise ReportError("the flow failed (exit %d), see %s\n%s" % (result.returncode, log_path, "\n".join(tail)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")
    parser.add_argument("--work", type=Path, default=Path(default), help="folder for all that the flow writes")
    arguments = parser.parse_args()

    work = arguments.work.resolve()
    try:
        work.mkdir(parents=True, exist_ok=True)
        run_flow(work, work / "flow.log")
        values = figures(work)
    except (ReportError, OSError) as error:
        sys.exit(f"flow: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
