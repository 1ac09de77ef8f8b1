ALG Shunt VGA output 1 dB compression at 1 GHz
.include ../circuits/algshuntvga.spice
.include tone_steps.inc
.param gain_code=3

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 5p 123n 0 10p
let vod = v(outp)-v(outn)
wrdata p1db.txt vod
.endc
.end
