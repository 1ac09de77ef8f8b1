import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

from eyes import EyeError, measure, read_record, table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UI_PS, STEP_PS, START_PS = 1000 / 6, 2.0, 150000.0


def write_record(path, amplitude, delay_ps, edge_ps, jitter_ps, bits=2000, sign=1.0, seed=5):
    """An NRZ record of random bits with linear edges, each crossing zero delay +- jitter after its boundary."""
    generator = np.random.default_rng(seed)
    sent = generator.integers(0, 2, bits + 2)
    shifts = jitter_ps * generator.choice([-1.0, 1.0], bits + 2)
    levels = 2.0 * sent - 1.0
    first = int(round(START_PS / UI_PS))
    time = START_PS + STEP_PS * np.arange(int(round(bits * UI_PS / STEP_PS)))

    # the nearest delayed boundary k ramps from bit k - 1 to bit k
    nearest = np.rint((time - delay_ps) / UI_PS).astype(int) - first
    boundary = (nearest + first) * UI_PS + delay_ps + shifts[nearest]
    ramp = np.clip((time - boundary) / edge_ps + 0.5, 0.0, 1.0)
    voltage = levels[nearest - 1] + (levels[nearest] - levels[nearest - 1]) * ramp
    slot = np.floor(time / UI_PS + 1e-9).astype(int) - first

    lines = ["# synthetic eye record", "# code 3", "# seed 4", "# amplitude_v 0.05", f"# bits {bits}",
             f"# ui_ps {UI_PS:.10g}", f"# edge_ps {edge_ps:g}", "# pd_fall_ps 10000", f"# start_ps {START_PS:g}",
             f"# step_ps {STEP_PS:g}"]
    lines += [f"{sign * amplitude * value:.6f} {sent[index]}" for index, value in zip(slot, voltage)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_eye(tmp_path):
    record = read_record(write_record(tmp_path / "known.txt", 0.1, 30.0, 40.0, 20.0))
    eye = measure(record)
    assert eye.height_v == pytest.approx(0.2, abs=1e-3)
    assert eye.width_ui == pytest.approx(1 - 2 * 20.0 / UI_PS, abs=0.005)


def test_output_ahead_of_the_source(tmp_path):
    record = read_record(write_record(tmp_path / "ahead.txt", 0.1, -10.0, 40.0, 20.0))
    eye = measure(record)
    assert eye.height_v == pytest.approx(0.2, abs=1e-3)
    assert eye.width_ui == pytest.approx(1 - 2 * 20.0 / UI_PS, abs=0.005)
    assert eye.lag < 0


def test_wider_jitter_closes_the_eye_further(tmp_path):
    narrow = measure(read_record(write_record(tmp_path / "narrow.txt", 0.1, 30.0, 40.0, 10.0)))
    wide = measure(read_record(write_record(tmp_path / "wide.txt", 0.1, 30.0, 40.0, 40.0)))
    assert wide.width_ui == pytest.approx(narrow.width_ui - 60.0 / UI_PS, abs=0.005)


def test_inverted_output_fails(tmp_path):
    record = read_record(write_record(tmp_path / "inverted.txt", 0.1, 30.0, 40.0, 20.0, sign=-1.0))
    with pytest.raises(EyeError, match="inverted"):
        measure(record)


def test_table_names_the_run(tmp_path):
    record = read_record(write_record(tmp_path / "known.txt", 0.1, 30.0, 40.0, 20.0))
    text = table([record], [measure(record)], "model/tt.params")
    assert "make eyes" in text and "model/tt.params" in text and "generated" in text
    assert "| 11 | 4 | 200.0 |" in text


@pytest.mark.parametrize("case", ["eye_short.txt", "eye_text_voltage.txt", "eye_bad_bit.txt",
                                  "eye_no_unit_interval.txt", "absent.txt"])
def test_garbled_record_fails(case):
    with pytest.raises(EyeError):
        read_record(CASES / case)
