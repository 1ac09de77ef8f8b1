import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import DESIGN, ReportError, count, drc_markers, figures, metric  # noqa: E402

GOOD = {"5_2_route.json": "flow_route.json", "6_report.json": "flow_report.json", "6_drc.lyrdb": "flow_drc.lyrdb"}


def lay_out(work, cases=GOOD):
    """Place case files where the flow leaves its reports."""
    for name, case in cases.items():
        kind = "reports" if name.endswith(".lyrdb") else "logs"
        folder = work / kind / DESIGN
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / name)


def test_figures(tmp_path):
    lay_out(tmp_path)
    # 3 router markers, 1 antenna net and 3 KLayout markers
    assert figures(tmp_path) == {"violations": 7, "setup_slack_ns": 0.42, "hold_slack_ns": -0.07}


def test_clean_drc_report():
    assert drc_markers(CASES / "flow_drc_clean.lyrdb") == 0
    assert drc_markers(CASES / "flow_drc.lyrdb") == 3


@pytest.mark.parametrize("case", ["flow_drc_truncated.lyrdb", "flow_drc_not_rdb.lyrdb", "no_such_report.lyrdb"])
def test_bad_drc_report(case):
    with pytest.raises(ReportError):
        drc_markers(CASES / case)


@pytest.mark.parametrize("case, key", [
    ("flow_report_missing_key.json", "finish__timing__hold__ws"),
    ("flow_report_text_value.json", "finish__timing__setup__ws"),
    ("flow_report_truncated.json", "finish__timing__setup__ws"),
    ("no_such_report.json", "finish__timing__setup__ws"),
])
def test_bad_timing_report(case, key):
    with pytest.raises(ReportError):
        metric(CASES / case, key)


def test_count_must_be_whole():
    assert count(CASES / "flow_route.json", "detailedroute__route__drc_errors") == 3
    with pytest.raises(ReportError):
        count(CASES / "flow_route_fraction.json", "detailedroute__route__drc_errors")


def test_missing_report(tmp_path):
    lay_out(tmp_path, {name: case for name, case in GOOD.items() if name != "6_drc.lyrdb"})
    with pytest.raises(ReportError):
        figures(tmp_path)


def fake_flow(tmp_path, make_body):
    """Stand-ins for make and the tools, so that run_flow.py runs without the flow."""
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("openroad", "sta", "yosys", "klayout"):
        (tools / tool).write_text("#!/bin/sh\nexit 0\n")
    (tools / "make").write_text("#!/bin/sh\n" + make_body)
    for path in tools.iterdir():
        path.chmod(0o755)
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", FLOW_HOME=str(flow_home))
    environment.pop("SIGNOFF_DIR", None)
    work = tmp_path / "work"
    return work, lambda: subprocess.run([sys.executable, str(ROOT / "flow/run_flow.py"), "--work", str(work)],
                                        env=environment, capture_output=True, text=True)


def copy_commands(cases):
    lines = []
    for name, case in cases.items():
        kind = "reports" if name.endswith(".lyrdb") else "logs"
        folder = f"$work/{kind}/{DESIGN}"
        lines += [f"mkdir -p {folder}", f"cp {CASES / case} {folder}/{name}"]
    return "\n".join(lines)


WORK_FROM_ARGUMENTS = 'for word in "$@"; do case "$word" in WORK_HOME=*) work="${word#WORK_HOME=}";; esac; done\n'


def test_script_prints_the_figures(tmp_path):
    work, run = fake_flow(tmp_path, WORK_FROM_ARGUMENTS + copy_commands(GOOD) + "\n")
    result = run()
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 7", "setup_slack_ns = 0.42", "hold_slack_ns = -0.07"]


def test_failed_flow_prints_no_figure(tmp_path):
    work, run = fake_flow(tmp_path, "echo routing failed\nexit 2\n")
    lay_out(work)
    result = run()
    assert result.returncode != 0
    assert result.stdout == ""
    assert "routing failed" in result.stderr


def test_stale_reports_are_not_read(tmp_path):
    work, run = fake_flow(tmp_path, "exit 0\n")
    lay_out(work)
    result = run()
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_report_prints_no_figure(tmp_path):
    cases = dict(GOOD, **{"6_report.json": "flow_report_truncated.json"})
    work, run = fake_flow(tmp_path, WORK_FROM_ARGUMENTS + copy_commands(cases) + "\n")
    result = run()
    assert result.returncode != 0
    assert result.stdout == ""
