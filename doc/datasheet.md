# ALG Shunt VGA datasheet

ALG Shunt VGA is a differential shunt-feedback variable-gain amplifier on IHP SG13G2, matched
to 100 Ω differential, with four gain codes 6 dB apart and at least 18 dB at code 11 up to
3 GHz. It runs from 2.5 V with 1.2 V logic, takes a 100 µA PTAT reference current, and wakes
from power-down under a 200 MHz clocked sequencer. Pins and their rules are in the README.

Every figure here comes from the last sign-off run, with the input stage and the gain stage as
Magic extracts their layouts and the other blocks as hand-written SPICE with junction areas and
estimated wire loads. None comes from the real-number model, which does not exist yet. The
tables name the run that made them.

## Operating conditions

| Quantity | Range |
|---|---|
| VDD | 2.375 V to 2.625 V |
| VDDL | 1.08 V to 1.32 V |
| Temperature | −20 C to 100 C |
| IREF | 100 µA at 27 C, PTAT, compliance to VDD |
| CLK | 200 MHz |
| Common-mode capacitance on INP, INN | at most 100 pF per pin |
| Load | 100 Ω differential, up to 100 fF per pin |

## Electrical characteristics

The README's results table gives the typical and worst figure of every row, and
[results.md](results.md) every row at every corner, all from `signoff run
signoff/algshuntvga.toml`. The corners are tt (2.5 V, 27 C), ss_hot (2.375 V, 100 C, passives
and HBT at wcs), ss_cold (2.375 V, −20 C, wcs) and ff_cold (2.625 V, −20 C, bcs).

Gain at code 11 is 21.2 to 21.9 dB over the corners, with −3 dB bandwidth of 7.6 GHz or more.
The four codes sit 6 dB apart within 0.45 dB at 1 GHz. From 100 MHz to 3 GHz the first step
departs from 6 dB by up to 0.93 dB at tt and 1.28 dB at ss_hot, because the emitter capacitance
of the drawn gain stage lifts code 00 at high frequency (steps bench, extracted input and gain
stages, last sign-off run).

| Block | Size | Area |
|---|---|---|
| input_stage | 101.2 × 41.0 µm | 4149 µm² |
| gain_stage | 52.2 × 62.9 µm | 3283 µm² |

The areas are the bounding boxes of the drawn blocks (signoff's figures in the same run).

## Noise parameters

From the noiseparam bench (wide-band frequency-variation method, matched and mismatched
source, 0.5 to 6 GHz) at 1 GHz and code 11, all four corners from the last sign-off run, with
the input and gain stages extracted. N is Rn·Gopt.

| Quantity | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Tmin (K) | 255 | 335 | 223 | 208 |
| N | 0.297 | 0.391 | 0.261 | 0.241 |
| Rn (Ω) | 44.0 | 63.4 | 43.2 | 31.8 |
| \|Γopt\| | 0.195 | 0.238 | 0.248 | 0.140 |
| ∠Γopt (deg) | 8.6 | 8.0 | 7.4 | 10.4 |
| \|S11\| | 0.060 | 0.095 | 0.090 | 0.031 |
| ∠S11 (deg) | −35.3 | −25.3 | −26.0 | −70.9 |
| \|Γopt − S11*\| | 0.144 | 0.150 | 0.165 | 0.128 |

The optimum stays within 0.17 of the conjugate of S11 at every corner (0.128 to 0.165). The
noise figure with a 100 Ω differential source is 2.40 to 3.52 dB (noise and noiseparam benches,
extracted input and gain stages, last sign-off run).


## Power-down and wake-up

In power-down the macro draws 3.3 µA from VDD, VDDL and IREF together at ff_cold and 100 C,
with CLK running at 200 MHz into the transistor-level sequencer (pd bench, extracted input and
gain stages, last sign-off run). The level shifter has no VDDL-present detector any more; its ratioed stages
draw current only while their input is high, which is never the case in power-down.

After PD falls, BOOST falls on the 4th CLK edge and READY rises on the 12th, 56.2 to 56.6 ns
later. The tone at the output is within 1 dB of its final amplitude 58 to 59 ns after PD
falls at every corner, also after either supply order, with the inputs driven through 100 pF
coupling capacitors (wake benches, extracted input and gain stages). During wake-up the input
pair, while the coupling capacitors charge, and the follower tails pass 1.5 V of VCE while
carrying current: 1.92 to 2.45 V over the corners; the rows wake_vce, wake_vdd_first_vce and wake_vddl_first_vce
are listed as open.

## Curves

Drawn by `doc/plots.py` from the tt waveforms of the sign-off run, and the layouts by
`doc/layout_plots.py` from the GDS that `make layout` writes.

![Differential gain at each code](gain.png)

![Input match at each code](match.png)

![Wake-up from power-down](wake.png)

![Input stage layout](layout_input_stage.png)

![Gain stage layout](layout_gain_stage.png)
