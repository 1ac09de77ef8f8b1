* wake-up after one supply order, set by vdd_first, with PD high until both supplies are up
.include ../circuits/algshuntvga.spice
.include ../build/rtl/sequencer.spice
.include coupled_source.inc
.include load.inc
.include iref.inc
.param gain_code=3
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

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

save outp outn pd ready vdd#branch xdut.c1n xdut.c2n xdut.xin.tail xdut.xgain.e1 xdut.xout.coll
+ @q.xdut.xin.xq1a.qnpn13g2[ic] @q.xdut.xgain.xq1.qnpn13g2[ic] @q.xdut.xout.xq1.qnpn13g2[ic]
tran 5p 220n 0 10p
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
