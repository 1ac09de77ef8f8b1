#!/usr/bin/env python3
"""Parameters of the real-number model from block runs, and the model against the whole chain."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from logic_bench import BenchError, simulate
from p1db import step_amplitudes
from spice_run import ROOT, SimulationError, preamble, run, setting
from tone import WaveformError, compression_point, read_wrdata, tone_amplitude

CODES = (0, 1, 2, 3)
FIT_START, FIT_STOP = 100e6, 10e9
TONE_FREQUENCY, TONE_AMPLITUDE = 1e9, 0.01
CLOCK_PERIOD = 5e-9
STEP_FIRST, STEP_DB, STEP_TIME, STEPS = 20e-3, 1.0, 3e-9, 20
BIAS_TOLERANCE = 0.02
BIAS_START, BIAS_STOP = 40e-9, 100e-9
MODEL_SOURCES = ["model/algshuntvga_model.sv", "model/tone_tb.sv", "rtl/sequencer.sv"]

# the woken macro's control lines at the blocks, as the level shifter drives them
BLOCK_CONTROLS = """vdd vdd 0 {vdd}
venable enablesrc 0 {vdd}
vdisable disablesrc 0 0
renable enablesrc en 1k
rdisable disablesrc en_b 1k
vclampline clampsrc 0 {vdd*(1-clamp_on)}
rclampline clampsrc clp_b 1k
vswitch1 s1src 0 {vdd*(gain_code > 0.5)}
vswitch2 s2src 0 {vdd*(gain_code > 1.5)}
vswitch3 s3src 0 {vdd*(gain_code > 2.5)}
rswitch1 s1src s1 1k
rswitch2 s2src s2 1k
rswitch3 s3src s3 1k
xbias iref bias en en_b 0 0 vdd 0 bias_distributor
"""
INPUT_STAGE = "xin inp inn c1p c1n bias en_b vdd 0 input_stage\n"
GAIN_STAGE = "xgain c1p c1n c2p c2n s1 s2 s3 en bias en_b vdd 0 gain_stage\n"
OUTPUT_BUFFER = "xout c2p c2n outp outn clp_b bias en_b vdd 0 output_buffer\n"
CHAIN = "xdut inp inn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga\n"
WRITE = "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"


class ModelError(Exception):
    pass


def sequencer_edge(name):
    """An edge count of the sequencer, as its RTL sets it."""
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    found = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    if not found:
        raise ModelError(f"rtl/sequencer.sv sets no {name}")
    return int(found.group(1))


# decks

def block_header(title, includes):
    return (preamble(title, ["benches/balun.inc", "benches/iref.inc"] + includes)
            + ".param gain_code=3 clamp_on=0\n" + BLOCK_CONTROLS)


def per_code(analysis, vectors, name):
    """Control lines that run analysis at every code and write the vectors to name_CODE.txt."""
    lines = []
    for code in CODES:
        lines += [f"alterparam gain_code={code}", "reset", analysis]
        lets = []
        for vector, expression in vectors.items():
            lines += [f"let {vector}_re = real({expression})", f"let {vector}_im = imag({expression})"]
            lets += [f"{vector}_re", f"{vector}_im"]
        lines.append(f"wrdata {name}_{code}.txt {' '.join(lets)}")
    return "\n".join(lines) + "\n"


def input_deck():
    """Input stage from the 100 ohm source, loaded by the gain stage, then its .noise at code 3."""
    # ngspice-45 makes a resistor with an instance temp noisy at temp + tnom
    # (300.15 K) at any circuit temperature, so -10.15 gives 290 K
    return (block_header("ALG Shunt VGA model, input stage loaded by the gain stage", [])
            + "vsig src 0 dc 0 ac 1\nrsource src p 100 temp=-10.15\n" + INPUT_STAGE + GAIN_STAGE
            + ".control\n" + WRITE
            + f"noise v(c1p,c1n) vsig lin 1 {TONE_FREQUENCY:g} {TONE_FREQUENCY:g} 1\nsetplot noise1\n"
            + "let source_k = (onoise_rsource*inoise_spectrum/onoise_spectrum)^2/(4*1.380649e-23*100)\n"
            + "print inoise_spectrum source_k\n"
            + per_code(f"ac dec 20 {FIT_START:g} 20g", {"h": "v(c1p)-v(c1n)"}, "input") + ".endc\n")


def output_deck():
    """Gain stage behind the input stage into the output buffer and the next stage's input."""
    return (block_header("ALG Shunt VGA model, gain stage and output buffer loaded by the next stage",
                         ["benches/load.inc"])
            + "vsig src 0 dc 0 ac 1\nrsource src p 100\n" + INPUT_STAGE + GAIN_STAGE + OUTPUT_BUFFER
            + ".control\n" + WRITE
            + per_code(f"ac dec 20 {FIT_START:g} 20g",
                       {"gain": "(v(c2p)-v(c2n))/(v(c1p)-v(c1n))", "buffer": "(v(outp)-v(outn))/(v(c2p)-v(c2n))"},
                       "output")
            + f"alterparam clamp_on=1\nreset\nac lin 1 {TONE_FREQUENCY:g} {TONE_FREQUENCY:g}\n"
            + "let clamped = mag((v(outp)-v(outn))/(v(c1p)-v(c1n)))\nprint clamped\n.endc\n")


