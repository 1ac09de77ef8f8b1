import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def test_sequencer(tmp_path):
    compiled = tmp_path / "sequencer_tb.vvp"
    subprocess.run(
        [
            "iverilog", "-g2012", "-o", str(compiled), "-s", "sequencer_tb",
            str(ROOT / "rtl/sequencer.sv"),
            str(ROOT / "tests/sequencer_tb.sv"),
            str(CELL_MODELS / "sg13g2_stdcell.v"),
            str(CELL_MODELS / "sg13g2_udp.v"),
        ],
        check=True,
        capture_output=True,
        text=True,
    )

    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr

    counts = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", log, re.MULTILINE))
    assert set(counts) == {"failures", "unknown_outputs"}, log
    assert int(counts["failures"]) == 0, log
    assert int(counts["unknown_outputs"]) == 0, log
    assert run.returncode == 0, log
