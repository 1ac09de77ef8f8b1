ALG Shunt VGA input stage alone, loaded by the gain stage
.include balun.inc
* fixture, the bias line from the schematic of its block
.include ../circuits/bias_distributor.spice
.param gain_code=3

* supply, reference and the woken macro's control lines
vdd vdd 0 {vdd}
.include iref.inc
venable enablesrc 0 {vdd}
vdisable disablesrc 0 0
renable enablesrc en 1k
rdisable disablesrc en_b 1k
rswitch1 enablesrc s1 1k
rswitch2 enablesrc s2 1k
rswitch3 enablesrc s3 1k

* 100 ohm differential source
vsig src 0 dc 0 ac 1
rsource src p 100

xbias iref bias en en_b 0 0 vdd 0 bias_distributor
xin inp inn c1p c1n bias en_b vdd 0 input_stage
xgain c1p c1n c2p c2n s1 s2 s3 en bias en_b vdd 0 gain_stage

.control
op
ac dec 50 10meg 20g
let sdd11 = db(2*v(p)-1)
let gain = db(2*(v(c1p)-v(c1n)))
meas ac s11_db max sdd11 from=100meg to=3g
meas ac gain_db find gain at=1g
meas ac gain_low find gain at=100meg
let level = gain_low - 3
meas ac bw_hz when gain=$&level fall=1
let bw_ghz = bw_hz/1e9
print bw_ghz
.endc
.end
