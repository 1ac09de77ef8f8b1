ALG Shunt VGA supply ramps with PD high
* measure/ramp_bench.py runs this deck once per supply order, with the models, cells, top, the
* ramp's parameters (ramp, vdd_start, vddl_start) and the probes added
.include coupled_source.inc
.include load.inc

* linear ramps from 0 V
vdd vdd 0 pwl(0 0 {ramp} {vdd}) td={vdd_start}
vddl vddl 0 pwl(0 0 {ramp} {vlogic}) td={vddl_start}

* the sequencer's outputs while PD is high, each from a kit buffer on VDDL
xbiason bias_on 0 vddl 0 sg13g2_buf_1
xboost boost 0 vddl 0 sg13g2_buf_1
xclamp clamp vddl vddl 0 sg13g2_buf_1
xg1 g1 vddl vddl 0 sg13g2_buf_1
xg0 g0 vddl vddl 0 sg13g2_buf_1

* reference current from a pmos mirror on VDD, so that it follows the ramp
bptat refgate 0 i=100u*(temper+273.15)/300.15
xrefdiode refgate refgate vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrefout irefout refgate vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
viref irefout iref 0

* quiet 100 ohm differential source through 100 pF a pin
vsig src 0 0
rsource src p 100

xdut pinp pinn outp outn g1 g0 bias_on boost clamp iref vdd vddl 0 algshuntvga

* a tighter reltol and trtol than the sign-off's: at ss_hot the step control failed on the
* reference diode, at zero current, as VDDL passed 0.7 V after VDD (timestep too small)
.option reltol=5e-5 trtol=1
.end
