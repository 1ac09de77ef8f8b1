# ALG Shunt VGA datasheet

ALG Shunt VGA is a hard macro on IHP SG13G2 for the receive front end of an optical-link chip.
It is a differential shunt-feedback variable-gain amplifier matched to a 100 Ω differential
line, with four gain codes 6 dB apart and at least 18 dB at code 11 up to 3 GHz, into the next
stage's 100 Ω differential input. It runs from 2.5 V with 1.2 V logic, takes a 100 µA PTAT
reference current, and wakes from power-down under a 200 MHz clocked sequencer.

The input stage is an npn13G2 pair whose collectors feed back to their bases through about
450 Ω of rppd. The feedback resistor sets the input match, and with base resistance it makes
about equal shares of the noise, which places the noise optimum near the conjugate of S11 at
every corner. The optimum is measured with the wide-band frequency-variation method of Hu and
Sang. The gain stage is a degenerated npn13G2 pair whose four degeneration branches are switched
by a thermometer code decoded from G1 and G0. The output buffer is a pair of emitter followers
with a pmos clamp between their bases, which lowers the output by 2 to 7.5 dB while the bias
settles. The output is not valid before READY is high.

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

Every figure below comes from one run of `signoff run signoff/algshuntvga.toml` unless its
table says otherwise, with the input stage and the gain stage as Magic extracts their layouts
(capacitance only) and the other blocks as hand-written SPICE with junction areas and estimated
wire loads. Figures marked as the model come from the real-number model in Icarus, built from
block runs at the same corner. The corners are tt (2.5 V, 27 C), ss_hot (2.375 V, 100 C,
passives and HBT at wcs), ss_cold (2.375 V, −20 C, wcs) and ff_cold (2.625 V, −20 C, bcs).
[results.md](results.md) gives every row at every corner.

## Operating conditions

| Quantity | Range |
|---|---|
| VDD | 2.375 V to 2.625 V |
| VDDL | 1.08 V to 1.32 V |
| Temperature | −20 C to 100 C |
| IREF | 100 µA at 27 C, PTAT, sourced into the pin |
| CLK | 200 MHz |
| Common-mode capacitance on INP, INN | at most 100 pF per pin |
| Load | 100 Ω differential, up to 100 fF per pin |

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| INP, INN | input | analog | 100 Ω differential input, DC level set by the input stage, so the source must float in common mode |
| OUTP, OUTN | output | analog | into 100 Ω differential, with up to 100 fF from each pin to VSS |
| G1, G0 | input | VDDL | gain code, 11 is the highest gain and 00 is 18 dB lower |
| PD | input | VDDL | high powers down, asynchronous to CLK, the sequencer's only reset |
| CLK | input | VDDL | 200 MHz clock for the wake-up sequencer |
| READY | output | VDDL | high once the clamp has released |
| IREF | input | analog | reference current, sourced into the pin |
| VDD | supply | | analog supply |
| VDDL | supply | | logic supply |
| VSS | ground | | |

The pin levels of the woken macro at code 11 come from the operating point of the ac bench.
The IREF source must hold its current with the headroom in the last line.

<!-- results.py: pins -->
| Level | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Input common mode, INP and INN (V) | 1.94 | 1.60 | 1.87 | 2.20 |
| Output common mode, OUTP and OUTN (V) | 0.830 | 0.447 | 0.740 | 1.12 |
| IREF pin voltage (V) | 1.14 | 1.40 | 1.19 | 0.995 |
| Headroom across the IREF source, VDD − V(IREF) (V) | 1.36 | 0.976 | 1.18 | 1.63 |
<!-- end -->

PD must be high while VDD and VDDL come up and must be raised again after either supply has
been lost. In power-down every npn13G2 base is pulled to VSS, so the input pins sit at 0 V and a
source coupled through capacitors recharges them through the input stage when the macro wakes.

## Electrical characteristics

