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

The input stage and the gain stage are simulated from their extracted layouts, the other blocks
from their schematics, in one run of `signoff run signoff/algshuntvga.toml`. The model rows
come from the real-number model in Icarus, built from block runs at the same corner, and the
logic and flow rows from Icarus and the kit's OpenROAD flow. The table is written by
`doc/results.py` from that run.

<!-- results.py: summary -->
| Row | Limit | tt | Worst | At | From |
|---|---|---|---|---|---|
| Gain at code 11, \|Sdd21\| into 100 Ω | ≥ 18 dB | 21.6 dB | 21.2 dB | ff_cold | extracted |
| −3 dB bandwidth at code 11 | ≥ 3 GHz | 9.48 GHz | 7.64 GHz | ss_hot | extracted |
| Worst S11, 100 MHz to 3 GHz, every code | ≤ -10 dB | −19.1 dB | −17.2 dB | ss_hot | extracted |
| Gain step error at 1 GHz | ≤ 1 dB | 0.385 dB | 0.452 dB | ff_cold | extracted |
| Gain step error, 100 MHz to 3 GHz (own row) | ≤ 1 dB | 0.927 dB | 1.28 dB | ss_hot, **missed** | extracted |
| Noise figure at 1 GHz, code 11 | ≤ 6 dB | 2.85 dB | 3.52 dB | ss_hot | extracted |
| \|Γopt − S11*\| at 1 GHz (stretch) | ≤ 0.2 | 0.144 | 0.165 | ss_cold | extracted |
| Lowest μ, 10 MHz to 50 GHz | ≥ 1 | 1.47 | 1.40 | ff_cold | extracted |
| Input-stage loop, smallest \|1 + T\| (own row) | ≥ 0.5 | 0.893 | 0.858 | ss_hot | extracted |
| Highest VCE of a biased npn13G2 | ≤ 1.5 V | 1.39 V | 1.45 V | ss_hot | extracted |
| Highest VCE from the supply ramp through wake-up (worst of three) | ≤ 1.5 V | 2.05 V | 2.45 V | ss_hot, **missed** | extracted |
| Highest EN, or VDD − EN_B, in a 3 µs supply ramp with PD high (own row) | ≤ 0.3 V | 0.00196 V | 0.00284 V | ss_hot | extracted |
| Highest base in a 3 µs supply ramp with PD high (own row) | ≤ 0.1 V | 0.00745 V | 0.0146 V | ss_hot | extracted |
| npn13G2 current above 1.5 V of VCE in a 3 µs supply ramp (own row) | ≤ 10 µA | 0.00685 µA | 0.0232 µA | ss_cold | extracted |
| Highest rppd current density (own row) | ≤ 1.2 mA/µm | 0.756 mA/µm | 0.889 mA/µm | ss_hot | extracted |
| Tail current against its ratio of IREF (own row) | ≤ 5 % | 0.562 % | 3.58 % | ss_hot | extracted |
| Tone gain after READY, whole chain | ≥ 18 dB | 22.4 dB | 22.1 dB | ff_cold | extracted |
| Wake-up, PD falling to tone within 1 dB | ≤ 100 ns | 58.0 ns | 58.0 ns | tt | extracted |
| Power-down current, VDD + VDDL + IREF | ≤ 20 µA | | 3.51 µA | ff_cold only | extracted |
| Highest base voltage in power-down, 1 µA forced | ≤ 0.1 V | 0.00402 V | 0.00571 V | ss_hot | extracted |
| Active power | ≤ 90 mW | 65.2 mW | 65.2 mW | tt only | extracted |
| Gain at code 11 over 30 mismatch samples, lowest | ≥ 18 dB | 20.8 dB | 20.8 dB | tt only | extracted |
| Output offset, sigma of 30 samples (reported) | reported | 26.8 mV | 26.8 mV | tt only | extracted |
| Output 1 dB compression (stretch) | ≥ 0.6 Vppd | 0.991 Vppd | 0.761 Vppd | ss_hot | extracted |
| Model gain at code 11 (own row) | ≥ 18 dB | 21.9 dB | 21.4 dB | ff_cold | model |
| Model against the whole chain | ≤ 0.5 dB | 0.00707 dB | 0.00982 dB | ss_cold | model against extracted |
| Logic testbench failures | ≤ 0 | 0 | 0 | no corner | RTL and model, Icarus |
| Unknown outputs after reset | ≤ 0 | 0 | 0 | no corner | RTL, Icarus |
| Routing and DRC violations of the sequencer | ≤ 0 | 0 | 0 | no corner | routed sequencer, OpenROAD |
| Setup slack, slow and fast, 5 % derate | ≥ 0 ns | 0.980 ns | 0.980 ns | no corner | routed sequencer, OpenROAD |
| Hold slack, slow and fast, 5 % derate | ≥ 0 ns | 0.125 ns | 0.125 ns | no corner | routed sequencer, OpenROAD |
<!-- end -->

[doc/results.md](doc/results.md) gives every row at every corner, and
[doc/datasheet.md](doc/datasheet.md) the characteristics, the noise parameters at every corner
and the curves. The run ends in SIGNOFF OPEN, because the three wake-up VCE rows are missed,
the band-wide step row is missed after three recorded attempts, and the kit's DRC deck misses
three of the layout rule test cases. `signoff/pending` lists each of them. The crossings of
process, passives, supply and temperature that missed on the first cut are held by
`signoff run signoff/crossings.toml`, and the drawn blocks by their own configurations.

## Layout

The input stage and the gain stage are drawn by short klayout.db scripts on the kit's PCells
(`layout/input_stage.py`, `layout/gain_stage.py`). `make layout` writes their GDS to
`build/gds/`, which is never committed. Every row of the main and crossings configurations
simulates their netlists as Magic extracts them (capacitance only); the other blocks stay
schematics.

