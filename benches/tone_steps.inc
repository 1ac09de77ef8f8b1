* 1 GHz tone rising in 1 dB steps of 3 ns from 5 mV, from a 100 ohm differential source
* each step holds three whole periods, so the level changes at a zero crossing
.include static.inc
.include balun.inc
.include load.inc
.param step_time=3n first_step=5m steps=41
bsig src 0 v={first_step}*pow(10, min(floor(time/{step_time}), {steps}-1)/20)*sin(6.283185307179586e9*time)
rsource src p 100
xdut inp inn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga
