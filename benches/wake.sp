ALG Shunt VGA wake-up from power-down with the sequencer
* measure/wake.py runs this deck with the models, cells, top and probes added
.include sequencer_cosim.spice
.include load.inc
.include coupled_source.inc
.param tone_amplitude=10m

* both supplies ramp up together in 10 ns with PD high, so that the run reaches the power-down
* state by transient: ngspice's operating point of the power-down state, with every node that
* only junctions reach, was not found at some corners (design notes)
vdd vdd 0 pwl(0 0 10n {vdd})
vddl vddl 0 pwl(0 0 10n {vlogic})
.include iref.inc

* 200 MHz clock and PD from the VDDL domain, 50 ps edges behind 50 ohm; PD falls at 50 ns
vclockshape clockshape 0 pulse(0 1 1n 50p 50p 2.45n 5n)
bclock clocksrc 0 v=v(vddl)*v(clockshape)
rclock clocksrc clock 50
vpdshape pdshape 0 pwl(0 1 50n 1 50.05n 0)
bpd pdsrc 0 v=v(vddl)*v(pdshape)
rpd pdsrc pd 50
bg1 g1src 0 v=v(vddl)*floor(gain_code/2)
bg0 g0src 0 v=v(vddl)*(gain_code-2*floor(gain_code/2))
rg1 g1src g1 1k
rg0 g0src g0 1k

* 1 GHz tone from a 100 ohm differential source, on throughout
vsig src 0 sin(0 {tone_amplitude} 1g)
rsource src p 100

xsequencer clock pd bias_on boost clamp ready vddl 0 sequencer_cosim
xdut pinp pinn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga

* ends 100 ns after PD falls
* a tighter reltol than the sign-off's 1e-4: with the extracted input stage, the step control
* failed at ss_cold as its tails turned on (timestep too small at 78.6 ns)
.option reltol=5e-5
.tran 5p 150n 0 10p
.end
