ALG Shunt VGA wake-up from power-down with the sequencer
.include ../circuits/algshuntvga.spice
.include sequencer_cosim.spice
.include load.inc
.include coupled_source.inc
.param gain_code=3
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

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save outp outn pd ready vdd#branch xdut.c1n xdut.c2n xdut.xin.tail xdut.xgain.e1 xdut.xout.coll
+ @q.xdut.xin.xq1a.qnpn13g2[ic] @q.xdut.xgain.xq1.qnpn13g2[ic] @q.xdut.xout.xq1.qnpn13g2[ic]
tran 5p 200n 0 10p
let vod = v(outp)-v(outn)
let idd = -i(vdd)
let vce_input = v(xdut.c1n)-v(xdut.xin.tail)
let vce_gain = v(xdut.c2n)-v(xdut.xgain.e1)
let vce_follower = v(xdut.xout.coll)-v(outp)
let ic_input = @q.xdut.xin.xq1a.qnpn13g2[ic]
let ic_gain = @q.xdut.xgain.xq1.qnpn13g2[ic]
let ic_follower = @q.xdut.xout.xq1.qnpn13g2[ic]
wrdata wake.txt vod v(pd) v(ready) idd vce_input vce_gain vce_follower ic_input ic_gain ic_follower
.endc
.end