def compression_deck():
    """Tone steps at code 3 into the output end, behind the input stage."""
    source = (f"bsig src 0 v={STEP_FIRST:g}*pow(10, min(floor(time/{STEP_TIME:g}), {STEPS - 1})*{STEP_DB:g}/20)"
              f"*sin({2 * math.pi * TONE_FREQUENCY:.12g}*time)\nrsource src p 100\n")
    return (block_header("ALG Shunt VGA model, tone steps of the output end", ["benches/load.inc"])
            + source + INPUT_STAGE + GAIN_STAGE + OUTPUT_BUFFER
            + ".control\n" + WRITE + f"tran 5p {STEPS * STEP_TIME:g} 0 10p\n"
            + "let vod = v(outp)-v(outn)\nwrdata steps.txt vod\n.endc\n")


def bias_deck(boost_fall):
    """The whole chain from power-down, BIAS_ON and BOOST rising at BIAS_START, the clamp held."""
    # the supplies ramp with the macro powered down, so that the run reaches the power-down state
    # by transient: its operating point was not found at ss_hot, as in the wake benches
    rise, fall = BIAS_START, BIAS_START + boost_fall
    return (preamble("ALG Shunt VGA model, bias transient from power-down",
                     ["benches/balun.inc", "benches/load.inc", "benches/iref.inc"])
            + ".param gain_code=3\n"
            + "vdd vdd 0 pwl(0 0 10n {vdd})\nvddl vddl 0 pwl(0 0 10n {vlogic})\n"
            + "bg1 g1 0 v=v(vddl)\nbg0 g0 0 v=v(vddl)\n"
            + f"vbiasonshape biasonshape 0 pwl(0 0 {rise:.6g} 0 {rise + 50e-12:.6g} 1)\n"
            + f"vboostshape boostshape 0 pwl(0 0 {rise:.6g} 0 {rise + 50e-12:.6g} 1 {fall:.6g} 1 "
              f"{fall + 50e-12:.6g} 0)\n"
            + "bbiason biasonsrc 0 v=v(vddl)*v(biasonshape)\nbboost boostsrc 0 v=v(vddl)*v(boostshape)\n"
            + "bclamp clampsrc 0 v=v(vddl)\n"
            + "rbiason biasonsrc bias_on 1k\nrboost boostsrc boost 1k\nrclamp clampsrc clamp 1k\n"
            + "vsig src 0 0\nrsource src p 100\n" + CHAIN
            + ".option reltol=5e-5\n"
            + ".control\n" + WRITE + f"tran 10p {BIAS_STOP:.6g} 0 10p\n"
            + "let tail = v(xdut.xout.et1)\nlet common = (v(outp)+v(outn))/2\n"
            + "wrdata bias.txt tail common\n.endc\n")


