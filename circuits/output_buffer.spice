* output_buffer: npn13G2 emitter followers with output clamp

.subckt output_buffer INP INN OUTP OUTN CLP_B NBIAS EN_B VDD VSS

* followers, 6 mA each, twice the peak load current of a 0.6 Vppd output
xq1 COLL INP OUTP VSS npn13G2 Nx=6
xq2 COLL INN OUTN VSS npn13G2 Nx=6

* collector rail about 0.58 V below VDD, as far as the gain stage's rail sits below VDD plus 0.4 V
* the sum of both follower currents is fixed, so the drop does not move with the signal
xrc VDD COLL VSS rppd w=8u l=1.22u
xcd1 COLL VSS cap_cmim w=30u l=30u
xcd2 COLL VSS cap_cmim w=30u l=30u

* tails, 60 units of 100 uA each
xt1 OUTP NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt2 OUTP NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt3 OUTP NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt4 OUTP NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt5 OUTP NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt6 OUTP NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt7 OUTN NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt8 OUTN NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt9 OUTN NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt10 OUTN NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt11 OUTN NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt12 OUTN NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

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

.ends output_buffer
