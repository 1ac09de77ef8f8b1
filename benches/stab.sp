ALG Shunt VGA differential and common-mode stability factor
.include ../circuits/algshuntvga.spice
.include static.inc
.param gain_code=3
.param drive_p1=0.5 drive_n1=-0.5 drive_p2=0 drive_n2=0

* mixed-mode ports, 50 ohm a pin, dc-blocked so that the macro keeps its own operating point
vport_p1 sp1 0 dc 0 ac {drive_p1}
vport_n1 sn1 0 dc 0 ac {drive_n1}
vport_p2 sp2 0 dc 0 ac {drive_p2}
vport_n2 sn2 0 dc 0 ac {drive_n2}
rport_p1 sp1 ap1 50
rport_n1 sn1 an1 50
rport_p2 sp2 ap2 50
rport_n2 sn2 an2 50
cblock_p1 ap1 inp 1
cblock_n1 an1 inn 1
cblock_p2 ap2 outp 1
cblock_n2 an2 outn 1

xdut inp inn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga

.control
* incident and reflected waves of each mode, a = v(source)/(2 sqrt 50), b = (2 v(pin) - v(source))/(2 sqrt 50)
ac dec 20 10meg 50g
let ad1 = (v(sp1)-v(sn1))/20
let bd1 = (2*v(ap1)-v(sp1)-2*v(an1)+v(sn1))/20
let bd2 = (2*v(ap2)-v(sp2)-2*v(an2)+v(sn2))/20
let s11 = bd1/ad1
let s21 = bd2/ad1
alterparam drive_p1=0
alterparam drive_n1=0
alterparam drive_p2=0.5
alterparam drive_n2=-0.5
reset
ac dec 20 10meg 50g
let ad2 = (v(sp2)-v(sn2))/20
let bd1 = (2*v(ap1)-v(sp1)-2*v(an1)+v(sn1))/20
let bd2 = (2*v(ap2)-v(sp2)-2*v(an2)+v(sn2))/20
let s22 = bd2/ad2
let s12 = bd1/ad2
let delta = ac1.s11*s22 - s12*ac1.s21
let mu_dd = (1 - mag(ac1.s11)^2)/(mag(s22 - delta*(2*real(ac1.s11) - ac1.s11)) + mag(s12*ac1.s21))
let mu_differential = vecmin(mu_dd)

alterparam drive_p1=0.5
alterparam drive_n1=0.5
alterparam drive_p2=0
alterparam drive_n2=0
reset
ac dec 20 10meg 50g
let acm1 = (v(sp1)+v(sn1))/20
let bc1 = (2*v(ap1)-v(sp1)+2*v(an1)-v(sn1))/20
let bc2 = (2*v(ap2)-v(sp2)+2*v(an2)-v(sn2))/20
let s11 = bc1/acm1
let s21 = bc2/acm1
alterparam drive_p1=0
alterparam drive_n1=0
alterparam drive_p2=0.5
alterparam drive_n2=0.5
reset
ac dec 20 10meg 50g
let acm2 = (v(sp2)+v(sn2))/20
let bc1 = (2*v(ap1)-v(sp1)+2*v(an1)-v(sn1))/20
let bc2 = (2*v(ap2)-v(sp2)+2*v(an2)-v(sn2))/20
let s22 = bc2/acm2
let s12 = bc1/acm2
let delta = ac3.s11*s22 - s12*ac3.s21
let mu_cc = (1 - mag(ac3.s11)^2)/(mag(s22 - delta*(2*real(ac3.s11) - ac3.s11)) + mag(s12*ac3.s21))
let mu_common = vecmin(mu_cc)
let mu_min = (ac2.mu_differential + mu_common - abs(ac2.mu_differential - mu_common))/2
let mu_differential = ac2.mu_differential
print mu_differential mu_common mu_min
.endc
.end
