import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
ROUGH = CASES / "model_rough.params"


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def compile_top(folder, top, sources):
    compiled = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(compiled), *map(str, sources),
                    str(CELL_MODELS / "sg13g2_stdcell.v"), str(CELL_MODELS / "sg13g2_udp.v")],
                   check=True, capture_output=True, text=True)
    return compiled


def printed(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(found) == 1, output
    return float(found[0])


@pytest.fixture(scope="module")
def tone(tmp_path_factory):
    compiled = compile_top(tmp_path_factory.mktemp("tone"), "tone_tb",
                           [ROOT / "model/algshuntvga_model.sv", ROOT / "model/tone_tb.sv", ROOT / "rtl/sequencer.sv"])

    def run(parameters=ROUGH, code=3, amplitude=0.01, frequency=1e9):
        done = subprocess.run(["vvp", "-n", str(compiled), f"+params={parameters}", f"+code={code}",
                               f"+amplitude={amplitude:g}", f"+frequency={frequency:g}", "+seed=1"],
                              capture_output=True, text=True)
        return done
    return run


def gain_and_wake(done):
    assert done.returncode == 0, done.stdout + done.stderr
    return printed(done.stdout, "model_gain_db"), printed(done.stdout, "model_wake_ns")


@pytest.mark.parametrize("code", [0, 3])
def test_gain_per_code_at_low_frequency(tone, code):
    gain, _ = gain_and_wake(tone(code=code, frequency=1e8))
    assert gain == pytest.approx(read_parameters(ROUGH)[f"gain_db_{code}"], abs=0.05)


def test_gain_at_the_first_pole(tone):
    parameters = read_parameters(ROUGH)
    first, second, zero = parameters["pole1_ghz_3"], parameters["pole2_ghz_3"], parameters["zero_ghz_3"]
    expected = (parameters["gain_db_3"] - 10 * math.log10(2) - 10 * math.log10(1 + (first / second) ** 2)
                + 10 * math.log10(1 + (first / zero) ** 2))
    gain, _ = gain_and_wake(tone(frequency=first * 1e9))
    assert gain == pytest.approx(expected, abs=0.1)


def test_compression_follows_tanh(tone):
    parameters = read_parameters(ROUGH)
    amplitude, vsat = 0.2, parameters["vsat_v"]
    linear = amplitude * 10 ** (parameters["gain_db_3"] / 20) / 2
    phase = 2 * np.pi * np.arange(4096) / 4096
    output = vsat * np.tanh(linear * np.sin(phase) / vsat)
    fundamental = 2 * abs(np.dot(output, np.sin(phase))) / len(phase)
    gain, _ = gain_and_wake(tone(amplitude=amplitude, frequency=1e8))
    assert gain == pytest.approx(20 * math.log10(2 * fundamental / amplitude), abs=0.05)
    assert gain < parameters["gain_db_3"] - 2


def test_wake_follows_clamp_release(tone):
    # the 12th rising edge after PD falls at 10 ns crosses at 67.475 ns
    _, wake = gain_and_wake(tone())
    assert 57.5 < wake <= 59


def test_wake_follows_slow_bias(tone, tmp_path):
    slow = tmp_path / "slow.params"
    slow.write_text(ROUGH.read_text().replace("bias_tau_ns 3", "bias_tau_ns 30"))
    # the envelope 1 - exp(-t / 30 ns) reaches 1 dB below its mean over the fit (110 to 190 ns after PD
    # falls) well after the clamp's release
    tau = 30.0
    fitted = 1 - tau / 80 * (math.exp(-110 / tau) - math.exp(-190 / tau))
    expected = -tau * math.log(1 - 10 ** (-1 / 20) * fitted)
    _, wake = gain_and_wake(tone(parameters=slow))
    assert wake == pytest.approx(expected, abs=1.5)


@pytest.mark.parametrize("case", ["missing_name", "unknown_name", "text_value", "point_value", "duplicate_name",
                                  "zero_pole"])
def test_bad_parameter_file_stops_the_run(tone, case):
    done = tone(parameters=CASES / f"model_{case}.params")
    assert done.returncode != 0
    assert "model:" in done.stdout + done.stderr
    assert "model_gain_db" not in done.stdout


def test_missing_parameter_file_stops_the_run(tone, tmp_path):
    done = tone(parameters=tmp_path / "absent.params")
    assert done.returncode != 0
    assert "model_gain_db" not in done.stdout


def test_noise_density_and_levels(tmp_path):
    compiled = compile_top(tmp_path, "model_noise_tb",
                           [ROOT / "model/algshuntvga_model.sv", CASES / "model_noise_tb.sv"])
    parameters = read_parameters(CASES / "model_levels.params")
    done = subprocess.run(["vvp", "-n", str(compiled), f"+params={CASES / 'model_levels.params'}", "+seed=3"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    output = done.stdout

    # noise of two real poles over (pi / 2) f1 f2 / (f1 + f2), referred to the emf
    first, second = parameters["pole1_ghz_3"] * 1e9, parameters["pole2_ghz_3"] * 1e9
    bandwidth = math.pi / 2 * first * second / (first + second)
    gain = 10 ** (parameters["gain_db_3"] / 20) / 2
    expected = parameters["noise_nv"] * 1e-9 * gain * math.sqrt(bandwidth)
    assert printed(output, "noise_rms_v") == pytest.approx(expected, rel=0.03)

    assert printed(output, "common_v") == pytest.approx(parameters["out_cm_v"], abs=1e-6)
    for name in ["power_down_p_v", "power_down_n_v", "released_p_v", "released_n_v"]:
        assert printed(output, name) == pytest.approx(parameters["out_pd_v"], abs=1e-12)
