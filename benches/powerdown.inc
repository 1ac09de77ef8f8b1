* power-down with VDDL present to 300 ns, then absent
* PD, CLK and the gain code come from the VDDL domain and fall with it
.include iref.inc
.include balun.inc
.include load.inc
vdd vdd 0 pwl(0 0 5n {vdd})
vddl vddl 0 pwl(0 0 5n {vlogic} 300n {vlogic} 310n 0)
vclockraw clockraw 0 pulse(0 1 1n 50p 50p 2.45n 5n)
bclock clocksrc 0 v=v(clockraw)*v(vddl)
rclock clocksrc clock 50
bpd pdsrc 0 v=v(vddl)
rpd pdsrc pd 50
bg1 g1src 0 v=v(vddl)*floor(gain_code/2)
bg0 g0src 0 v=v(vddl)*(gain_code-2*floor(gain_code/2))
rg1 g1src g1 1k
rg0 g0src g0 1k

* quiet 100 ohm differential source
vsig src 0 0
rsource src p 100

xsequencer clock pd bias_on boost clamp ready vddl 0 sequencer
xdut inp inn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga
