ALG Shunt VGA power-down current into VDD, VDDL and IREF
.include ../circuits/algshuntvga.spice
.include ../build/rtl/sequencer.spice
.include powerdown.inc
.param gain_code=3

.control
tran 50p 600n
meas tran vdd_present avg i(vdd) from=100n to=290n
meas tran vddl_present avg i(vddl) from=100n to=290n
meas tran iref_present avg i(viref) from=100n to=290n
meas tran vdd_absent avg i(vdd) from=400n to=590n
meas tran vddl_absent avg i(vddl) from=400n to=590n
meas tran iref_absent avg i(viref) from=400n to=590n
let present_ua = (abs(vdd_present) + abs(vddl_present) + abs(iref_present))*1e6
let absent_ua = (abs(vdd_absent) + abs(vddl_absent) + abs(iref_absent))*1e6
let idd_ua = (present_ua + absent_ua + abs(present_ua - absent_ua))/2
print present_ua absent_ua idd_ua
.endc
.end
