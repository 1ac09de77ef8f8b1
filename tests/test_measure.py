import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "measure"))

import noiseparam_bench  # noqa: E402
import npn  # noqa: E402
import op_bench  # noqa: E402
import p1db  # noqa: E402
import pdbase_bench  # noqa: E402
import stress  # noqa: E402
import tone  # noqa: E402
import wake  # noqa: E402

FREQUENCY = 1e9


def sampled(stop, step=5e-12):
    return np.arange(0, stop + step / 2, step)


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# tone amplitudes

def test_tone_amplitude_known_answer():
    time = sampled(10e-9)
    signal = 0.3 * np.sin(2 * math.pi * FREQUENCY * time + 0.4) + 0.1
    assert tone.tone_amplitude(time, signal, FREQUENCY, 2e-9, 6e-9) == pytest.approx(0.3, rel=1e-3)


def test_tone_amplitude_rejects_partial_period_and_outside_window():
    time = sampled(10e-9)
    signal = np.sin(2 * math.pi * FREQUENCY * time)
    with pytest.raises(tone.WaveformError):
        tone.tone_amplitude(time, signal, FREQUENCY, 1e-9, 2.5e-9)
    with pytest.raises(tone.WaveformError):
        tone.tone_amplitude(time, signal, FREQUENCY, 9e-9, 12e-9)


def test_settling_time_known_answer():
    tau = 5e-9
    starts = np.arange(0, 200e-9, 1e-9)
    amplitudes = 1 - np.exp(-starts / tau)
    found = tone.settling_time(starts, amplitudes, 1.0, 1.0)
    # within 1 dB once 1 - exp(-t/tau) reaches 10^(-1/20)
    expected = -tau * math.log(1 - 10 ** (-1 / 20))
    assert expected <= found < expected + 1e-9


def test_settling_time_sees_overshoot_as_well_as_undershoot():
    starts = np.arange(0, 50e-9, 1e-9)
    amplitudes = np.ones_like(starts)
    amplitudes[10] = 1.3
    assert tone.settling_time(starts, amplitudes, 1.0, 1.0) == pytest.approx(11e-9)
    amplitudes[10] = 1 / 1.3
    assert tone.settling_time(starts, amplitudes, 1.0, 1.0) == pytest.approx(11e-9)


def test_settling_time_fails_when_never_settled():
    starts = np.arange(0, 10e-9, 1e-9)
    amplitudes = np.linspace(0.1, 0.5, len(starts))
    with pytest.raises(tone.WaveformError):
        tone.settling_time(starts, amplitudes, 1.0, 1.0)


def tanh_compression(limit):
    """Input at which limit*tanh(x/limit) has lost 1 dB, by bisection."""
    low, high = 1e-6, 10.0
    target = 10 ** (-1 / 20)
    for _ in range(200):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > target:
            low = middle
        else:
            high = middle
    return limit * math.tanh(low)


def test_compression_point_of_tanh():
    limit = 0.4
    inputs = 0.01 * 10 ** (np.arange(40) / 20)
    outputs = limit * np.tanh(inputs / limit)
    assert tone.compression_point(inputs, outputs) == pytest.approx(tanh_compression(limit), rel=0.02)


def test_compression_point_scales_with_gain():
    inputs = 0.01 * 10 ** (np.arange(40) / 20)
    outputs = 0.4 * np.tanh(inputs / 0.4)
    assert tone.compression_point(inputs, 2 * outputs) == pytest.approx(2 * tone.compression_point(inputs, outputs), rel=1e-6)


def test_compression_point_fails_on_linear_and_on_falling_inputs():
    inputs = 0.01 * 10 ** (np.arange(10) / 20)
    with pytest.raises(tone.WaveformError):
        tone.compression_point(inputs, 5 * inputs)
    with pytest.raises(tone.WaveformError):
        tone.compression_point(inputs[::-1], 5 * inputs[::-1])


