import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "noiseparam.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("noiseparam", SCRIPT)
noiseparam = importlib.util.module_from_spec(spec)
sys.modules["noiseparam"] = noiseparam
spec.loader.exec_module(noiseparam)

T0 = 290.0
TMIN_TOLERANCE = 0.02
N_TOLERANCE = 0.04
MAG_TOLERANCE = 0.01
DEG_TOLERANCE = 3.0

# noise-free data only leaves the model error of the linear drift
CLEAN = dict(tmin=0.005, n=0.015, mag=0.005, deg=1.5)
NOISY = dict(tmin=TMIN_TOLERANCE, n=N_TOLERANCE, mag=MAG_TOLERANCE, deg=DEG_TOLERANCE)


# synthetic bench

def line_reflection(freq, sections=70, delay=0.9e-9, z_line=100.0, z_source=200.0):
    """Reflection seen from the amplifier through a ladder of ideal LC T sections."""
    omega = 2 * np.pi * freq
    inductance = z_line * delay / sections
    capacitance = delay / sections / z_line
    impedance = np.full(freq.shape, z_source, dtype=complex)
    for _ in range(sections):
        impedance = impedance + 0.5j * omega * inductance
        impedance = 1 / (1 / impedance + 1j * omega * capacitance)
        impedance = impedance + 0.5j * omega * inductance
    return (impedance - z_line) / (impedance + z_line)


def matched_reflection(freq, shunt=40e-15, z_ref=100.0):
    impedance = 1 / (1 / z_ref + 2j * np.pi * freq * shunt)
    return (impedance - z_ref) / (impedance + z_ref)


def parameters_at(freq, tmin=400.0, n=0.8, mag=0.2, deg=30.0, drift=True):
    """Noise parameters with a slow linear drift about their 1 GHz values."""
    step = (np.asarray(freq) - 1e9) / 1e9 if drift else 0.0 * np.asarray(freq)
    gamma_opt = (mag + 0.01 * step) * np.exp(1j * np.radians(deg + 4.0 * step))
    return tmin * (1 + 0.04 * step), n * (1 + 0.03 * step), gamma_opt


def temperature(freq, gamma_s, **truth):
    tmin, n, gamma_opt = parameters_at(freq, **truth)
    excess = 4 * n * T0 * np.abs(gamma_s - gamma_opt) ** 2
    return tmin + excess / ((1 - np.abs(gamma_s) ** 2) * (1 - np.abs(gamma_opt) ** 2))


def noise_resistance(n, gamma_opt, z_ref=100.0):
    return z_ref * n * abs(1 + gamma_opt) ** 2 / (1 - abs(gamma_opt) ** 2)


def make_sweeps(noise_k=0.0, seed=7, start=0.5e9, stop=6e9, step=10e6, **truth):
    rng = np.random.default_rng(seed)
    freq = np.arange(start, stop + step / 2, step)
    sweeps = []
    for gamma in (matched_reflection(freq), line_reflection(freq)):
        te = temperature(freq, gamma, **truth) + noise_k * rng.standard_normal(freq.size)
        sweeps.append(noiseparam.Sweep(freq=freq, te=te, gamma=gamma))
    return sweeps


def linear_form_sweeps(x1, x2, x3, deg, step=10e6):
    """Sweeps built straight from X1, X2 and X3, for sets that no physical two-port gives."""
    freq = np.arange(0.5e9, 6e9 + step / 2, step)
    sweeps = []
    for gamma in (matched_reflection(freq), line_reflection(freq)):
        swing = np.abs(gamma) * np.cos(np.angle(gamma) - np.radians(deg))
        te = (x1 + x2 * np.abs(gamma) ** 2 + x3 * swing) / (1 - np.abs(gamma) ** 2)
        sweeps.append(noiseparam.Sweep(freq=freq, te=te, gamma=gamma))
    return sweeps


def write_sweep(path, sweep):
    with open(path, "w") as handle:
        handle.write("freq_hz,te_k,gamma_s_re,gamma_s_im\n")
        for freq, te, gamma in zip(sweep.freq, sweep.te, sweep.gamma):
            handle.write(f"{freq:.9g},{te:.9g},{gamma.real:.9g},{gamma.imag:.9g}\n")
    return path


def write_pair(folder, sweeps):
    return (write_sweep(folder / "matched.csv", sweeps[0]),
            write_sweep(folder / "mismatched.csv", sweeps[1]))


def run(*args):
    command = [sys.executable, str(SCRIPT), *[str(arg) for arg in args]]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def parse(stdout):
    lines = stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["tmin_k", "n", "gamma_opt_mag", "gamma_opt_deg", "rn_ohm"]
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def angle_apart(first_deg, second_deg):
    return abs((first_deg - second_deg + 180.0) % 360.0 - 180.0)


