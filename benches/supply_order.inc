* wake-up after one supply order, set by vdd_first, with PD high until both supplies are up
* measure/wake.py runs it with the models, cells, top and probes added
.include ../build/rtl/sequencer.spice
.include coupled_source.inc
.include load.inc
.include iref.inc
.param vdd_start={20n*(1-vdd_first)}
.param vddl_start={20n*vdd_first}

* supplies, one 20 ns after the other, 10 ns ramps
vdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start+10n} {vdd})
vddl vddl 0 pwl(0 0 {vddl_start} 0 {vddl_start+10n} {vlogic})

* PD, CLK and the gain code come from the VDDL domain and rise with it
* PD falls at 50 ns with a 50 ps edge, CLK runs at 200 MHz throughout
vpdshape pdshape 0 pwl(0 1 50n 1 50.05n 0)
bpd pdsrc 0 v=v(vddl)*v(pdshape)
rpd pdsrc pd 50
vclockshape clockshape 0 pulse(0 1 1n 50p 50p 2.45n 5n)
bclock clocksrc 0 v=v(vddl)*v(clockshape)
rclock clocksrc clock 50
bg1 g1src 0 v=v(vddl)*floor(gain_code/2)
bg0 g0src 0 v=v(vddl)*(gain_code-2*floor(gain_code/2))
rg1 g1src g1 1k
rg0 g0src g0 1k

* 1 GHz tone from a 100 ohm differential source, on throughout
vsig src 0 sin(0 10m 1g)
rsource src p 100

xsequencer clock pd bias_on boost clamp ready vddl 0 sequencer
xdut pinp pinn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga

* ends 100 ns after PD falls, with READY well before the last 20 one-period windows
.tran 5p 150n 0 10p
