ALG Shunt VGA active power from VDD and VDDL
.include ../circuits/algshuntvga.spice
.include ../build/rtl/sequencer.spice
.include iref.inc
.include balun.inc
.include load.inc
.param gain_code=3

vdd vdd 0 {vdd}
vddl vddl 0 {vlogic}
vclock clocksrc 0 pulse(0 {vlogic} 1n 50p 50p 2.45n 5n)
rclock clocksrc clock 50
vpd pdsrc 0 pwl(0 {vlogic} 20n {vlogic} 20.05n 0)
rpd pdsrc pd 50
vg1 g1src 0 {vlogic*floor(gain_code/2)}
vg0 g0src 0 {vlogic*(gain_code-2*floor(gain_code/2))}
rg1 g1src g1 1k
rg0 g0src g0 1k
vsig src 0 0
rsource src p 100

xsequencer clock pd bias_on boost clamp ready vddl 0 sequencer
xdut inp inn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga

.control
tran 20p 250n
* the reference current is counted at VDD, where the chip's generator draws it
let power = -v(vdd)*i(vdd) - v(vddl)*i(vddl) + v(vdd)*i(viref)
meas tran p_w avg power from=150n to=250n
let p_mw = p_w*1e3
print p_mw
.endc
.end
