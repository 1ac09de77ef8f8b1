import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import sweep  # noqa: E402
from sweep import SweepError, bandwidth, compression, output_vppd, printed  # noqa: E402


def test_bandwidth_of_one_pole():
    frequency = np.logspace(8, 10, 41)
    gain = 20 - 10 * np.log10(1 + (frequency / 2e9) ** 2)
    assert bandwidth(frequency, gain) == pytest.approx(2e9, rel=0.02)


def test_bandwidth_beyond_the_sweep():
    frequency = np.logspace(8, 10, 21)
    assert bandwidth(frequency, np.full(21, 20.0)) is None


def test_compression_of_tanh():
    # the fundamental of vsat tanh(a sin / vsat) falls 1 dB below a at a = 0.6 vsat, as computed here
    vsat, gain = 0.9, 10.0
    amplitude = 1e-3 * 10 ** (np.arange(0, 67, 1) / 20)
    phase = 2 * np.pi * np.arange(2048) / 2048
    linear = amplitude * 10 ** (gain / 20) / 2
    outputs = [2 * abs(np.dot(vsat * np.tanh(peak * np.sin(phase) / vsat), np.sin(phase))) / len(phase)
               for peak in linear]
    gains = 20 * np.log10(2 * np.array(outputs) / amplitude)
    dense = np.linspace(0.3, 1.0, 7001) * vsat
    fundamental = [2 * abs(np.dot(vsat * np.tanh(peak * np.sin(phase) / vsat), np.sin(phase))) / len(phase)
                   for peak in dense]
    point = dense[np.nonzero(20 * np.log10(np.array(fundamental) / dense) <= -1)[0][0]]
    found, gain_at = compression(amplitude, gains)
    assert found * 10 ** (gain / 20) / 2 == pytest.approx(point, rel=0.02)
    assert gain_at == pytest.approx(gain - 1, abs=0.01)


def test_compression_not_reached():
    assert compression(np.array([1e-3, 1e-2]), np.array([20.0, 19.9])) is None


def test_output_swing():
    # 0.1 V of emf peak at 20 dB gives 0.5 V of differential peak, 1 Vppd
    assert output_vppd(0.1, 20.0) == pytest.approx(1.0)


def test_printed_reads_the_gain():
    assert printed("model_gain_db = 21.75\nmodel_wake_ns = 58\n", "model_gain_db") == 21.75


@pytest.mark.parametrize("output", ["model_wake_ns = 58\n", "model_gain_db = nan\n", "model_gain_db = x\n",
                                    "model_gain_db = 1\nmodel_gain_db = 2\n"])
def test_printed_fails_on_a_missing_or_garbled_gain(output):
    with pytest.raises(SweepError):
        printed(output, "model_gain_db")


def test_table_records_a_miss():
    flat = {code: np.full(len(sweep.FREQUENCIES), 3.0 + 6 * code) for code in sweep.CODES}
    flat[3] = flat[3] - 4.0
    squeezed = {code: 3.0 + 6 * code - 0.5 * np.arange(len(sweep.AMPLITUDES)) for code in sweep.CODES}
    text = sweep.table({"frequency": flat, "amplitude": squeezed}, "model/tt.params")
    assert "make sweep" in text and "generated" in text and "model/tt.params" in text
    assert "| Lowest gain at code 11, 100 MHz to 3 GHz | ≥ 18 dB | 17.00 dB | **missed** |" in text
    assert "| Gain step error at 1 GHz | ≤ 1 dB | 4.00 dB | **missed** |" in text
    assert math.isfinite(float(text.split("| 00 | ")[1].split(" dB")[0]))