Min and max are the lowest and highest of the four corners, each corner taken at its worst
code or sample where a row runs at several. A row with one figure is taken at tt alone or at
no corner.

<!-- results.py: characteristics -->
| Quantity | Condition | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|---|
| Gain \|Sdd21\| | code 11, lowest from 100 MHz to 3 GHz | 21.2 | 21.6 | 21.9 | dB | ≥ 18 | extracted |
| −3 dB bandwidth | code 11 | 7.64 | 9.48 | 11.5 | GHz | ≥ 3 | extracted |
| S11 | every code, highest from 100 MHz to 3 GHz | −21.0 | −19.1 | −17.2 | dB | ≤ -10 | extracted |
| Gain step error | between adjacent codes, at 1 GHz | 0.287 | 0.385 | 0.452 | dB | ≤ 1 | extracted |
| Gain step error | between adjacent codes, 100 MHz to 3 GHz | 0.640 | 0.927 | 1.28 | dB | ≤ 1 (**missed**) | extracted |
| Noise figure | code 11, 1 GHz, 100 Ω source at 290 K | 2.40 | 2.85 | 3.52 | dB | ≤ 6 | extracted |
| \|Γopt − S11*\| | code 11, 1 GHz | 0.128 | 0.144 | 0.165 |  | ≤ 0.2 | extracted |
| Output 1 dB compression | code 11, 1 GHz | 0.761 | 0.991 | 0.991 | Vppd | ≥ 0.6 | extracted |
| Lowest μ | codes 00 and 11, 10 MHz to 50 GHz | 1.40 | 1.47 | 1.54 |  | ≥ 1 | extracted |
| Input-stage loop, smallest \|1 + T\| | code 11 | 0.858 | 0.893 | 0.896 |  | ≥ 0.5 | extracted |
| Active power | code 11 |  | 65.2 |  | mW | ≤ 90 | extracted |
| Power-down current | VDD + VDDL + IREF, 100 C, CLK running, ff_cold |  |  | 3.51 | µA | ≤ 20 | extracted |
| Highest base voltage in power-down | 1 µA forced into every base | 0.00308 | 0.00402 | 0.00571 | V | ≤ 0.1 | extracted |
| Wake-up, PD falling to the tone within 1 dB | code 11, 1 GHz tone | 58.0 | 58.0 | 58.0 | ns | ≤ 100 | extracted |
| Wake-up after VDD first | code 11 | 58.0 | 58.0 | 59.0 | ns | ≤ 100 | extracted |
| Wake-up after VDDL first | code 11 | 58.0 | 58.0 | 59.0 | ns | ≤ 100 | extracted |
| Tone gain after READY, whole chain | code 11, 1 GHz | 22.1 | 22.4 | 22.9 | dB | ≥ 18 | extracted |
| Highest VCE of a biased npn13G2 | every code, at rest, full-scale tone and overload to 10 dB past the 1 dB compression point | 1.33 | 1.39 | 1.45 | V | ≤ 1.5 | extracted |
| Highest VCE of a biased npn13G2 from the supply ramp through wake-up | code 11, 10 ns supply ramps with PD high | 1.92 | 2.05 | 2.45 | V | ≤ 1.5 (**missed**) | extracted |
| Highest EN, or VDD − EN_B, in a supply ramp | 3 µs ramps, PD high, VDD above 1 V, every order | 0.00147 | 0.00196 | 0.00284 | V | ≤ 0.3 | extracted |
| Highest npn13G2 base in a supply ramp | 3 µs ramps, PD high, VDD above 1 V, every order | 0.00285 | 0.00745 | 0.0146 | V | ≤ 0.1 | extracted |
| npn13G2 current above 1.5 V of VCE in a supply ramp | 3 µs ramps, PD high, VDD above 1 V, every order | 0.00149 | 0.00685 | 0.0232 | µA | ≤ 10 | extracted |
| Highest rppd current density | every code | 0.626 | 0.756 | 0.889 | mA/µm | ≤ 1.2 | extracted |
| Tail current against its ratio of IREF | every code | 0.562 | 0.562 | 3.58 | % | ≤ 5 | extracted |
| Gain over 30 mismatch samples, lowest | code 11, tt |  | 20.8 |  | dB | ≥ 18 | extracted |
| Output offset, sigma of 30 mismatch samples | code 11, tt |  | 26.8 |  | mV | reported | extracted |
| Model gain | code 11, 1 GHz tone | 21.4 | 21.9 | 22.3 | dB | ≥ 18 | model |
| Model against the whole chain | code 11, 1 GHz tone | 0.00475 | 0.00707 | 0.00982 | dB | ≤ 0.5 | model against extracted |
<!-- end -->

