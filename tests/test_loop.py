import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "measure"))

import loop_bench  # noqa: E402
from npn import NetlistError  # noqa: E402
from spice_run import run  # noqa: E402
from tone import WaveformError  # noqa: E402

GM, RO, RL, CL, RF, RD, RG = 0.12, 400.0, 70.0, 300e-15, 450.0, 100.0, 1500.0

# an ideal transconductor stands in for the kit's npn13G2, two per side as in the input stage
TOY = f"""* toy pair
.subckt npn13G2 c b e s params: nx=1
gm c e b e {GM / 2:g}
ro c e {2 * RO:g}
.ends npn13G2

.subckt input_stage inp inn outp outn vss bias
xq1a outn inp vss vss npn13G2 nx=8
xq1b outn
+ inp vss vss npn13G2 nx=8
xq2a outp inn vss vss npn13G2 nx=8
xq2b outp inn vss vss npn13G2 nx=8
xrest vss mid vss vss npn13G2 nx=1
xtail tail bias vss vss npn13G2 nx=7
rtail tail vss 1k
rmid mid vss 1k
rf1 outn inp {RF:g}
rf2 outp inn {RF:g}
rl1 outn vss {RL:g}
rl2 outp vss {RL:g}
cl1 outn vss {CL:g}
cl2 outp vss {CL:g}
.ends input_stage
"""


def closed_form(frequency, mode):
    """Half-circuit loop gain: gm times the base divider times ro, the load and the feedback path in parallel."""
    base = 1 / (2 / RD + 1 / RG) if mode == "dm" else RG
    divider = base / (base + RF)
    collector = 1 / RO + 1 / RL + 2j * math.pi * frequency * CL + 1 / (RF + base)
    return GM * divider / collector


def simulate(folder):
    netlist, sides = loop_bench.broken_netlist(TOY)
    deck = "\n".join(["loop gain of the toy pair", netlist, loop_bench.probe_parameters(),
                      f"rd inp inn {RD:g}", f"rg1 inp 0 {RG:g}", f"rg2 inn 0 {RG:g}",
                      "xdut inp inn outp outn 0 0 input_stage", loop_bench.control("xdut", ("dm", "cm"), "toy"), ".end"])
    run(deck, folder, "toy")
    return sides


@pytest.fixture(scope="module")
def toy_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    sides = simulate(folder)
    runs = {}
    for mode in ("dm", "cm"):
        runs[mode] = (loop_bench.read_run(folder / f"toy_{mode}_voltage.txt"),
                      loop_bench.read_run(folder / f"toy_{mode}_current.txt"))
    return sides, runs


# loop gain against the closed form

@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_loop_gain_matches_closed_form(toy_runs, mode):
    _, runs = toy_runs
    frequency, gain = loop_bench.loop_gain(*runs[mode], mode)
    expected = closed_form(frequency, mode)
    assert np.allclose(gain, expected, rtol=1e-5, atol=0)


def test_loop_gain_depends_on_mode_signs(toy_runs):
    _, runs = toy_runs
    frequency, wrong = loop_bench.loop_gain(*runs["dm"], "cm")
    assert not np.allclose(wrong, closed_form(frequency, "dm"), rtol=0.1)


def test_break_moves_only_the_pair(toy_runs):
    sides, _ = toy_runs
    assert [(side.collector, side.base, side.devices) for side in sides] == [
        ("outn", "inp", ["xq1a", "xq1b"]), ("outp", "inn", ["xq2a", "xq2b"])]
    netlist, _ = loop_bench.broken_netlist(TOY)
    assert "xq1b loop_break_0 inp vss vss npn13G2 nx=8" in netlist
    assert "xrest vss mid vss vss npn13G2 nx=1" in netlist
    assert "vloop_1 outp loop_break_1 dc 0 ac {loop_voltage_1}" in netlist


def test_margin_known_answer():
    frequency = np.linspace(1e9, 10e9, 901)
    # a delay turns T through -180 degrees at 5 GHz, where |T| is 0.6
    magnitude = 0.6 * (1 + 0.1 * np.cos(2 * math.pi * (frequency - 5e9) / 20e9))
    gain = magnitude / 1.1 * np.exp(-1j * math.pi * frequency / 5e9)
    lowest, at, peak, peak_at = loop_bench.margin(frequency, gain)
    assert lowest == pytest.approx(0.4, abs=1e-6)
    assert at == pytest.approx(5e9)
    assert peak == pytest.approx(0.6, abs=1e-6)
    assert peak_at == pytest.approx(5e9)


def test_worst_case_in_both_orders():
    assert loop_bench.worst({"dm_matched": (0.9, 1e9, 0.7, 1e8), "cm_coupled": (0.6, 2e9, 0.1, 1e9)}) == "cm_coupled"
    assert loop_bench.worst({"cm_coupled": (0.6, 2e9, 0.1, 1e9), "dm_matched": (0.9, 1e9, 0.7, 1e8)}) == "cm_coupled"
    with pytest.raises(WaveformError):
        loop_bench.worst({})


# netlist faults

def test_break_fails_without_the_pair():
    with pytest.raises(NetlistError):
        loop_bench.broken_netlist(TOY.replace("input_stage", "other_stage"))
    with pytest.raises(NetlistError):
        loop_bench.broken_netlist(TOY + TOY.split("* toy pair")[1].split(".ends npn13G2")[1])
    single = "\n".join(line for line in TOY.splitlines() if not line.startswith("xq2"))
    with pytest.raises(NetlistError):
        loop_bench.broken_netlist(single)
    with pytest.raises(NetlistError):
        loop_bench.broken_netlist(TOY.replace("rmid mid vss 1k", "xq3 other inn vss vss npn13G2 nx=8"))


def test_break_fails_on_one_base_for_both_sides():
    with pytest.raises(NetlistError):
        loop_bench.broken_netlist(TOY.replace("xq2a outp inn", "xq2a outp inp").replace("xq2b outp inn", "xq2b outp inp"))


def test_instance_path_finds_one_instance():
    top = ".subckt algshuntvga a b vss\nxfirst a b c d e f g h input_stage\n.ends algshuntvga\n"
    assert loop_bench.instance_path(top) == "xdut.xfirst"
    with pytest.raises(NetlistError):
        loop_bench.instance_path(top.replace("xfirst a", "xfirst a b c d e f g h input_stage\nxsecond a"))
    with pytest.raises(NetlistError):
        loop_bench.instance_path(top.replace("input_stage", "gain_stage"))


# missing and garbled output

@pytest.mark.parametrize("name", ["loop_text_value.txt", "loop_short_row.txt", "loop_header_only.txt",
                                  "loop_short_sweep.txt", "loop_missing_column.txt", "loop_infinite.txt"])
def test_read_run_rejects_garbled(name):
    with pytest.raises(WaveformError):
        loop_bench.read_run(CASES / name)


def test_read_run_rejects_missing(tmp_path):
    with pytest.raises(WaveformError):
        loop_bench.read_run(tmp_path / "absent.txt")


def test_loop_gain_rejects_different_sweeps(toy_runs):
    _, runs = toy_runs
    (frequency, voltages), current = runs["dm"]
    with pytest.raises(WaveformError):
        loop_bench.loop_gain((frequency[:-1], [value[:-1] for value in voltages]), current, "dm")


def test_bench_fails_outside_signoff():
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "loop_bench.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr
