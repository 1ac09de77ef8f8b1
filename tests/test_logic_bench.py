import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from logic_bench import BenchError, count, simulate  # noqa: E402

SEQUENCER = ROOT / "rtl" / "sequencer.sv"
RESET_TB = ROOT / "benches" / "reset_tb.sv"


def test_count_reads_the_one_line():
    assert count("* note\nfailures = 3\n", "failures") == 3


@pytest.mark.parametrize("output", ["* no count\n", "failures = 1\nfailures = 0\n", "failures = x\n",
                                    "failures = -1\n", "failures = 2.5\n"])
def test_count_fails_on_a_missing_or_garbled_line(output):
    with pytest.raises(BenchError):
        count(output, "failures")


def test_failed_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"failures = 0\") end endmodule\n")
    with pytest.raises(BenchError, match="iverilog"):
        simulate("broken", [source], tmp_path)


def test_fatal_run_fails(tmp_path):
    source = tmp_path / "fatal.sv"
    source.write_text("module fatal; initial begin $display(\"failures = 0\"); $fatal(1, \"stop\"); end endmodule\n")
    with pytest.raises(BenchError, match="vvp"):
        simulate("fatal", [source], tmp_path)


def test_reset_bench_finds_no_unknown_output(tmp_path):
    output = simulate("reset_tb", [RESET_TB, SEQUENCER], tmp_path)
    assert count(output, "unknown_outputs") == 0
    assert "* 12 of 12 outputs unknown before PD was asserted" in output


def test_reset_bench_counts_a_flip_flop_without_reset(tmp_path):
    # ready_state without its reset leaves clamp and ready unknown in every case
    text = SEQUENCER.read_text()
    old = """    always_ff @(posedge gated_clock or posedge pd)
        if (pd)
            ready_state <= 1'b0;
        else if"""
    assert old in text
    faulty = tmp_path / "sequencer.sv"
    faulty.write_text(text.replace(old, """    always_ff @(posedge gated_clock)
        if (pd)
            ready_state <= ready_state;
        else if"""))
    output = simulate("reset_tb", [RESET_TB, faulty], tmp_path)
    assert count(output, "unknown_outputs") == 6


@pytest.mark.parametrize("bench", ["logic_bench.py", "reset_bench.py"])
def test_bench_outside_the_sign_off_tool_fails(bench):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "measure" / bench)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)
    assert done.returncode != 0
    assert "failures =" not in done.stdout and "unknown_outputs =" not in done.stdout