| Block | Size | Area | Matching as drawn |
|---|---|---|---|
| input_stage | 101.2 × 41.0 µm | 4149 µm² | pair A B B A from its four Nx = 8 devices; RF and collector loads each as one A and one B segment, side by side between dummy ends, not in common-centroid form; tails and their emitter resistors mirrored about the centre line; base and collector tracks cross at the centre line, with a VSS shield between the two nets |
| gain_stage | 52.2 × 62.9 µm | 3283 µm² | pair mirrored about the centre line; tails split into two Nx = 3 copies a side, A B B A, each with its own emitter resistor; every degeneration branch has its switch on the centre line and its two resistors mirrored; loads between dummy ends |

![input stage](doc/layout_input_stage.png)

![gain stage](doc/layout_gain_stage.png)

Each drawn block has its own configuration of kind analog (`signoff/input_stage.toml`,
`signoff/gain_stage.toml`) at tt, ss_hot and ff_cold, the corners and cells of both in
`signoff/drawn/blocks.toml`. It holds DRC and LVS for both blocks and
two rows from a block bench that loads the block with its next stage: the input stage's S11
with the gain stage behind it, and the gain stage's step error at 1 GHz with the output buffer
as its load (from its schematic, as a fixture). Both also hold the balance of the extracted
capacitance between the two halves of each differential net, at most 5 %. Substrate ties lie
within 20 µm of every N+ area. The tail, load and header wires are sized for at most 1 mA per
µm of width on Metal1 to Metal5 (the project's own conservative rule, applied by hand to the
drawn widths; no check measures it). `layout/rules.py` measures LU.b and the
wide-line spacing rules on both blocks in `make test`; the kit's deck as signoff runs it misses
three of its test cases, as `signoff/pending` says.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together
with ngspice, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. `make setup` installs the Python
packages (KLayout's among them), takes the sequencer through the kit's OpenROAD flow, converts
its routed gate netlist to SPICE and draws the blocks. Set up, then run the tests and the whole sign-off:

```
make setup
make check
```

`make check` measures LU.b and the wide-line spacing on the drawn blocks, runs the tests in
`tests/` and runs `signoff run` on each configuration in `signoff/`.
Only a last line of SIGNOFF PASS is a sign-off.
`make eyes` and `make sweep` run the model's long records into `doc/`, and `make plots` draws
the datasheet's curves and writes its tables from the last sign-off run. SIGNOFF OPEN means that everything that failed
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
| READY | output | VDDL | high once the clamp has released |
| IREF | input | analog | 100 µA at 27 C, proportional to absolute temperature, sourced into the pin with compliance to VDD |
| VDD | supply | | 2.375 V to 2.625 V |
| VDDL | supply | | 1.08 V to 1.32 V |
| VSS | ground | | |

PD is the sequencer's only reset. It must be high while VDD and VDDL come up, until both are in
range, and must be raised again after either supply has been lost. With PD low during a supply
ramp the sequencer can start in any state and READY can rise before the bias has settled.

With PD high, each supply must take at least 3 µs to rise from 0 V to its level. Through such
ramps, together or either supply first, EN_B stays high, every npn13G2 base stays near VSS and
no npn13G2 conducts above 1.5 V of VCE (own rows ramp_enable, ramp_base and ramp_overstress).
Faster ramps, such as the 10 ns ramps of the wake benches, turn the amplifier on briefly even
though PD is high, and the datasheet gives what they do.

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
in the power-down state (amplifier off, clamp on) through any VDD ramp of 3 µs or longer. Their
weak pmos cannot keep up with faster ramps. The gain-code latches are not held while VDDL is
absent. If VDD rises without VDDL, they can draw far more than the power-down current from VDD
until leakage settles them.

## Design

The input stage is an npn13G2 pair whose collectors feed back to their bases through about
450 Ω of rppd. Each side is two repeated Nx = 8 devices, so that base resistance and the
feedback resistor make about equal shares of the noise, which places the noise optimum near the
conjugate of S11. The gain stage is an npn13G2 pair with one tail per emitter, each as two
copies in common centroid, and four degeneration branches between the emitters, one fixed and
three switched by a thermometer code (T1 = G1 or G0, T2 = G1, T3 = G1 and G0) decoded by kit
standard cells. Each branch is a T with its sg13_hv_nmos switch in the middle, which keeps the
switch's capacitance off the emitters.
The output buffer is a pair of npn13G2 emitter followers whose collectors share a decoupled
rail 0.58 V below VDD, so that no biased transistor sees more than 1.5 V even 10 dB past
compression. An sg13_hv_pmos between the follower bases lowers the output by 2 to 7.5 dB while
the bias settles, so the output is not valid before READY is high.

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
| `layout/` | the drawn blocks' klayout.db scripts, the kit helpers they share and the LU.b and wide-line spacing measure |
| `rtl/` | the sequencer |
| `benches/` | ngspice decks, one per bench, and their shared parts, and the logic and reset testbenches |
| `measure/` | measurement scripts, the noise-parameter extractor and the command benches |
| `flow/` | the sequencer's OpenROAD flow script, configuration and constraints, and the conversion of its routed netlist to kit-cell SPICE |
| `model/` | the real-number model, its tone and eye testbenches, the gain sweep and the typical parameters that the model bench generates |
| `signoff/` | the sign-off configurations, the locked limits and the pending list; `signoff/drawn/` the corners and cells that the two block configurations share |
| `tests/` | tests of the measurement scripts and the sequencer, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, results by corner, design notes, review findings, model records and plots |
