ALG Shunt VGA gain stage alone, driven by the input stage and loaded by the output buffer
.include balun.inc
* fixtures, the bias line and the next stage from the schematics of their blocks
.include ../circuits/bias_distributor.spice
.include ../circuits/output_buffer.spice
.include load.inc
.param gain_code=0

* supply, reference and the woken macro's control lines
vdd vdd 0 {vdd}
.include iref.inc
venable enablesrc 0 {vdd}
vdisable disablesrc 0 0
renable enablesrc en 1k
rdisable disablesrc en_b 1k
rclamp enablesrc clp_b 1k

* thermometer bits of the code, as the level shifter drives them
vswitch1 s1src 0 {vdd*(gain_code > 0.5)}
vswitch2 s2src 0 {vdd*(gain_code > 1.5)}
vswitch3 s3src 0 {vdd*(gain_code > 2.5)}
rswitch1 s1src s1 1k
rswitch2 s2src s2 1k
rswitch3 s3src s3 1k

* 100 ohm differential source
vsig src 0 dc 0 ac 1
rsource src p 100

xbias iref bias en en_b 0 0 vdd 0 bias_distributor
xin inp inn c1p c1n bias en_b vdd 0 input_stage
xgain c1p c1n c2p c2n s1 s2 s3 en bias en_b vdd 0 gain_stage
xout c2p c2n outp outn clp_b bias en_b vdd 0 output_buffer

.control
ac lin 291 100meg 3g
let gain_0 = db(2*(v(c2p)-v(c2n)))
alterparam gain_code=1
reset
ac lin 291 100meg 3g
let gain_1 = db(2*(v(c2p)-v(c2n)))
alterparam gain_code=2
reset
ac lin 291 100meg 3g
let gain_2 = db(2*(v(c2p)-v(c2n)))
alterparam gain_code=3
reset
ac lin 291 100meg 3g
let gain_3 = db(2*(v(c2p)-v(c2n)))

* steps at 1 GHz, the 91st point
let step_1_db = ac2.gain_1[90] - ac1.gain_0[90]
let step_2_db = ac3.gain_2[90] - ac2.gain_1[90]
let step_3_db = ac4.gain_3[90] - ac3.gain_2[90]
let error_1 = abs(step_1_db - 6)
let error_2 = abs(step_2_db - 6)
let error_3 = abs(step_3_db - 6)
let error_12 = (error_1 + error_2 + abs(error_1 - error_2))/2
let step_error_db = (error_12 + error_3 + abs(error_12 - error_3))/2
let check_ghz = frequency[90]/1e9
let gain_db = ac4.gain_3[90]
print check_ghz step_1_db step_2_db step_3_db step_error_db gain_db
.endc
.end
