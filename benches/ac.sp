ALG Shunt VGA small-signal gain, bandwidth and input match
.include ../circuits/algshuntvga.spice
.include static.inc
.include balun.inc
.include load.inc
.param gain_code=3

* 100 ohm differential source
vsig src 0 dc 0 ac 1
rsource src p 100

* the code as a voltage, so that the control section can read it
vcode codevalue 0 {gain_code}
rcode codevalue 0 1k

xdut inp inn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga

.control
op
let code = v(codevalue)

* pin levels for the datasheet
let input_cm_v = (v(inp)+v(inn))/2
let output_cm_v = (v(outp)+v(outn))/2
let iref_pin_v = v(iref)
print input_cm_v output_cm_v iref_pin_v

ac dec 50 10meg 20g
let sdd21 = db(2*(v(outp)-v(outn)))
let sdd11 = db(2*v(p)-1)
meas ac gain_db min sdd21 from=100meg to=3g
meas ac gain_low find sdd21 at=100meg

* bandwidth at the highest code only, where the response falls off without peaking
if op1.code > 2.5
  let level = gain_low - 3
  meas ac bw_hz when sdd21=$&level fall=1
  let bw_ghz = bw_hz/1e9
  print bw_ghz
end
meas ac s11_db max sdd11 from=100meg to=3g

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac.txt sdd21 sdd11
.endc
.end
