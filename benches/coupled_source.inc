* 100 ohm differential source through an ideal 1:1 balun and a coupling capacitor on each pin
* the capacitors are the largest common-mode capacitance the pins allow, 100 pF each; they start
* discharged, at the power-down level of the pins
ebalunp sourcep balunmid p 0 0.5
ebalunn balunmid sourcen p 0 0.5
fbalunp p 0 ebalunp -0.5
fbalunn p 0 ebalunn -0.5
rbalunmid balunmid 0 1
ccouplep sourcep inp 100p
ccouplen sourcen inn 100p