Inputs larger than the overload of the VCE row take the input-stage tail above 1.5 V at the
fast, cold corner.

## Gain and match

![Differential gain at each code](gain.png)

![Input match at each code](match.png)

The code steps and their largest departure from 6 dB, from the steps bench:

<!-- results.py: steps -->
| Quantity | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Step 00 to 01 at 1 GHz (dB) | 6.39 | 6.30 | 6.29 | 6.45 |
| Step 01 to 10 at 1 GHz (dB) | 6.05 | 6.07 | 5.99 | 6.04 |
| Step 10 to 11 at 1 GHz (dB) | 6.07 | 6.04 | 5.96 | 6.10 |
| Largest error at 1 GHz (dB) | 0.385 | 0.295 | 0.287 | 0.452 |
| Largest error, 100 MHz to 3 GHz (dB) | 0.927 | 1.28 | 1.16 | 0.640 |
<!-- end -->

The first step falls with frequency because capacitance at the gain stage's emitters
bypasses the 1080 Ω degeneration of code 00, which lifts the gain of code 00 towards 3 GHz. The
band-wide step row is missed at every corner and stands open with its three attempts.

## Noise

The noise parameters at 1 GHz and code 11 come from the noiseparam bench, which drives the
amplifier from a matched 100 Ω source and from a 200 Ω source behind a 0.9 ns line, and extracts
Tmin, N and Γopt from the noise temperature against the source reflection. N is Rn·Gopt. NF is
that of the 100 Ω differential source, with the source at 290 K.

<!-- results.py: noise -->
| Quantity | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Tmin (K) | 255 | 335 | 223 | 208 |
| NFmin (dB) | 2.74 | 3.34 | 2.48 | 2.35 |
| NF, 100 Ω source (dB) | 2.85 | 3.52 | 2.64 | 2.40 |
| N = Rn·Gopt | 0.297 | 0.391 | 0.261 | 0.241 |
| Rn (Ω) | 44.0 | 63.4 | 43.2 | 31.8 |
| \|Γopt\| | 0.195 | 0.238 | 0.248 | 0.140 |
| ∠Γopt (deg) | 8.60 | 8.02 | 7.44 | 10.4 |
| \|S11\| | 0.0603 | 0.0947 | 0.0904 | 0.0309 |
| ∠S11 (deg) | −35.3 | −25.3 | −26.0 | −70.9 |
| \|Γopt − S11*\| | 0.144 | 0.150 | 0.165 | 0.128 |
<!-- end -->

![Noise optimum and the conjugate of S11 at each corner](smith.png)

## Power-down and wake-up

While PD is high, BIAS_ON, BOOST and READY are low and CLAMP is high. When PD falls, BIAS_ON
and BOOST rise at once. The sequencer gates CLK while PD is high and synchronises the release
through two flip-flops. BOOST falls on the 4th rising CLK edge after PD falls, and CLAMP falls
with READY rising on the 12th. PD rising returns every output to the power-down state at once.
Without CLK the macro stays clamped with READY low.

