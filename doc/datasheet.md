# ALG Shunt VGA datasheet

ALG Shunt VGA is a differential shunt-feedback variable-gain amplifier on IHP SG13G2, matched
to 100 Ω differential, with four gain codes 6 dB apart and at least 18 dB at code 11 up to
3 GHz. It runs from 2.5 V with 1.2 V logic, takes a 100 µA PTAT reference current, and wakes
from power-down under a 200 MHz clocked sequencer. Pins and their rules are in the README.

Every figure here comes from the schematic (hand-written SPICE with junction areas and estimated
wire loads). None comes from an extracted layout or from the real-number model, which do not
exist yet. The tables name the run that made them.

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

Gain at code 11 is 19.6 to 21.9 dB over the corners, with −3 dB bandwidth of 8.9 GHz or more.
The four codes sit 6 dB apart within 0.72 dB at 1 GHz. Towards 3 GHz the lower codes rise
(see the gain curves), so that the worst step error across the band is 2.0 dB at ss_hot.

## Noise parameters

From the noiseparam bench (wide-band frequency-variation method, matched and mismatched
source, 0.5 to 6 GHz) at 1 GHz and code 11. The tt column is from the sign-off run, the others
from `signoff sim signoff/algshuntvga.toml noiseparam --corner CORNER` on the same sources.

| Quantity | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Tmin (K) | 281 | 396 | 250 | 221 |
| N | 0.447 | 0.722 | 0.441 | 0.301 |
| \|Γopt\| | 0.204 | 0.266 | 0.258 | 0.138 |
| ∠Γopt (deg) | 7.2 | 6.8 | 6.3 | 8.8 |
| \|S11\| | 0.076 | 0.162 | 0.111 | 0.032 |
| ∠S11 (deg) | −30.5 | −17.3 | −23.4 | −105.6 |
| \|Γopt − S11*\| | 0.138 | 0.111 | 0.155 | 0.145 |

The optimum stays within 0.16 of the conjugate of S11 at every corner. The noise figure with a
100 Ω differential source is 2.5 to 4.0 dB.

## Power-down and wake-up

In power-down the macro draws 8.3 µA from VDD, VDDL and IREF together at ff_cold and 100 C,
with CLK running at 200 MHz into the transistor-level sequencer. Most of it is the VDDL-present
detector (about 5 µA from VDD) and the clock pin of the sequencer's clock gate. With VDDL at
0 V the current falls to 0.05 µA.

After PD falls, BOOST falls on the 4th CLK edge and READY rises on the 12th, 56.2 to 56.6 ns
later. The tone at the output is within 1 dB of its final amplitude 58 to 59 ns after PD
falls at every corner, also after either supply order, with the inputs driven through 100 pF
coupling capacitors. While a follower turns on it briefly carries about 30 µA at up to 2.6 V
of VCE; this is listed as open.

## Curves

Drawn by `doc/plots.py` from the tt waveforms of the sign-off run.

![Differential gain at each code](gain.png)

![Input match at each code](match.png)

![Wake-up from power-down](wake.png)