def test_read_wrdata_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(tone.WaveformError):
        tone.read_wrdata(tmp_path / "absent.txt", ["time"])
    for name in ("wrdata_text_value.txt", "wrdata_short_row.txt", "wrdata_header_only.txt"):
        with pytest.raises(tone.WaveformError):
            tone.read_wrdata(CASES / name, ["time", "vod"])
    with pytest.raises(tone.WaveformError):
        tone.read_wrdata(CASES / "wrdata_good.txt", ["time", "absent"])
    assert len(tone.read_wrdata(CASES / "wrdata_good.txt", ["time", "vod"])["vod"]) == 3


# wake-up

WAKE_DEVICES = [npn.Transistor("xdut.input", "c1", "b1", "e1"), npn.Transistor("xdut.follower", "c2", "b2", "e2"),
                npn.Transistor("xdut.off", "c3", "b3", "e3")]


def wake_columns(released=20e-9, ready=80e-9, tau=6e-9, final=0.05):
    time = sampled(200e-9)
    logic = 1.2
    pd = np.where(time < released, logic, 0.0)
    ready_pin = np.where(time < ready, 0.0, logic)
    amplitude = np.where(time < released, 0.0, final * (1 - np.exp(-(time - released) / tau)))
    vod = amplitude * np.sin(2 * math.pi * FREQUENCY * time)
    idd = np.where(time < released, 1e-6, 0.026)
    idd[np.argmin(abs(time - 30e-9))] = 0.04
    return {"time": time, "vod": vod, "v(pd)": pd, "v(ready)": ready_pin, "idd": idd,
            "vce0": np.full_like(time, 0.8), "ic0": np.full_like(time, 1e-3),
            "vce1": np.full_like(time, 1.1), "ic1": np.full_like(time, 1e-3),
            "vce2": np.full_like(time, 2.4), "ic2": np.full_like(time, 1e-9)}


def test_wake_known_answer():
    figures = wake.measure(wake_columns(tau=6e-9), FREQUENCY, 0.01, 1.0)
    expected = -6e-9 * math.log(1 - 10 ** (-1 / 20)) * 1e9
    assert expected <= figures["wake_ns"] <= expected + 2.5
    assert figures["ready_ns"] == pytest.approx(60, abs=0.05)
    assert figures["tone_gain_db"] == pytest.approx(20 * math.log10(2 * 0.05 / 0.01), abs=0.05)
    assert figures["peak_idd_ma"] == pytest.approx(40, rel=1e-6)


def test_wake_slower_settling_reads_longer():
    quick = wake.measure(wake_columns(tau=4e-9), FREQUENCY, 0.01, 1.0)["wake_ns"]
    slow = wake.measure(wake_columns(tau=8e-9), FREQUENCY, 0.01, 1.0)["wake_ns"]
    assert slow > 1.8 * quick


def test_wake_stress_takes_highest_biased_vce_from_the_supply_ramp_on_in_both_orders():
    columns = wake_columns()
    time = columns["time"]
    columns["vce1"] = np.where(abs(time - 21.5e-9) < 3e-12, 2.3, 1.1)
    # before PD falls, in the supply ramp, and higher, so it counts
    columns["vce0"] = np.where(abs(time - 10e-9) < 3e-12, 3.0, 0.8)
    assert wake.wake_stress(columns, WAKE_DEVICES) == (pytest.approx(3.0), "xdut.input", pytest.approx(10e-9))
    columns["vce0"], columns["vce1"] = columns["vce1"], columns["vce0"]
    assert wake.wake_stress(columns, WAKE_DEVICES) == (pytest.approx(3.0), "xdut.follower", pytest.approx(10e-9))


def test_wake_stress_skips_a_high_vce_without_current():
    columns = wake_columns()
    # vce2 is 2.4 V throughout at 1 nA, below the 10 uA of a biased device
    assert wake.wake_stress(columns, WAKE_DEVICES)[0] == pytest.approx(1.1)


def test_wake_stress_fails_on_a_vce_without_its_current():
    columns = wake_columns()
    del columns["ic0"]
    with pytest.raises(tone.WaveformError):
        wake.wake_stress(columns, WAKE_DEVICES)


def test_wake_fails_without_ready():
    columns = wake_columns()
    columns["v(ready)"] = np.zeros_like(columns["time"])
    columns["v(ready)"][0] = 1.2
    with pytest.raises(tone.WaveformError):
        wake.measure(columns, FREQUENCY, 0.01, 1.0)