With PD high, each supply must take at least 3 µs to rise from 0 V to its level. Through such
ramps, together or either supply first, EN_B stays high, the base line and every npn13G2 base
stay within 15 mV of VSS, and no npn13G2 carries more than 0.03 µA while its VCE is above
1.5 V (ramp rows in the characteristics, every corner). Faster ramps turn the amplifier on
briefly even though PD is high, because each ratioed node of the level shifter rises only
through its weak pmos and lags VDD, so EN_B falls and the bases are released. With 300 ns
ramps EN_B falls 1.2 V below VDD and the followers' bases reach 1.26 V at ss_hot. With 10 ns
ramps, as in the wake benches, a follower tail carries 0.5 mA above 1.5 V of VCE at ss_hot with
VDD first. Ramps of 1 to 1.5 µs hold EN_B within 0.4 V of VDD but still lift some bases to 0.4
to 0.6 V at ss_cold. These figures come from `measure/ramp_bench.py` with shorter ramps, run outside CI
with the input and gain stages extracted.

| Event | CLK edge after PD falls | Time at 200 MHz |
|---|---|---|
| BIAS_ON and BOOST rise | none | at once |
| BOOST falls | 4th | 15 to 20 ns |
| CLAMP falls, READY rises | 12th | 55 to 60 ns |
| Output within 1 dB | | 2 to 3 ns after CLAMP falls at the four corners above, and later with slow transistors at −20 C and high VDD |

![Wake-up from power-down](wake.png)

The diagram is the tt run of the wake bench, with the sequencer's RTL in Icarus through
d_cosim and a 10 mV, 1 GHz tone through 100 pF coupling capacitors. In the 10 ns supply ramp
before PD falls the gain pair, and during wake-up the input pair and the follower tails, pass
1.5 V of VCE while they carry current, which the wake_vce rows hold as open. The pd, power and supply-order benches simulate the sequencer as the gate netlist
that the kit's OpenROAD flow routes (`flow/run_flow.py`, 200 MHz, slow and fast Liberty with a
5 % derate), so that what is timed is what is simulated. The flow's KLayout DRC runs with the
deck's density rules off, because density is judged on the filled chip and a bare block of
this size cannot meet it.

The sequencer's RTL passes the logic testbench (`benches/logic_tb.sv`, the model standing in
for the analog macro, PD falling at 1,000 seeded phases against CLK) and the reset test
(`benches/reset_tb.sv`), whose figures are in the characteristics above and in the README.

## Area and layout

| Block | Size | Area |
|---|---|---|
| input_stage | 101.2 × 41.0 µm | 4149 µm² |
| gain_stage | 52.2 × 62.9 µm | 3283 µm² |

The areas are the bounding boxes of the drawn blocks, as the sign-off run measures them. The
pictures are drawn by `doc/layout_plots.py` from the GDS that `make layout` writes.

![Input stage layout](layout_input_stage.png)

![Gain stage layout](layout_gain_stage.png)

## Model

`model/algshuntvga_model.sv` is a real-number model of the analog macro for Icarus at a fixed
step, 1 ps in the model bench and the long records and 10 ps in the logic testbench. The sequencer's RTL drives its BIAS_ON, BOOST and CLAMP inputs. Its equations are:

| Stage | Equation |
|---|---|
| input noise | e = EMF + n, n Gaussian with σ = noise_nv·√(1 / (2·step)), seeded |
| gain and poles | Vlin(s) = e·10^(gain_db/20)/2 · (1 + s/ωz) / ((1 + s/ω1)(1 + s/ω2)), by the bilinear transform |
| bias | Vlin times 1 − exp(−t/bias_tau) after BIAS_ON rises, and times 10^(clamp_db/20) while CLAMP is high |
| compression | Vout = vsat·tanh(Vlin/vsat), differential |
| power-down | both outputs at out_pd_v at once, the filter state cleared |