def chain_deck():
    """The whole woken chain at code 3 with the 1 GHz tone."""
    return (preamble("ALG Shunt VGA whole chain with a 1 GHz tone at code 11",
                     ["benches/static.inc", "benches/balun.inc", "benches/load.inc"])
            + ".param gain_code=3\n"
            + f"vsig src 0 sin(0 {TONE_AMPLITUDE:g} {TONE_FREQUENCY:g})\nrsource src p 100\n" + CHAIN
            + ".control\n" + WRITE + "tran 5p 12n 0 10p\nlet vod = v(outp)-v(outn)\nwrdata chain.txt vod\n.endc\n")


# fits

def complex_response(path, name):
    columns = read_wrdata(path, [f"{name}_re", f"{name}_im"])
    return columns["frequency"], columns[f"{name}_re"] + 1j * columns[f"{name}_im"]


def fit_response(frequency, response, start=FIT_START, stop=FIT_STOP):
    """(gain_db, zero_hz, pole1_hz, pole2_hz) of A (1 + jf/z) / ((1 + jf/p1)(1 + jf/p2)) fitted to |response| in dB.

    pole1 is the lower. The search is a log grid, refined twice about its best point."""
    frequency = np.asarray(frequency, float)
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if np.count_nonzero(inside) < 6:
        raise ModelError("fewer than six points to fit the response to")
    magnitude = np.abs(np.asarray(response)[inside])
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ModelError("the response holds a zero or a value that is not finite")
    f, level = frequency[inside], 20 * np.log10(magnitude)

    def section(corner):
        return 10 * np.log10(1 + (f[None, :] / corner[:, None]) ** 2)

    # poles up to 30 times the band, well inside the half sample rate of the model's 1 ps step
    bounds = [(math.log10(stop / 20), math.log10(stop * 30))] * 3
    best = None
    for _ in range(3):
        grids = [np.logspace(low, high, 41) for low, high in bounds]
        zero, first, second = (section(grid) for grid in grids)
        shape = zero[:, None, None, :] - first[None, :, None, :] - second[None, None, :, :]
        residual = level - shape
        gain = residual.mean(axis=3)
        error = ((residual - gain[..., None]) ** 2).sum(axis=3)
        error[:, grids[1][:, None] > grids[2][None, :]] = np.inf
        index = np.unravel_index(np.argmin(error), error.shape)
        best = (float(gain[index]),) + tuple(float(grid[i]) for grid, i in zip(grids, index))
        bounds = []
        for grid, i in zip(grids, index):
            step = math.log10(grid[1] / grid[0])
            bounds.append((math.log10(grid[i]) - 2 * step, math.log10(grid[i]) + 2 * step))
    return best


def tanh_level(compressed_output):
    """vsat of vsat tanh(x / vsat) whose 1 dB compression output is compressed_output."""
    target, low, high = 10 ** (-1 / 20), 1e-3, 3.0
    for _ in range(100):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > target:
            low = middle
        else:
            high = middle
    return compressed_output / math.tanh((low + high) / 2)


def settling(time, values, tolerance):
    """(final, time after which values stay within tolerance of the last value)."""
    final = values[-1]
    if final == 0:
        raise ModelError("the settled value is zero")
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return final, time[0]
    # the last tenth of the run must already lie within tolerance, so that the last value is settled
    if time[outside[-1]] > time[0] + 0.9 * (time[-1] - time[0]):
        raise ModelError("the bias does not settle within the run")
    return final, time[outside[-1] + 1]


def printed(output, names):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", output, re.M)
        if not found:
            raise ModelError(f"no {name} was printed")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise ModelError(f"{name} = {found[-1]} is not a number") from None
    return values


