# ALG Shunt VGA

ALG Shunt VGA is a hard macro on IHP SG13G2 for the receive front end of an optical-link chip.
It is a differential variable-gain amplifier matched to a 100 Ω differential line, with at
least 18 dB of gain up to 3 GHz at its highest code into the next stage's 100 Ω differential
input. Two gain-code pins set the gain in 6 dB steps. A power-down pin turns it off, and a
clocked sequencer wakes it. The input stage is a shunt-feedback npn13G2 pair whose feedback
resistor sets both the input match and a noise optimum close to the conjugate of S11. That
optimum is measured with the wide-band frequency-variation method (Hu and Sang).

```
   INP ──┐  ┌─────────────┐   ┌─────────────┐   ┌───────────────┐
         ├──┤ input_stage ├───┤ gain_stage  ├───┤ output_buffer ├──┬── OUTP
   INN ──┘  │ shunt RF    │   │ switched RE │   │ EF, clamp     │  └── OUTN
            └──────▲──────┘   └──▲──────▲───┘   └───▲───────▲───┘
                   │ tails       │ tails│ S1..S3    │ tails │ clamp
            ┌──────┴─────────────┴──────│───────────┴┐      │
  IREF ─────┤ bias_distributor          │            │      │
            │ mirrors, PD switches,     │            │      │
            │ boost                     │            │      │
            └──────▲────────────────────│────────────┘      │
                   │ EN, BST            │                   │
            ┌──────┴────────────────────┴───────────────────┴──┐
            │ level_shifter, VDDL to VDD, ratioed, stateless    │
            └──────▲────────────────────────────▲──────────────┘
                   │ BIAS_ON, BOOST, CLAMP      │ T1..T3
            ┌──────┴──────┐              ┌──────┴──────┐
  PD, CLK ──┤ sequencer   ├── READY      │ code decode ├── G1, G0
            └─────────────┘              └─────────────┘
            VDDL domain (1.2 V)                          VDD domain (2.5 V) above
```

## Results

| Row | Limit | Typical (tt) | Worst | At |
|---|---|---|---|---|
| Gain at code 11, \|Sdd21\| into 100 Ω | ≥ 18 dB | 21.7 dB | 21.3 dB | ff_cold |
| −3 dB bandwidth at code 11 | ≥ 3 GHz | 10.1 GHz | 8.1 GHz | ss_hot |
| Worst S11, 100 MHz to 3 GHz, every code | ≤ −10 dB | −18.6 dB | −16.8 dB | ss_hot |
| Gain step error at 1 GHz | ≤ 1 dB | 0.46 dB | 0.51 dB | ff_cold |
| Gain step error, 100 MHz to 3 GHz (own row) | ≤ 1 dB | 0.62 dB | 0.82 dB | ss_hot |
| Noise figure at 1 GHz, code 11 | ≤ 6 dB | 2.85 dB | 3.52 dB | ss_hot |
| \|Γopt − S11*\| at 1 GHz (stretch, and own stretch row at every corner) | ≤ 0.2 | 0.145 | 0.166 | ss_cold |
| Lowest μ, 10 MHz to 50 GHz | ≥ 1 | 1.46 | 1.40 | ff_cold |
| Input-stage loop, smallest \|1 + T\| (own row) | ≥ 0.5 | 0.94 | 0.91 | ss_hot |
| Highest VCE of a biased npn13G2 | ≤ 1.5 V | 1.39 V | 1.45 V | ss_hot |
| Highest VCE of a biased npn13G2 during wake-up (own rows) | ≤ 1.5 V | 2.01 V | 2.41 V | ss_hot, **missed** |
| Highest rppd current density (own row) | ≤ 1.2 mA/µm | 0.76 mA/µm | 0.89 mA/µm | ss_hot |
| Tail current against its ratio of IREF (own row) | ≤ 5 % | 0.56 % | 3.58 % | ss_hot |
| Tone gain after READY, whole chain | ≥ 18 dB | 22.4 dB | 22.1 dB | ff_cold |
| Wake-up, PD falling to tone within 1 dB | ≤ 100 ns | 58 ns | 58 ns | every corner |
| Wake-up after VDD first / VDDL first (own rows) | ≤ 100 ns | 58 / 58 ns | 59 / 59 ns | ss_hot, ss_cold |
| Power-down current, VDD + VDDL + IREF | ≤ 20 µA | | 3.3 µA | ff_cold, 100 C |
| Highest base voltage in power-down, 1 µA forced | ≤ 0.1 V | 4.0 mV | 5.7 mV | ss_hot |
| Active power | ≤ 90 mW | 65.2 mW | | tt only |
| Gain at code 11 over 30 mismatch samples | ≥ 18 dB | 21.1 dB (lowest) | | tt only |
| Output offset, sigma of 30 samples (reported) | | 31.4 mV | | tt only |
| Output 1 dB compression (stretch) | ≥ 0.6 Vppd | 0.99 Vppd | 0.76 Vppd | ss_hot |

The noise optimum against the conjugate of S11 at 1 GHz, code 11, from the noiseparam bench
(frequency-variation method) of the same run, schematic. NFmin is 10 log(1 + Tmin/290 K); NF is
NFmin plus the printed NF − NFmin (nf_excess_db), with the 100 Ω differential source.

