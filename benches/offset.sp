ALG Shunt VGA untrimmed output offset
.include ../circuits/algshuntvga.spice
.include static.inc
.include balun.inc
.include load.inc
.param gain_code=3

vsig src 0 0
rsource src p 100
xdut inp inn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga

.control
op
let vos_mv = (v(outp)-v(outn))*1e3
print vos_mv
.endc
.end