def check_close(result, at, tolerance=NOISY, **truth):
    tmin, n, gamma_opt = parameters_at(at, **truth)
    assert result.tmin_k == pytest.approx(tmin, rel=tolerance["tmin"])
    assert result.n == pytest.approx(n, rel=tolerance["n"])
    assert result.gamma_opt_mag == pytest.approx(abs(gamma_opt), abs=tolerance["mag"])
    assert angle_apart(result.gamma_opt_deg, math.degrees(np.angle(gamma_opt))) < tolerance["deg"]


def assert_fails(process, fragment):
    assert process.returncode != 0
    assert process.stdout == ""
    reason = process.stderr.strip()
    assert len(reason.splitlines()) == 1, reason
    assert fragment in reason, reason


# recovery

@pytest.mark.parametrize("at", [0.5e9, 0.7e9, 1e9, 3e9, 5.8e9, 6e9])
def test_recovers_parameters_across_band(at):
    matched, mismatched = make_sweeps()
    result = noiseparam.extract(matched, mismatched, at)
    check_close(result, at, CLEAN)
    assert result.held_at == ()


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
@pytest.mark.parametrize("at", [1e9, 3e9])
def test_recovers_parameters_with_noise(seed, at):
    matched, mismatched = make_sweeps(noise_k=3.0, seed=seed)
    check_close(noiseparam.extract(matched, mismatched, at), at)


def test_command_line_prints_parameters(tmp_path):
    matched, mismatched = write_pair(tmp_path, make_sweeps(noise_k=3.0, seed=11))
    process = run(matched, mismatched, "--at", "1e9")
    assert process.returncode == 0, process.stderr
    figures = parse(process.stdout)
    assert figures["tmin_k"] == pytest.approx(400.0, rel=TMIN_TOLERANCE)
    assert figures["n"] == pytest.approx(0.8, rel=N_TOLERANCE)
    assert figures["gamma_opt_mag"] == pytest.approx(0.2, abs=MAG_TOLERANCE)
    assert angle_apart(figures["gamma_opt_deg"], 30.0) < DEG_TOLERANCE


@pytest.mark.parametrize("mag, deg", [(0.3, 70.0), (0.3, -70.0), (0.4, 110.0)])
def test_recovers_n_off_axis(tmp_path, mag, deg):
    truth = dict(mag=mag, deg=deg)
    matched, mismatched = write_pair(tmp_path, make_sweeps(noise_k=3.0, seed=5, **truth))
    process = run(matched, mismatched, "--at", "1e9")
    assert process.returncode == 0, process.stderr
    figures = parse(process.stdout)
    _, n, gamma_opt = parameters_at(1e9, **truth)

    # at 70 degrees rn/100 is 1.42 times n
    assert figures["n"] == pytest.approx(n, rel=0.02)
    assert figures["rn_ohm"] == pytest.approx(noise_resistance(n, gamma_opt), rel=0.02)
    assert figures["gamma_opt_mag"] == pytest.approx(abs(gamma_opt), abs=MAG_TOLERANCE)
    assert angle_apart(figures["gamma_opt_deg"], math.degrees(np.angle(gamma_opt))) < DEG_TOLERANCE


def test_sweep_with_log_spacing():
    freq = np.geomspace(0.5e9, 6e9, 800)
    matched = noiseparam.Sweep(freq, temperature(freq, matched_reflection(freq)), matched_reflection(freq))
    mismatched = noiseparam.Sweep(freq, temperature(freq, line_reflection(freq)), line_reflection(freq))
    check_close(noiseparam.extract(matched, mismatched, 2e9), 2e9, CLEAN)


# factor of 2 and flipped phase

def test_doubled_tmin_is_caught(tmp_path):
    matched, mismatched = write_pair(tmp_path, make_sweeps(noise_k=3.0, tmin=800.0))
    process = run(matched, mismatched, "--at", "1e9")
    assert process.returncode == 0, process.stderr
    tmin = parse(process.stdout)["tmin_k"]
    assert abs(tmin - 400.0) > TMIN_TOLERANCE * 400.0
    assert tmin == pytest.approx(800.0, rel=TMIN_TOLERANCE)


def test_doubled_tmin_past_bound_is_caught(tmp_path):
    matched, mismatched = write_pair(tmp_path, make_sweeps(noise_k=3.0, tmin=800.0, n=0.5))
    assert_fails(run(matched, mismatched, "--at", "1e9"), "tmin <= 4*n*t0")


@pytest.mark.parametrize("deg", [210.0, -30.0])
def test_flipped_phase_is_caught(tmp_path, deg):
    matched, mismatched = write_pair(tmp_path, make_sweeps(noise_k=3.0, deg=deg))
    process = run(matched, mismatched, "--at", "1e9")
    assert process.returncode == 0, process.stderr
    found = parse(process.stdout)["gamma_opt_deg"]
    assert angle_apart(found, deg) < DEG_TOLERANCE
    assert angle_apart(found, 30.0) > 10 * DEG_TOLERANCE