| Corner | Γopt | S11* | \|Γopt − S11*\| | NFmin | NF |
|---|---|---|---|---|---|
| tt | 0.195 ∠ 7.5° | 0.062 ∠ 37.4° | 0.145 | 2.74 dB | 2.85 dB |
| ss_hot | 0.237 ∠ 7.0° | 0.096 ∠ 26.9° | 0.151 | 3.34 dB | 3.52 dB |
| ss_cold | 0.248 ∠ 6.4° | 0.091 ∠ 27.7° | 0.166 | 2.48 dB | 2.64 dB |
| ff_cold | 0.139 ∠ 9.0° | 0.033 ∠ 72.6° | 0.128 | 2.35 dB | 2.40 dB |

Every figure comes from one run of `signoff run signoff/algshuntvga.toml` on the schematic:
the hand-written SPICE blocks with junction areas and estimated wire loads, the sequencer
synthesised to kit cells (or run in Icarus through d_cosim in the wake bench). None comes from
an extracted layout or from the model, neither of which exists yet. [doc/results.md](doc/results.md)
gives every row at every corner, and [doc/datasheet.md](doc/datasheet.md) the curves. The run
ends in SIGNOFF OPEN: the model, the logic benches and the sequencer's flow are not built yet,
and the wake-up VCE rows are missed. `signoff/pending` lists each of them. The crossings of
process, passives, supply and temperature that missed on the first cut are held by
`signoff run signoff/crossings.toml`, which ends in SIGNOFF PASS.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together
with ngspice, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Set up, then run
the tests and the whole sign-off:

```
make setup
make check
```

`make check` runs the tests in `tests/` and `signoff run` on each configuration in `signoff/`.
Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, which holds every row of the specification that is not met yet
and every part that is not built yet, each with its reason.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| INP, INN | input | analog | 100 Ω differential input. The DC level is set by the input stage, so the source must float in common mode. |
| OUTP, OUTN | output | analog | into 100 Ω differential, with up to 100 fF from each pin to VSS |
| G1, G0 | input | VDDL | gain code, 11 is the highest gain and 00 is 18 dB lower |
| PD | input | VDDL | high powers down, asynchronous to CLK |
| CLK | input | VDDL | 200 MHz clock for the wake-up sequencer |
| READY | output | VDDL | high once the output is valid |
| IREF | input | analog | 100 µA at 27 C, proportional to absolute temperature, sourced into the pin with compliance to VDD |
| VDD | supply | | 2.375 V to 2.625 V |
| VDDL | supply | | 1.08 V to 1.32 V |
| VSS | ground | | |

PD is the sequencer's only reset. It must be high while VDD and VDDL come up, until both are in
range, and must be raised again after either supply has been lost. With PD low during a supply
ramp the sequencer can start in any state and READY can rise before the bias has settled.

In power-down every npn13G2 base is pulled to VSS, so the input pins sit at 0 V. A source that
floats in common mode through coupling capacitors must recharge them through the input stage,
about 620 Ω per side, when the macro wakes. The common-mode capacitance on each input pin,
coupling capacitors included, must not exceed 100 pF. The wake benches drive the inputs through
100 pF per pin, discharged at the start. A copy of the wake bench with 300 pF, run once at
typical on the schematic outside CI, took 108 ns to wake. A
100 pF coupling capacitor costs 0.1 dB at 100 MHz between 100 Ω differential terminations
(by hand calculation).

The level shifter passes BIAS_ON, BOOST and CLAMP through ratioed stages that hold no state:
each is an nmos driven from VDDL against a weak pmos, so with VDDL absent every one of them rests
in the power-down state (amplifier off, clamp on), whatever VDD does.

## Design

The input stage is an npn13G2 pair whose collectors feed back to their bases through about
450 Ω of rppd. Each side is two repeated Nx = 8 devices, so that base resistance and the
feedback resistor make about equal shares of the noise, which places the noise optimum near the
conjugate of S11. The gain stage is an npn13G2 pair with one tail per emitter and four
degeneration branches between the emitters, one fixed and three switched by a thermometer code
(T1 = G1 or G0, T2 = G1, T3 = G1 and G0) decoded by kit standard cells. Each branch is a T with
its sg13_hv_nmos switch in the middle, which keeps the switch's capacitance off the emitters.
The output buffer is a pair of npn13G2 emitter followers whose collectors share a decoupled
rail 0.58 V below VDD, so that no biased transistor sees more than 1.5 V even in overload. An
sg13_hv_pmos between the follower bases clamps the output while the bias settles.

The bias distributor copies IREF into every tail. Each tail is an npn13G2 with 0.15 V of rppd
emitter degeneration at 500 µA per emitter, a copy of one reference leg with the same
degeneration, so the tail currents follow IREF through matched VBE and resistor ratios
(within 3.2 % over the corners). A diode holds the reference leg's collector near the tails'
collector voltage, and an sg13_hv_nmos follower supplies the tails' base current. In power-down the
reference's series switch opens and IREF is tied to VDD, the base line is pulled to VSS, the
load rails are cut by sg13_hv_pmos headers and every base is pulled low. The BOOST input and
the shifter's BST outputs are kept for the wake-up path but drive nothing at present.

The sequencer (`rtl/sequencer.sv`) gates CLK with a kit clock-gate cell while PD is high,
synchronises PD through two flip-flops and counts. BOOST falls on the 4th rising CLK edge after
PD falls, and CLAMP falls with READY rising on the 12th.

The design notes (`doc/design_notes.rst`) record the failures met while building, and
`doc/design_review.rst` lists the review findings with the runs that cover them.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit per block, and the top subcircuit `algshuntvga` |
| `rtl/` | the sequencer |
| `benches/` | ngspice decks, one per bench, and their shared parts |
| `measure/` | measurement scripts, the noise-parameter extractor and the command benches |
| `flow/` | synthesis of the sequencer into a transistor-level netlist of kit cells |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts and the sequencer, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes, review findings and plots |
