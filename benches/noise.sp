ALG Shunt VGA noise figure from a 100 ohm differential source
.include ../circuits/algshuntvga.spice
.include static.inc
.include balun.inc
.include load.inc
.param gain_code=3

* source resistor at 290 K at every corner
* ngspice-45 makes a resistor with an instance temp noisy at temp + tnom (300.15 K), whatever the
* circuit temperature, so -10.15 gives 290 K. source_k reads it back from this run.
vsig src 0 dc 0 ac 1
rsource src p 100 temp=-10.15

xdut inp inn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga

.control
noise v(outp,outn) vsig lin 1 1g 1g 1
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*100))
let source_k = (onoise_rsource*inoise_spectrum/onoise_spectrum)^2/(4*1.380649e-23*100)
print nf_db
print source_k
.endc
.end
