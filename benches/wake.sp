ALG Shunt VGA wake-up from power-down with the sequencer
* measure/wake.py runs this deck with the models, cells, top and probes added
.include sequencer_cosim.spice
.include load.inc
.include coupled_source.inc
.param tone_amplitude=10m

vdd vdd 0 {vdd}
vddl vddl 0 {vlogic}
.include iref.inc

* 200 MHz clock and PD, 50 ps edges behind 50 ohm
vclock clocksrc 0 pulse(0 {vlogic} 1n 50p 50p 2.45n 5n)
rclock clocksrc clock 50
vpd pdsrc 0 pwl(0 {vlogic} 20n {vlogic} 20.05n 0)
rpd pdsrc pd 50
vg1 g1src 0 {vlogic*floor(gain_code/2)}
vg0 g0src 0 {vlogic*(gain_code-2*floor(gain_code/2))}
rg1 g1src g1 1k
rg0 g0src g0 1k

* 1 GHz tone from a 100 ohm differential source, on throughout
vsig src 0 sin(0 {tone_amplitude} 1g)
rsource src p 100

xsequencer clock pd bias_on boost clamp ready vddl 0 sequencer_cosim
xdut pinp pinn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga

.tran 5p 200n 0 10p
.end
