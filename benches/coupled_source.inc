* 100 ohm differential source through an ideal 1:1 balun and a coupling capacitor on each pin
* the capacitors are the largest common-mode capacitance the pins allow, 100 pF each; they start
* discharged, at the power-down level of the pins, and the balun's centre tap returns their charge
.include balun.inc
rbalunmid balunmid 0 1
ccouplep inp pinp 100p
ccouplen inn pinn 100p
