import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import noiseparam_bench  # noqa: E402
from spice_run import run  # noqa: E402

BOLTZMANN, T0, Z0 = 1.380649e-23, 290.0, 100.0
NOISE_BENCH = ROOT / "benches" / "noise.sp"

# resistive two-port, per side and across the input pair
ACROSS, SERIES, SHUNT = 400.0, 10.0, 60.0


def lone_resistor_deck(circuit_temp, source, control):
    """A 100 ohm source resistor into a noiseless probe, so that all output noise is its own."""
    return (f"lone source resistor\n.options temp={circuit_temp}\n{source}"
            f"eprobe outp 0 p 0 1\nvprobe outn 0 0\n{control}.end\n")


def noise_bench_parts():
    """The source lines and the control block of benches/noise.sp."""
    text = NOISE_BENCH.read_text()
    source = [line for line in text.splitlines() if line.startswith(("vsig ", "rsource "))]
    assert len(source) == 2
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return "\n".join(source) + "\n", control + "\n"


def printed(output, name):
    values = [float(line.split(" = ")[1]) for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(values) == 1, output
    return values[0]


# source temperature

@pytest.mark.parametrize("circuit_temp", [-20, 27, 100])
@pytest.mark.parametrize("instance_temp, kelvin", [("-10.15", 290.0), ("16.85", 317.0)])
def test_noise_bench_reads_its_source(tmp_path, circuit_temp, instance_temp, kelvin):
    source, control = noise_bench_parts()
    assert "temp=-10.15" in source
    deck = lone_resistor_deck(circuit_temp, source.replace("temp=-10.15", f"temp={instance_temp}"), control)
    output = run(deck, tmp_path, "lone")
    assert printed(output, "source_k") == pytest.approx(kelvin, abs=0.01)
    assert printed(output, "nf_db") == pytest.approx(10 * math.log10(kelvin / T0), abs=1e-4)


@pytest.mark.parametrize("circuit_temp", [-20, 27, 100])
@pytest.mark.parametrize("instance_temp, kelvin", [("-10.15", 290.0), ("16.85", 317.0)])
def test_noiseparam_bench_reads_its_source(tmp_path, circuit_temp, instance_temp, kelvin):
    header = f"lone source resistor\n.options temp={circuit_temp}\n"
    deck = noiseparam_bench.noise_deck(header, "eprobe outp 0 p 0 1\nvprobe outn 0 0\n", 100.0, False)
    assert "temp=-10.15" in deck
    run(deck.replace("temp=-10.15", f"temp={instance_temp}"), tmp_path, "noise")
    noise = noiseparam_bench.read_table(tmp_path / "noise.txt", 4)
    assert np.allclose(noiseparam_bench.source_temperature(noise, 100.0), kelvin, atol=0.01)


def test_source_temperature_takes_rsource_share_only():
    # 4 uV/rtHz at the output from rsource of 6 uV/rtHz in all, gain 2
    share = np.array([[1e9, 3e-6, 6e-6, 4e-6]])
    expected = (2e-6) ** 2 / (4 * BOLTZMANN * 200.0)
    assert noiseparam_bench.source_temperature(share, 200.0)[0] == pytest.approx(expected, rel=1e-12)


def test_garbled_noise_table_fails(tmp_path):
    path = tmp_path / "noise.txt"
    rows = ["frequency inoise_spectrum onoise_spectrum onoise_rsource"]
    rows += [f"{1e9 + index} 1e-9 2e-9 1e-9" for index in range(noiseparam_bench.POINTS)]
    rows[7] = f"{1e9 + 6} nan 2e-9 1e-9"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(noiseparam_bench.SimulationError, match="NaN"):
        noiseparam_bench.read_table(path, 4)
    path.write_text("\n".join(rows[:100]) + "\n")
    with pytest.raises(noiseparam_bench.SimulationError, match="rows"):
        noiseparam_bench.read_table(path, 4)


# passive two-port at T0

def passive_noise_parameters():
    """Tmin, N, Rn, Gopt and Te of a matched source for the resistive two-port, from its own Y at T0."""
    # differential equivalent: ACROSS at the input, 2*SERIES through, 2*SHUNT at the output
    across, series, shunt = 1 / ACROSS, 1 / (2 * SERIES), 1 / (2 * SHUNT)
    admittance = np.array([[across + series, -series], [-series, series + shunt]])

    # Bosma: a passive network at T0 has the noise current correlation 4*k*T0*Re(Y)
    correlation_y = 4 * BOLTZMANN * T0 * admittance.real
    chain = np.array([[0, -1 / admittance[1, 0]], [1, -admittance[0, 0] / admittance[1, 0]]])
    correlation = chain @ correlation_y @ chain.conj().T
    rn = correlation[0, 0].real / (4 * BOLTZMANN * T0)
    y_cor = correlation[1, 0] / correlation[0, 0]
    g_u = (correlation[1, 1].real - abs(y_cor) ** 2 * correlation[0, 0].real) / (4 * BOLTZMANN * T0)
    y_opt = math.sqrt(g_u / rn + y_cor.real ** 2) - 1j * y_cor.imag
    f_min = 1 + 2 * rn * (y_opt.real + y_cor.real)
    gamma_opt = (1 / Z0 - y_opt) / (1 / Z0 + y_opt)

    # and F = 1/Ga from a matched source
    output = admittance[1, 1] - admittance[0, 1] * admittance[1, 0] / (admittance[0, 0] + 1 / Z0)
    available_gain = abs(admittance[1, 0] / (admittance[0, 0] + 1 / Z0)) ** 2 / (output.real * Z0)
    return (f_min - 1) * T0, rn * y_opt.real, rn, gamma_opt, (1 / available_gain - 1) * T0


def passive_header():
    """Balun and the bench's load without its noise, every resistor at 290 K."""
    load = (ROOT / "benches" / "load.inc").read_text().splitlines()
    quiet = [line + " noisy=0" if line.startswith("rload ") else line for line in load]
    assert sum(line.startswith("rload ") for line in load) == 1
    return ("resistive two-port at 290 K\n.options temp=16.85\n"
            f".include {ROOT / 'benches' / 'balun.inc'}\n" + "\n".join(quiet) + "\n")


PASSIVE = (f"racross inp inn {ACROSS:g}\nrseriesp inp outp {SERIES:g}\nrseriesn inn outn {SERIES:g}\n"
           f"rshuntp outp 0 {SHUNT:g}\nrshuntn outn 0 {SHUNT:g}\n")


def test_passive_two_port_known_answer(tmp_path):
    tmin, n, rn, gamma_opt, te_matched = passive_noise_parameters()
    assert abs(gamma_opt) > 0.2

    figures = noiseparam_bench.measure(tmp_path, passive_header(), PASSIVE)
    table = np.loadtxt(tmp_path / "matched.csv", delimiter=",", skiprows=1)
    assert np.interp(1e9, table[:, 0], table[:, 1]) == pytest.approx(te_matched, rel=0.005)

    assert figures["source_k"] == pytest.approx(T0, abs=0.5)
    assert figures["tmin_k"] == pytest.approx(tmin, rel=0.02)
    assert figures["n"] == pytest.approx(n, rel=0.05)
    assert figures["rn_ohm"] == pytest.approx(rn, rel=0.05)
    found = figures["gamma_opt_mag"] * np.exp(1j * math.radians(figures["gamma_opt_deg"]))
    assert abs(found - gamma_opt) < 0.02
    nf_excess = 10 * math.log10((1 + te_matched / T0) / (1 + tmin / T0))
    assert figures["nf_excess_db"] == pytest.approx(nf_excess, abs=0.05)