def test_wake_supply_order_run_holds_the_final_windows_after_ready():
    # PD falls at 50 ns and READY about 57 ns later, as at tt, in a run that ends at 150 ns
    columns = wake_columns(released=50e-9, ready=107e-9)
    inside = columns["time"] <= 150e-9
    columns = {name: values[inside] for name, values in columns.items()}
    assert wake.measure(columns, FREQUENCY, 0.01, 1.0)["ready_ns"] == pytest.approx(57, abs=0.05)
    late = wake_columns(released=50e-9, ready=135e-9)
    late = {name: values[late["time"] <= 150e-9] for name, values in late.items()}
    with pytest.raises(tone.WaveformError):
        wake.measure(late, FREQUENCY, 0.01, 1.0)


def test_wake_deck_adds_the_top_and_probes_every_device(signoff_settings):
    text = wake.deck(ROOT / "benches" / "wake_vdd_first.sp", WAKE_DEVICES, 3)
    lines = text.splitlines()
    assert lines[0] == "ALG Shunt VGA wake-up with VDD up 20 ns before VDDL"
    assert f".include {ROOT / 'circuits' / 'algshuntvga.spice'}" in lines
    assert f".include {ROOT / 'benches' / 'supply_order.inc'}" in lines
    assert ".param gain_code=3" in lines and "run" in lines
    assert "let vce1 = v(c2)-v(e2)" in lines and "let ic2 = @q.xdut.off.qnpn13g2[ic]" in lines
    assert [line for line in lines if line.startswith("wrdata")] == [
        "wrdata wake.txt vod v(pd) v(boost) v(clamp) v(ready) idd vce0 ic0 vce1 ic1 vce2 ic2"]
    assert [line.lower() for line in lines].count(".end") == 1 and lines[-1] == ".end"


def test_wake_deck_fails_on_an_empty_or_missing_bench(signoff_settings):
    bench = signoff_settings / "bench.sp"
    bench.write_text("")
    with pytest.raises(wake.SimulationError):
        wake.deck(bench, WAKE_DEVICES, 3)
    with pytest.raises(OSError):
        wake.deck(signoff_settings / "absent.sp", WAKE_DEVICES, 3)


# compression steps

def stepped(limit=0.4, gain=10.0, first=5e-3, steps=41, step_time=3e-9):
    time = sampled(steps * step_time)
    level = first * 10 ** (np.minimum(np.floor(time / step_time), steps - 1) / 20)
    vod = limit * np.tanh(gain * level / limit) * np.sin(2 * math.pi * FREQUENCY * time)
    return {"time": time, "vod": vod}


def test_step_amplitudes_and_compression():
    outputs = p1db.step_amplitudes(stepped(), "vod", FREQUENCY, 3e-9, 41)
    assert outputs[0] == pytest.approx(0.05, rel=0.01)
    inputs = 5e-3 * 10 ** (np.arange(41) / 20)
    # a tone through tanh is compressed a little more than tanh's own static curve
    found = tone.compression_point(inputs, outputs)
    assert 0.8 * tanh_compression(0.4) < found < 1.05 * tanh_compression(0.4)