# damaged files

@pytest.mark.parametrize("name, fragment", [
    ("noiseparam_truncated.csv", "no line end"),
    ("noiseparam_short_row.csv", "line 6 has 3 fields"),
    ("noiseparam_text_value.csv", "line 8 holds a value that is not a number"),
    ("noiseparam_nan.csv", "line 5 holds a NaN"),
    ("noiseparam_wrong_header.csv", "header"),
    ("noiseparam_too_short.csv", "3 data rows"),
])
@pytest.mark.parametrize("slot", [0, 1])
def test_damaged_file_fails(tmp_path, name, fragment, slot):
    files = list(write_pair(tmp_path, make_sweeps()))
    files[slot] = CASES / name
    assert_fails(run(*files, "--at", "1e9"), fragment)


def test_sweep_cut_mid_line_fails(tmp_path):
    matched, mismatched = write_pair(tmp_path, make_sweeps())
    text = mismatched.read_text()
    middle = text.index("\n", len(text) // 2) + 1

    # cut after the second field
    cut = text.index(",", text.index(",", middle) + 1)
    mismatched.write_text(text[:cut] + "\n")
    assert_fails(run(matched, mismatched, "--at", "1e9"), "fields")

    # cut inside the last field
    cut = text.index("\n", middle) - 2
    mismatched.write_text(text[:cut])
    assert_fails(run(matched, mismatched, "--at", "1e9"), "no line end")


def test_missing_file_fails(tmp_path):
    matched, _ = write_pair(tmp_path, make_sweeps())
    assert_fails(run(matched, tmp_path / "absent.csv", "--at", "1e9"), "cannot read")


def test_empty_file_fails(tmp_path):
    matched, mismatched = write_pair(tmp_path, make_sweeps())
    mismatched.write_text("")
    assert_fails(run(matched, mismatched, "--at", "1e9"), "empty")


def test_missing_option_is_one_line(tmp_path):
    matched, mismatched = write_pair(tmp_path, make_sweeps())
    assert_fails(run(matched, mismatched), "--at")


@pytest.mark.parametrize("at", ["0.2e9", "7e9", "nan"])
def test_frequency_outside_data_fails(tmp_path, at):
    matched, mismatched = write_pair(tmp_path, make_sweeps())
    assert_fails(run(matched, mismatched, "--at", at), "--at")


# source phase coverage

def test_less_than_two_turns_fails(tmp_path):
    sweeps = make_sweeps(start=0.5e9, stop=1.5e9)
    with pytest.raises(noiseparam.ExtractionError, match="turns"):
        noiseparam.extract(*sweeps, 1e9)
    matched, mismatched = write_pair(tmp_path, sweeps)
    assert_fails(run(matched, mismatched, "--at", "1e9"), "turns")


def test_just_over_two_turns_passes():
    check_close(noiseparam.extract(*make_sweeps(start=0.5e9, stop=1.7e9), 1e9), 1e9, CLEAN)


def test_coarse_sweep_fails(tmp_path):
    matched, mismatched = write_pair(tmp_path, make_sweeps(step=200e6))
    assert_fails(run(matched, mismatched, "--at", "1e9"), "quarter turn")


def test_swapped_files_fail(tmp_path):
    matched, mismatched = write_pair(tmp_path, make_sweeps())
    assert_fails(run(mismatched, matched, "--at", "1e9"), "swapped")


# bounds

@pytest.mark.parametrize("truth, fragment", [
    (dict(tmin=800.0, n=0.5), "tmin <= 4*n*t0"),
    (dict(tmin=-150.0, n=0.5), "tmin >= 0"),
    (dict(n=-0.3), "n >= 0"),
])
def test_unphysical_parameters_fail(tmp_path, truth, fragment):
    matched, mismatched = write_pair(tmp_path, make_sweeps(noise_k=3.0, **truth))
    assert_fails(run(matched, mismatched, "--at", "1e9"), fragment)


def test_swing_deeper_than_level_fails(tmp_path):
    matched, mismatched = write_pair(tmp_path, linear_form_sweeps(300.0, -200.0, -150.0, 30.0))
    assert_fails(run(matched, mismatched, "--at", "1e9"), "|gamma_opt| < 1")


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5, 6])
def test_fit_on_bound_within_noise_is_kept(seed):
    truth = dict(tmin=4 * T0 * 0.5, n=0.5, drift=False)
    result = noiseparam.extract(*make_sweeps(noise_k=3.0, seed=seed, **truth), 1e9)
    check_close(result, 1e9, **truth)
    assert result.tmin_k <= 4 * T0 * result.n * (1 + 1e-9)