The model bench (`measure/model_bench.py`) takes the parameters from block runs at each corner.
The input stage loaded by the gain stage, and the gain stage and output buffer loaded by the
next stage's 100 Ω, give an ac response per code, and their product is fitted with one zero and
two poles from 100 MHz to 10 GHz. The zero follows the emitter capacitance that lifts the low
codes. Tone steps of the output end at code 11 set the tanh level at the same 1 dB compression,
.noise of the input stage with the source at 290 K gives the input noise density, and a short
bias transient from power-down with the sequencer's BOOST timing gives the bias time constant.
The bench then runs the whole chain on transistors with a 10 mV, 1 GHz tone at code 11 and
drives the model in Icarus with the same tone, from PD falling with the sequencer's RTL.

<!-- results.py: model -->
| Quantity | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Whole chain on transistors, 1 GHz tone, code 11 (dB) | 21.9 | 22.2 | 22.3 | 21.4 |
| Model, same tone (dB) | 21.9 | 22.2 | 22.3 | 21.4 |
| Distance between the two (dB) | 0.00707 | 0.00914 | 0.00982 | 0.00475 |
| Model wake-up, PD falling to within 1 dB (ns) | 58.0 | 57.0 | 58.0 | 58.0 |
| gain_db_0, low-frequency gain, code 00 (dB) | 3.15 | 3.52 | 3.79 | 2.65 |
| gain_db_1, low-frequency gain, code 01 (dB) | 9.76 | 10.1 | 10.3 | 9.28 |
| gain_db_2, low-frequency gain, code 10 (dB) | 15.9 | 16.2 | 16.4 | 15.4 |
| gain_db_3, low-frequency gain, code 11 (dB) | 21.9 | 22.3 | 22.3 | 21.5 |
| zero, pole 1, pole 2, code 00 (GHz) | 3.87 / 11.6 / 32.8 | 3.41 / 10.2 / 20.5 | 3.63 / 10.8 / 22.8 | 4.39 / 14.6 / 33.5 |
| zero, pole 1, pole 2, code 01 (GHz) | 8.16 / 11.0 / 27.7 | 6.63 / 8.09 / 23.6 | 7.18 / 8.87 / 25.4 | 8.84 / 11.6 / 51.7 |
| zero, pole 1, pole 2, code 10 (GHz) | 145 / 14.2 / 80.8 | 8.32 / 8.92 / 9.93 | 131 / 12.1 / 55.6 | 63.7 / 18.7 / 42.6 |
| zero, pole 1, pole 2, code 11 (GHz) | 140 / 13.1 / 22.3 | 36.3 / 11.0 / 14.7 | 158 / 11.3 / 19.6 | 60.9 / 19.0 / 19.3 |
| clamp_db, gain change while clamped (dB) | −5.36 | −1.95 | −5.25 | −7.54 |
| vsat_v, tanh level, differential peak (V) | 0.918 | 0.706 | 0.838 | 0.779 |
| noise_nv, input noise density, source included (nV/√Hz) | 1.61 | 1.72 | 1.59 | 1.54 |
| bias_tau_ns, bias time constant (ns) | 5.83 | 5.51 | 6.65 | 6.18 |
| out_cm_v, output common mode (V) | 0.830 | 0.446 | 0.740 | 1.12 |
<!-- end -->

`make eyes` and `make sweep` run long records on the model alone, with the typical parameters
in `model/tt.params`, and write [eyes.md](eyes.md) and [sweep.md](sweep.md).

![PRBS15 eye at code 11, model](eyes.png)

![Gain and compression at every code, model](sweep.png)

## Open items

`signoff/pending` lists what is not met. The speed-up path is not built, and BOOST drives
nothing. The three wake-up VCE rows are missed at every corner, because that path, the power-on
hold and the ordered wake-up that would hold them are not built. The band-wide step row is
missed at every corner after three recorded attempts, which the configuration keeps with the
row. The kit's DRC deck, as the sign-off runs it, misses three of the layout rule test cases,
and `layout/rules.py` measures those rules on both drawn blocks instead.