def test_p1db_command_line(tmp_path):
    write_wrdata(tmp_path / "p1db.txt", stepped())
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "p1db.py"), "--data", str(tmp_path / "p1db.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.split("out_vppd = ")[1].split()[0])
    assert 1.6 * tanh_compression(0.4) < value < 2.1 * tanh_compression(0.4)


def test_p1db_command_line_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "p1db.py"), "--data", str(tmp_path / "none.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0


# device stress over the tone steps

def tone_steps(outputs, step_time=3e-9):
    """A 1 GHz tone whose amplitude is outputs[n] over step n."""
    time = sampled(len(outputs) * step_time)
    step = np.minimum(np.floor(time / step_time).astype(int), len(outputs) - 1)
    return {"time": time, "vod": np.asarray(outputs)[step] * np.sin(2 * math.pi * FREQUENCY * time)}


STEP_INPUTS = 5e-3 * 10 ** (np.arange(61) / 20)


def test_stress_window_ends_ten_db_past_a_hard_limit():
    # gain 10 up to a limit half a dB above step 20: compression at step 21.5, 10 dB past at 31.5
    outputs = np.minimum(10 * STEP_INPUTS[:41], 10 * STEP_INPUTS[20] * 10 ** (0.5 / 20))
    stop, compressed, full_scale = op_bench.stress_window(tone_steps(outputs), 41)
    assert stop == pytest.approx(33 * 3e-9)
    assert compressed == pytest.approx(2 * 10 * STEP_INPUTS[20] * 10 ** (0.5 / 20), rel=0.01)
    assert full_scale


def test_stress_window_ends_at_full_scale_when_that_is_higher():
    # gain 10 to step 10, then 0.25 dB per dB: compression at 11.3 steps, full scale (0.3 V) at 32.3
    outputs = 10 * STEP_INPUTS[:41] * 10 ** (-0.75 * np.maximum(np.arange(41) - 10, 0) / 20)
    stop, _, full_scale = op_bench.stress_window(tone_steps(outputs), 41)
    assert stop == pytest.approx(34 * 3e-9)
    assert full_scale


def test_stress_window_below_full_scale_uses_compression_alone():
    outputs = np.minimum(10 * STEP_INPUTS[:41], 10 * STEP_INPUTS[10] * 10 ** (0.5 / 20))
    stop, _, full_scale = op_bench.stress_window(tone_steps(outputs), 41)
    assert stop == pytest.approx(23 * 3e-9)
    assert not full_scale


def test_stress_window_too_few_steps():
    late = np.minimum(10 * STEP_INPUTS[:41], 10 * STEP_INPUTS[35])
    with pytest.raises(op_bench.TooFewSteps):
        op_bench.stress_window(tone_steps(late), 41)
    with pytest.raises(op_bench.TooFewSteps):
        op_bench.stress_window(tone_steps(10 * STEP_INPUTS[:41]), 41)


def test_stepped_run_steps_on_until_past_compression():
    # compression at step 36.5 needs 48 steps
    asked = []

    def simulate(steps):
        asked.append(steps)
        return tone_steps(np.minimum(10 * STEP_INPUTS[:steps], 10 * STEP_INPUTS[35] * 10 ** (0.5 / 20)))

    columns, steps, (stop, _, _) = op_bench.stepped_run(simulate)
    assert asked == [41, 51] and steps == 51
    assert stop == pytest.approx(48 * 3e-9)
    assert columns["time"][-1] == pytest.approx(51 * 3e-9)


def test_stepped_run_gives_up_after_its_counts():
    asked = []

    def simulate(steps):
        asked.append(steps)
        return tone_steps(10 * STEP_INPUTS[:steps])

    with pytest.raises(op_bench.TooFewSteps):
        op_bench.stepped_run(simulate)
    assert asked == list(op_bench.STEP_COUNTS)


def test_op_deck_sets_the_step_count(signoff_settings):
    devices = [npn.Transistor("xdut.a", "c1", "b1", "outp")]
    loads = [npn.Resistor("xdut.r", 2e-6)]
    lines = op_bench.deck(devices, loads, devices, 0, 51).splitlines()
    assert ".param steps=51" in lines and "tran 5p 153n 0 10p" in lines
    assert "let ib0 = @q.xdut.a.qnpn13g2[ib]" in lines and "let ir0 = @n.xdut.r.nr1[ibody]" in lines
    assert "wrdata op.txt vod iref vce0 ic0 ib0 ir0" in lines


def test_op_window_and_vce_count_only_steps_up_to_ten_db_past_compression():
    columns = stepped()
    time = columns["time"]
    devices = [npn.Transistor("xdut.a", "c1", "b1", "e1")]
    late = time > 38 * 3e-9
    columns |= {"vce0": np.where(late, 1.9, 1.0), "ic0": np.full_like(time, 1e-3)}
    stop, _, _ = op_bench.stress_window(columns, 41)
    assert stress.highest_vce(columns, devices, time <= stop)[0] == pytest.approx(1.0)


VCE_DEVICES = [npn.Transistor("xdut.a", "c1", "b1", "e1"), npn.Transistor("xdut.b", "c2", "b2", "e2"),
               npn.Transistor("xdut.c", "c3", "b3", "e3")]


def test_highest_vce_ignores_unbiased_and_picks_highest_in_both_orders():
    time = np.linspace(0, 10e-9, 101)
    columns = {"time": time, "vce0": np.full_like(time, 0.9), "ic0": np.full_like(time, 1e-3),
               "vce1": np.where(abs(time - 4e-9) < 1e-12, 1.2, 1.0), "ic1": np.full_like(time, 1e-3),
               "vce2": np.full_like(time, 2.0), "ic2": np.full_like(time, 1e-6)}
    everywhere = np.ones_like(time, bool)
    assert stress.highest_vce(columns, VCE_DEVICES, everywhere) == (
        pytest.approx(1.2), "xdut.b", pytest.approx(4e-9))
    columns["vce0"], columns["vce1"] = columns["vce1"], columns["vce0"]
    assert stress.highest_vce(columns, VCE_DEVICES, everywhere) == (
        pytest.approx(1.2), "xdut.a", pytest.approx(4e-9))
    assert stress.highest_vce(columns, VCE_DEVICES, time < 3e-9)[0] == pytest.approx(1.0)


def test_highest_vce_fails_when_nothing_is_biased_or_a_column_is_missing():
    time = np.linspace(0, 1e-9, 11)
    columns = {"time": time, "vce0": np.ones_like(time), "ic0": np.full_like(time, 1e-6)}
    with pytest.raises(tone.WaveformError):
        stress.highest_vce(columns, VCE_DEVICES[:1], np.ones_like(time, bool))
    with pytest.raises(tone.WaveformError):
        stress.highest_vce(columns, VCE_DEVICES[:2], np.ones_like(time, bool))


LOADS = [npn.Resistor("xdut.narrow", 2e-6), npn.Resistor("xdut.wide", 8e-6)]


def test_highest_density_known_answer_with_either_sign_and_both_orders():
    time = np.linspace(0, 10e-9, 101)
    # 2.88 mA in 2 um is 1.44 mA/um, and -12 mA in 8 um is 1.5 mA/um at 6 ns
    columns = {"time": time, "ir0": np.full_like(time, 2.88e-3), "ir1": np.where(abs(time - 6e-9) < 1e-12, -12e-3, 8e-3)}
    everywhere = np.ones_like(time, bool)
    assert stress.highest_density(columns, LOADS, everywhere) == (pytest.approx(1.5), "xdut.wide", pytest.approx(6e-9))
    assert stress.highest_density(columns, LOADS, time < 5e-9) == (pytest.approx(1.44), "xdut.narrow", 0.0)
    swapped = [npn.Resistor("xdut.wide", 8e-6), npn.Resistor("xdut.narrow", 2e-6)]
    columns["ir0"], columns["ir1"] = columns["ir1"], columns["ir0"]
    assert stress.highest_density(columns, swapped, everywhere)[:2] == (pytest.approx(1.5), "xdut.wide")


def test_highest_density_fails_on_missing_input():
    time = np.linspace(0, 1e-9, 11)
    columns = {"time": time, "ir0": np.full_like(time, 1e-3)}
    with pytest.raises(tone.WaveformError):
        stress.highest_density(columns, LOADS, np.ones_like(time, bool))
    with pytest.raises(tone.WaveformError):
        stress.highest_density(columns, [], np.ones_like(time, bool))
    with pytest.raises(tone.WaveformError):
        stress.highest_density(columns, LOADS[:1], np.zeros_like(time, bool))


RATIOS = {"tail": 70, "e1": 30, "outp": 60}


def test_bias_error_known_answer_in_both_orders():
    # 1 % low, 3 % high and 2 % low of 100 uA times the ratio
    currents = {"tail": 6.93e-3, "e1": 3.09e-3, "outp": 5.88e-3}
    assert stress.bias_error(currents, RATIOS, 100e-6) == (pytest.approx(3), "e1", pytest.approx(3))
    currents = {"tail": 7.21e-3, "e1": 2.97e-3, "outp": 5.88e-3}
    assert stress.bias_error(currents, RATIOS, 100e-6) == (pytest.approx(3), "tail", pytest.approx(3))
    currents = {"tail": 6.93e-3, "e1": 3.03e-3, "outp": 4.86e-3}
    assert stress.bias_error(currents, RATIOS, 100e-6) == (pytest.approx(19), "outp", pytest.approx(-19))


def test_bias_error_fails_on_a_missing_tail_or_reference():
    currents = {"tail": 7e-3, "e1": 3e-3}
    with pytest.raises(tone.WaveformError):
        stress.bias_error(currents, RATIOS, 100e-6)
    with pytest.raises(tone.WaveformError):
        stress.bias_error(currents | {"outp": 6e-3}, RATIOS, -100e-6)


def test_tail_currents_add_base_and_collector_currents_at_the_operating_point():
    devices = [npn.Transistor("xdut.a", "c", "b", "tail"), npn.Transistor("xdut.b", "c", "b", "tail"),
               npn.Transistor("xdut.c", "c", "b", "outp"), npn.Transistor("xdut.d", "c", "b", "mid")]
    columns = {"ic0": np.array([3e-3, 9.0]), "ib0": np.array([20e-6, 9.0]),
               "ic1": np.array([3.5e-3, 9.0]), "ib1": np.array([30e-6, 9.0]),
               "ic2": np.array([6e-3, 9.0]), "ib2": np.array([50e-6, 9.0]), "ic3": np.array([1e-3, 9.0])}
    found = op_bench.tail_currents(columns, devices, ["tail", "outp"])
    assert found == {"tail": pytest.approx(6.55e-3), "outp": pytest.approx(6.05e-3)}
    with pytest.raises(npn.NetlistError):
        op_bench.tail_currents(columns, devices, ["tail", "absent"])
    del columns["ib2"]
    with pytest.raises(tone.WaveformError):
        op_bench.tail_currents(columns, devices, ["outp"])


# netlist walk

NETLIST = """
.subckt pair a b c vss
xq1 c a e vss npn13G2 Nx=8
xq2 c b e vss npn13G2 Nx = 4
r1 e vss 100
.ends pair
.subckt top in1 in2 out vss
xp in1 in2 mid vss pair
xq3 out
+ mid out vss npn13G2
.ends top
"""


def test_npn_walk_names_nets_from_the_top():
    found = list(npn.transistors(npn.read_subcircuits(NETLIST), "top", "xdut", ["inp", "inn", "outp", "0"]))
    assert [(one.path, one.collector, one.base, one.emitter) for one in found] == [
        ("xdut.xp.xq1", "xdut.mid", "inp", "xdut.xp.e"),
        ("xdut.xp.xq2", "xdut.mid", "inn", "xdut.xp.e"),
        ("xdut.xq3", "outp", "xdut.mid", "outp"),
    ]
    assert found[0].current_vector == "@q.xdut.xp.xq1.qnpn13g2[ic]"


def test_npn_walk_fails_on_wrong_port_count_and_missing_cell():
    subcircuits = npn.read_subcircuits(NETLIST)
    with pytest.raises(npn.NetlistError):
        list(npn.transistors(subcircuits, "top", "xdut", ["inp", "inn"]))
    with pytest.raises(npn.NetlistError):
        list(npn.transistors(subcircuits, "absent", "xdut", []))


RESISTORS = """
.subckt load a b vss
xr1 a b vss rppd w=2u l=0.9u
xr2 a b vss rppd l=1u w = 1.5e-6
xr3 a b vss rsil w=1u l=1u
.ends load
.subckt top in out vss
xl in out vss load
xr4 out
+ vss vss rppd w=8u l=1.22u b=0
xq1 out in tail vss npn13G2
.ends top
"""


def test_resistor_walk_finds_every_rppd_with_its_width():
    found = list(npn.resistors(npn.read_subcircuits(RESISTORS), "top", "xdut", ["inp", "outp", "0"]))
    assert [(one.path, one.width) for one in found] == [
        ("xdut.xl.xr1", pytest.approx(2e-6)), ("xdut.xl.xr2", pytest.approx(1.5e-6)), ("xdut.xr4", pytest.approx(8e-6))]
    assert found[0].current_vector == "@n.xdut.xl.xr1.nr1[ibody]"


@pytest.mark.parametrize("name", ["rppd_no_width.spice", "rppd_text_width.spice", "rppd_width_without_unit.spice"])
def test_resistor_walk_fails_on_garbled_width(name):
    subcircuits = npn.read_subcircuits((CASES / name).read_text())
    with pytest.raises(npn.NetlistError):
        list(npn.resistors(subcircuits, "top", "xdut", ["inp", "outp", "0"]))


def test_spice_numbers():
    assert npn.spice_number("2u") == pytest.approx(2e-6)
    assert npn.spice_number("1.5e-6") == pytest.approx(1.5e-6)
    assert npn.spice_number("3meg") == pytest.approx(3e6)
    assert npn.spice_number("4um") == pytest.approx(4e-6)
    with pytest.raises(npn.NetlistError):
        npn.spice_number("w1")


def test_net_names_from_the_top():
    subcircuits = npn.read_subcircuits(NETLIST)
    nets = ["inp", "inn", "outp", "0"]
    assert npn.net_name(subcircuits, "top", "xdut", nets, "xdut.xp", "e") == "xdut.xp.e"
    assert npn.net_name(subcircuits, "top", "xdut", nets, "xdut.xp", "A") == "inp"
    assert npn.net_name(subcircuits, "top", "xdut", nets, "xdut", "out") == "outp"
    with pytest.raises(npn.NetlistError):
        npn.net_name(subcircuits, "top", "xdut", nets, "xdut.xp", "absent")
    with pytest.raises(npn.NetlistError):
        npn.net_name(subcircuits, "top", "xdut", nets, "xdut.xq", "e")
    with pytest.raises(npn.NetlistError):
        npn.net_name(subcircuits, "top", "xdut", nets, "xother.xp", "e")


def test_forced_base_currents_go_into_the_right_subcircuits():
    subcircuits = npn.read_subcircuits(NETLIST)
    nets = npn.base_nets(subcircuits)
    assert nets == {"pair": ["a", "b"], "top": ["mid"]}
    text = pdbase_bench.forced(NETLIST, nets)
    pair = text.split(".ends pair")[0]
    assert "iforce_0 0 a 1u" in pair and "iforce_1 0 b 1u" in pair
    assert "iforce_0 0 mid 1u" in text.split(".ends pair")[1]


def test_pdbase_highest_over_phases_in_both_orders():
    time = np.linspace(0, 600e-9, 601)
    columns = {"time": time, "vb0": np.where(time > 350e-9, 0.05, 0.01), "vb1": np.where(time > 350e-9, 0.02, 0.03)}
    assert pdbase_bench.highest(columns, ["vb0", "vb1"], ["x", "y"]) == (pytest.approx(0.05), "x", "absent")
    assert pdbase_bench.highest(columns, ["vb1", "vb0"], ["y", "x"]) == (pytest.approx(0.05), "x", "absent")


# source reflection of the noise bench's line
# these run ngspice; without it they fail, as every check that cannot run must

def test_line_reflection_is_one_third_and_turns_with_the_delay(tmp_path):
    noiseparam_bench.run(noiseparam_bench.reflection_deck(200.0, True), tmp_path, "source")
    rows = noiseparam_bench.read_table(tmp_path / "source.txt", 3)
    impedance = rows[:, 1] + 1j * rows[:, 2]
    gamma = (impedance - 100) / (impedance + 100)
    # a ladder of 70 sections holds 1/3 closely up to 3 GHz and dips a little towards its cut-off
    assert np.allclose(abs(gamma[rows[:, 0] <= 3e9]), 1 / 3, atol=0.01)
    assert np.allclose(abs(gamma), 1 / 3, atol=0.03)
    phase = np.unwrap(np.angle(gamma))
    rate = -np.polyfit(rows[:, 0], phase, 1)[0] / (2 * math.pi)
    assert rate == pytest.approx(2 * 0.9e-9, rel=0.02)


def test_matched_source_does_not_reflect(tmp_path):
    noiseparam_bench.run(noiseparam_bench.reflection_deck(100.0, False), tmp_path, "source")
    rows = noiseparam_bench.read_table(tmp_path / "source.txt", 3)
    assert np.allclose(rows[:, 1], 100, atol=1e-6) and np.allclose(rows[:, 2], 0, atol=1e-6)
