import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def balance(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "balance.py"), *arguments],
                          capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_balance_known_answer():
    done = balance("pair", "INP:INN", "OUTP:OUTN", "--netlist", str(CASES / "balance_extracted.spice"))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["cap_inp_ff"] == pytest.approx(11.0)
    assert found["cap_inn_ff"] == pytest.approx(10.8)
    assert found["cap_inp_inn_pct"] == pytest.approx(200 * 0.2 / 21.8, rel=1e-3)
    assert found["cap_outp_outn_pct"] == pytest.approx(200 * 0.4 / 4.4, rel=1e-3)
    assert found["cap_imbalance_pct"] == found["cap_outp_outn_pct"]


@pytest.mark.parametrize("case, cell, said", [
    ("balance_schematic.spice", "pair", "no extracted capacitance"),
    ("balance_extracted.spice", "other", "no subcircuit other"),
    ("balance_no_value.spice", "pair", "without a value"),
    ("missing.spice", "pair", "No such file"),
])
def test_balance_fails_on_a_schematic_a_missing_cell_and_a_garbled_netlist(case, cell, said):
    done = balance(cell, "INP:INN", "--netlist", str(CASES / case))
    assert done.returncode != 0
    assert said in done.stderr
    assert "cap_imbalance_pct" not in done.stdout