def write_parameters(path, parameters, corner):
    lines = [f"# generated by measure/model_bench.py from the block runs at corner {corner}, do not edit"]
    lines += [f"{name} {value:.6g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# runs

def characterise(folder):
    """The model's parameters and the figures behind them."""
    parameters, figures = {}, {}

    output = run(input_deck(), folder, "input")
    noise = printed(output, ["inoise_spectrum", "source_k"])
    output_run = run(output_deck(), folder, "output")
    clamped = printed(output_run, ["clamped"])["clamped"]

    poles = {}
    for code in CODES:
        frequency, input_stage = complex_response(folder / f"input_{code}.txt", "h")
        other, gain_stage = complex_response(folder / f"output_{code}.txt", "gain")
        _, buffer = complex_response(folder / f"output_{code}.txt", "buffer")
        if len(other) != len(frequency) or not np.allclose(other, frequency):
            raise ModelError("the block runs have different frequency points")
        chain = 2 * input_stage * gain_stage * buffer
        poles[code] = fit_response(frequency, chain)
        if code == 3:
            at = np.argmin(np.abs(frequency - TONE_FREQUENCY))
            unclamped = abs(gain_stage[at] * buffer[at])
            figures["blocks_gain_1ghz_db"] = 20 * math.log10(abs(chain[at]))
    for code in CODES:
        parameters[f"gain_db_{code}"] = poles[code][0]
    for code in CODES:
        parameters[f"zero_ghz_{code}"] = poles[code][1] / 1e9
    for code in CODES:
        parameters[f"pole1_ghz_{code}"] = poles[code][2] / 1e9
    for code in CODES:
        parameters[f"pole2_ghz_{code}"] = poles[code][3] / 1e9
    parameters["clamp_db"] = 20 * math.log10(clamped / unclamped)

    run(compression_deck(), folder, "steps")
    columns = read_wrdata(folder / "steps.txt", ["time", "vod"])
    outputs = step_amplitudes(columns, "vod", TONE_FREQUENCY, STEP_TIME, STEPS)
    inputs = STEP_FIRST * 10 ** (STEP_DB * np.arange(STEPS) / 20)
    compressed = compression_point(inputs, outputs)
    parameters["vsat_v"] = tanh_level(compressed)
    figures["blocks_out_vppd"] = 2 * compressed

    parameters["noise_nv"] = noise["inoise_spectrum"] * 1e9
    figures["source_k"] = noise["source_k"]

    boost_fall = (sequencer_edge("BOOST_EDGE") - 0.5) * CLOCK_PERIOD
    run(bias_deck(boost_fall), folder, "bias")
    columns = read_wrdata(folder / "bias.txt", ["time", "tail", "common"])
    time = columns["time"]
    after = time >= BIAS_START
    _, settled = settling(time[after], columns["tail"][after], BIAS_TOLERANCE)
    if settled <= BIAS_START:
        raise ModelError("the tail current moved before BIAS_ON rose")
    parameters["bias_tau_ns"] = (settled - BIAS_START) / math.log(1 / BIAS_TOLERANCE) * 1e9
    parameters["out_cm_v"] = float(columns["common"][-1])
    parameters["out_pd_v"] = float(np.mean(columns["common"][(time > BIAS_START - 10e-9) & (time < BIAS_START)]))
    figures["bias_settled_ns"] = (settled - BIAS_START) * 1e9
    return parameters, figures


def chain_gain(folder):
    run(chain_deck(), folder, "chain")
    columns = read_wrdata(folder / "chain.txt", ["time", "vod"])
    amplitude = tone_amplitude(columns["time"], columns["vod"], TONE_FREQUENCY, 4e-9, 12e-9)
    return 20 * math.log10(2 * amplitude / TONE_AMPLITUDE)


def model_tone(folder, parameters_path):
    output = simulate("tone_tb", [ROOT / name for name in MODEL_SOURCES], folder,
                      [f"+params={parameters_path}", "+code=3", f"+amplitude={TONE_AMPLITUDE:g}",
                       f"+frequency={TONE_FREQUENCY:g}", "+seed=1"])
    return printed(output, ["model_gain_db", "model_wake_ns"])


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        folder = Path(setting("dir"))
        corner = setting("corner")
        parameters, figures = characterise(folder)
        parameters_path = folder / "model.params"
        write_parameters(parameters_path, parameters, corner)
        model = model_tone(folder, parameters_path)
        chain = chain_gain(folder)
    except (SimulationError, WaveformError, ModelError, BenchError, OSError) as error:
        sys.exit(f"model: {error}")

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"chain_gain_db = {chain:.6g}")
    print(f"model_gain_db = {model['model_gain_db']:.6g}")
    print(f"model_wake_ns = {model['model_wake_ns']:.6g}")
    print(f"gain_error_db = {abs(model['model_gain_db'] - chain):.6g}")


if __name__ == "__main__":
    main()
