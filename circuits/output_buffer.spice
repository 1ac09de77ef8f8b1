* output_buffer: npn13G2 emitter followers with output clamp

.subckt output_buffer INP INN OUTP OUTN CLP_B BIAS EN_B VDD VSS

* followers, 6 mA each, twice the peak load current of a 0.6 Vppd output
xq1 COLL INP OUTP VSS npn13G2 Nx=6
xq2 COLL INN OUTN VSS npn13G2 Nx=6

* collector rail about 0.58 V below VDD, as far as the gain stage's rail sits below VDD plus 0.4 V
* the sum of both follower currents is fixed, so the drop does not move with the signal
xrc VDD COLL VSS rppd w=16u l=2.71u
xcd1 COLL VSS cap_cmim w=30u l=30u
xcd2 COLL VSS cap_cmim w=30u l=30u

* tails, 60 units of IREF a side, two copies of the reference leg with six emitters each
xt1 OUTP BIAS ET1 VSS npn13G2 Nx=6
xt2 OUTP BIAS ET2 VSS npn13G2 Nx=6
xt3 OUTN BIAS ET3 VSS npn13G2 Nx=6
xt4 OUTN BIAS ET4 VSS npn13G2 Nx=6
xre1 ET1 VSS VSS rppd w=6u l=0.89u
xre2 ET2 VSS VSS rppd w=6u l=0.89u
xre3 ET3 VSS VSS rppd w=6u l=0.89u
xre4 ET4 VSS VSS rppd w=6u l=0.89u

* clamp between the follower bases
* a pmos, because the bases sit about 0.45 V below VDD where an nmos would not turn on
* about 150 ohm against the 300 ohm differential source
xclamp INP CLP_B INN VDD sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* base pull-downs in power-down
xpd1 INP EN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd2 INN EN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire load
cw1 OUTP VSS 15f
cw2 OUTN VSS 15f
cw3 COLL VSS 10f

.nodeset v(OUTP)=1.0 v(OUTN)=1.0 v(COLL)=1.9
.nodeset v(xt1.t)=0 v(xt2.t)=0 v(xt3.t)=0 v(xt4.t)=0 v(xq1.t)=0 v(xq2.t)=0
.ends output_buffer
