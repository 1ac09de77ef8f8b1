* input_stage: npn13G2 pair with shunt feedback from collector to base

.subckt input_stage INP INN OUTP OUTN NBIAS EN_B VDD VSS

* input pair, two nx=8 devices a side
* one device's base resistance alone would set the noise figure
xq1a OUTN INP TAIL VSS npn13G2 Nx=8
xq1b OUTN INP TAIL VSS npn13G2 Nx=8
xq2a OUTP INN TAIL VSS npn13G2 Nx=8
xq2b OUTP INN TAIL VSS npn13G2 Nx=8

* feedback, 450 ohm sets Rin near 55 ohm with Av1 of about 8
xrf1 OUTN INP VSS rppd w=2u l=3.2u
xrf2 OUTP INN VSS rppd w=2u l=3.2u

* collector loads, 70 ohm at 3.5 mA
xrc1 RAIL OUTN VSS rppd w=4u l=1.05u
xrc2 RAIL OUTP VSS rppd w=4u l=1.05u

* common-mode drop, header and 25 ohm lower the collectors by about 0.3 V
xrcm SWITCHED RAIL VSS rppd w=8u l=1.12u

* header, about 14 ohm when on
xhdr1 SWITCHED EN_B VDD VDD sg13_hv_pmos w=300u l=0.45u ng=30 as=60p ad=57p ps=332u pd=311.4u
xhdr2 SWITCHED EN_B VDD VDD sg13_hv_pmos w=300u l=0.45u ng=30 as=60p ad=57p ps=332u pd=311.4u

* tail, 70 units of 100 uA on the shared gate line
xt1 TAIL NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt2 TAIL NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt3 TAIL NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt4 TAIL NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt5 TAIL NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt6 TAIL NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xt7 TAIL NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* base pull-downs in power-down
* kept at 1 um so that they add little to the input capacitance
xpd1 INP EN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd2 INN EN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire load
cw1 INP VSS 8f
cw2 INN VSS 8f
cw3 OUTP VSS 6f
cw4 OUTN VSS 6f
cw5 TAIL VSS 5f
cw6 RAIL VSS 10f

.ends input_stage
