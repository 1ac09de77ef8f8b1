* input_stage: npn13G2 pair with shunt feedback from collector to base

.subckt input_stage INP INN OUTP OUTN BIAS EN_B VDD VSS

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
xrc1 RAIL OUTN VSS rppd w=10u l=3.03u
xrc2 RAIL OUTP VSS rppd w=10u l=3.03u

* common-mode drop, header and 25 ohm lower the collectors by about 0.3 V
xrcm SWITCHED RAIL VSS rppd w=16u l=1.27u

* header, about 14 ohm when on
xhdr1 SWITCHED EN_B VDD VDD sg13_hv_pmos w=300u l=0.45u ng=30 as=60p ad=57p ps=332u pd=311.4u
xhdr2 SWITCHED EN_B VDD VDD sg13_hv_pmos w=300u l=0.45u ng=30 as=60p ad=57p ps=332u pd=311.4u

* tail, 70 units of IREF as two copies of the reference leg of seven emitters each
xt1 TAIL BIAS ET1 VSS npn13G2 Nx=7
xt2 TAIL BIAS ET2 VSS npn13G2 Nx=7
xre1 ET1 VSS VSS rppd w=7u l=0.89u
xre2 ET2 VSS VSS rppd w=7u l=0.89u

* tail node pull-down in power-down, where only junctions reach it
xtlpd TAIL EN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* base pull-downs in power-down
* kept at 1 um so that they add little to the input capacitance
xpd1 INP EN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd2 INN EN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u


.nodeset v(INP)=1.9 v(INN)=1.9 v(OUTP)=1.9 v(OUTN)=1.9 v(TAIL)=1.1 v(RAIL)=2.2 v(SWITCHED)=2.4
.nodeset v(xt1.t)=0 v(xt2.t)=0 v(xq1a.t)=0 v(xq1b.t)=0 v(xq2a.t)=0 v(xq2b.t)=0
.ends input_stage
