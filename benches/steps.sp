ALG Shunt VGA gain steps between adjacent codes
.include ../circuits/algshuntvga.spice
.include static.inc
.include balun.inc
.include load.inc
.param gain_code=0

vsig src 0 dc 0 ac 1
rsource src p 100

xdut inp inn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga

.control
ac lin 291 100meg 3g
let sdd21_0 = db(2*(v(outp)-v(outn)))
alterparam gain_code=1
reset
ac lin 291 100meg 3g
let sdd21_1 = db(2*(v(outp)-v(outn)))
alterparam gain_code=2
reset
ac lin 291 100meg 3g
let sdd21_2 = db(2*(v(outp)-v(outn)))
alterparam gain_code=3
reset
ac lin 291 100meg 3g
let sdd21_3 = db(2*(v(outp)-v(outn)))

* step errors at 1 GHz, the 91st point, and over the band
let error_1 = abs(ac2.sdd21_1 - ac1.sdd21_0 - 6)
let error_2 = abs(ac3.sdd21_2 - ac2.sdd21_1 - 6)
let error_3 = abs(ac4.sdd21_3 - ac3.sdd21_2 - 6)
let at_1 = error_1[90]
let at_2 = error_2[90]
let at_3 = error_3[90]
let at_12 = (at_1 + at_2 + abs(at_1 - at_2))/2
let step_error_db = (at_12 + at_3 + abs(at_12 - at_3))/2
let wide_1 = vecmax(error_1)
let wide_2 = vecmax(error_2)
let wide_3 = vecmax(error_3)
let wide_12 = (wide_1 + wide_2 + abs(wide_1 - wide_2))/2
let step_error_wide_db = (wide_12 + wide_3 + abs(wide_12 - wide_3))/2
let check_ghz = frequency[90]/1e9
let step_1_db = ac2.sdd21_1[90] - ac1.sdd21_0[90]
let step_2_db = ac3.sdd21_2[90] - ac2.sdd21_1[90]
let step_3_db = ac4.sdd21_3[90] - ac3.sdd21_2[90]
print check_ghz step_1_db step_2_db step_3_db step_error_db step_error_wide_db
.endc
.end
