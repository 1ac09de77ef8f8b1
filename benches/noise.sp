ALG Shunt VGA noise figure from a 100 ohm differential source
.include ../circuits/algshuntvga.spice
.include static.inc
.include balun.inc
.include load.inc
.param gain_code=3

* source resistor at 290 K at every corner, so the noise figure keeps its reference
vsig src 0 dc 0 ac 1
rsource src p 100 temp=16.85

xdut inp inn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga

.control
noise v(outp,outn) vsig lin 1 1g 1g 1
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*100))
print nf_db
.endc
.end
