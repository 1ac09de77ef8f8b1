import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import npn  # noqa: E402
import ramp_bench  # noqa: E402
import tone  # noqa: E402

DEVICES = [npn.Transistor("xdut.xin.xq1", "c1", "b1", "e1"), npn.Transistor("xdut.xout.xq1", "c2", "b2", "e2")]
BASES = ["b1", "b2"]


def ramp_columns(ramp=3e-6, vdd=2.5):
    """VDD rising linearly to vdd over ramp, every other signal quiet."""
    time = np.linspace(0, 1.2 * ramp, 1201)
    supply = np.minimum(time / ramp, 1) * vdd
    quiet = np.zeros_like(time)
    columns = {"time": time, "vdd": supply, "en": quiet.copy(), "en_b": supply.copy(), "bias": quiet.copy(),
               "idd": quiet.copy(), "vb0": quiet.copy(), "vb1": quiet.copy()}
    for index in range(len(DEVICES)):
        columns[f"vce{index}"] = supply.copy()
        columns[f"ic{index}"] = np.full_like(time, 1e-12)
    return columns


def at(columns, when):
    return int(np.argmin(abs(columns["time"] - when)))


def test_enable_known_answer_and_ramp_start_ignored():
    columns = ramp_columns()
    # VDD is 1 V at 1.2 us; an EN pulse before that must not count
    columns["en"][at(columns, 0.3e-6)] = 2.0
    columns["en"][at(columns, 2e-6)] = 0.25
    assert ramp_bench.enable(columns) == (pytest.approx(0.25), "EN", pytest.approx(2e-6, abs=3e-9))


def test_enable_takes_en_b_below_vdd_in_both_orders():
    columns = ramp_columns()
    columns["en_b"][at(columns, 2.5e-6)] -= 0.4
    columns["en"][at(columns, 2e-6)] = 0.1
    assert ramp_bench.enable(columns)[:2] == (pytest.approx(0.4), "VDD - EN_B")
    columns["en"][at(columns, 2e-6)] = 0.6
    assert ramp_bench.enable(columns)[:2] == (pytest.approx(0.6), "EN")


def test_highest_base_in_both_orders():
    columns = ramp_columns()
    columns["vb0"][at(columns, 2e-6)] = 0.05
    columns["vb1"][at(columns, 3e-6)] = 0.2
    assert ramp_bench.highest_base(columns, BASES) == (pytest.approx(0.2), "b2", pytest.approx(3e-6))
    columns["vb0"], columns["vb1"] = columns["vb1"], columns["vb0"]
    assert ramp_bench.highest_base(columns, BASES) == (pytest.approx(0.2), "b1", pytest.approx(3e-6))


def test_highest_base_skips_the_start_of_the_ramp():
    columns = ramp_columns()
    columns["vb0"][at(columns, 0.2e-6)] = 0.5
    assert ramp_bench.highest_base(columns, BASES)[0] == pytest.approx(0)


def test_overstress_takes_current_only_above_the_vce_limit():
    columns = ramp_columns(vdd=2.5)
    # more current, but at 1.4 V: not overstress
    columns["vce0"][:] = 1.4
    columns["ic0"][at(columns, 2e-6)] = 3e-3
    columns["ic1"][at(columns, 2.5e-6)] = 20e-6
    assert ramp_bench.overstress(columns, DEVICES) == (pytest.approx(20e-6), "xdut.xout.xq1", pytest.approx(2.5e-6, abs=3e-9))
    columns["vce0"], columns["vce1"] = columns["vce1"], columns["vce0"]
    columns["ic0"], columns["ic1"] = columns["ic1"], columns["ic0"]
    assert ramp_bench.overstress(columns, DEVICES) == (pytest.approx(20e-6), "xdut.xin.xq1", pytest.approx(2.5e-6, abs=3e-9))


def test_overstress_counts_a_reverse_current_by_its_size():
    columns = ramp_columns()
    columns["ic1"][at(columns, 2.5e-6)] = -30e-6
    assert ramp_bench.overstress(columns, DEVICES)[0] == pytest.approx(30e-6)


def test_overstress_is_zero_where_no_vce_passes_the_limit():
    columns = ramp_columns(vdd=1.45)
    assert ramp_bench.overstress(columns, DEVICES) == (0.0, None, None)


def test_biased_vce_only_above_ten_microamps():
    columns = ramp_columns()
    assert ramp_bench.biased_vce(columns, DEVICES) == (0.0, None, None)
    columns["ic0"][at(columns, 2e-6)] = 50e-6
    assert ramp_bench.biased_vce(columns, DEVICES)[:2] == (pytest.approx(2e-6 / 3e-6 * 2.5, rel=1e-3), "xdut.xin.xq1")


def test_worst_over_orders_in_both_orders():
    low = {"enable": (0.01, "EN", 1e-6), "base": (0.002, "b1", 2e-6), "overstress": (1e-9, "x", 3e-6)}
    high = {"enable": (0.2, "VDD - EN_B", 1.5e-6), "base": (0.001, "b2", 2e-6), "overstress": (2e-9, "y", 3e-6)}
    for orders in ({"together": low, "vdd_first": high}, {"vdd_first": high, "together": low}):
        found = ramp_bench.worst(orders)
        assert found["enable"] == (0.2, "vdd_first", "VDD - EN_B", 1.5e-6)
        assert found["base"] == (0.002, "together", "b1", 2e-6)
        assert found["overstress"] == (2e-9, "vdd_first", "y", 3e-6)


def test_fails_without_vdd_above_one_volt_or_a_column():
    columns = ramp_columns(vdd=0.9)
    with pytest.raises(tone.WaveformError):
        ramp_bench.enable(columns)
    columns = ramp_columns()
    del columns["vb1"]
    with pytest.raises(tone.WaveformError):
        ramp_bench.highest_base(columns, BASES)
    columns = ramp_columns()
    del columns["ic1"]
    with pytest.raises(tone.WaveformError):
        ramp_bench.overstress(columns, DEVICES)


def test_deck_sets_the_order_and_probes_every_base_and_device(signoff_settings):
    text = ramp_bench.deck(ROOT / "benches" / "ramp.sp", DEVICES, BASES, 3e-6, 0, 1)
    lines = text.splitlines()
    assert lines[0] == "ALG Shunt VGA supply ramps with PD high"
    assert ".param ramp=3e-06 vdd_start=0 vddl_start=3e-06" in lines
    assert f".include {ROOT / 'benches' / 'coupled_source.inc'}" in lines
    # the second supply is up at 6 us, and the run settles for a fifth of a ramp after it
    assert "tran 1.2e-08 6.6e-06 0 1.2e-08" in lines
    assert "let vb1 = v(b2)" in lines and "let ic1 = @q.xdut.xout.xq1.qnpn13g2[ic]" in lines
    assert [line for line in lines if line.startswith("wrdata")] == [
        "wrdata ramp.txt vdd en en_b bias idd vb0 vb1 vce0 ic0 vce1 ic1"]
    assert [line.lower() for line in lines].count(".end") == 1 and lines[-1] == ".end"


def test_deck_fails_on_an_empty_bench(signoff_settings):
    bench = signoff_settings / "bench.sp"
    bench.write_text("")
    with pytest.raises(ramp_bench.SimulationError):
        ramp_bench.deck(bench, DEVICES, BASES, 3e-6, 0, 0)
