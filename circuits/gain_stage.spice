* gain_stage: npn13G2 pair with thermometer-switched emitter degeneration

.subckt gain_stage INP INN OUTP OUTN S1 S2 S3 EN BIAS EN_B VDD VSS

* pair, 3 mA a side
xq1 OUTN INP E1 VSS npn13G2 Nx=4
xq2 OUTP INN E2 VSS npn13G2 Nx=4

* loads, 150 ohm
xrl1 RAIL OUTN VSS rppd w=8u l=4.4u
xrl2 RAIL OUTP VSS rppd w=8u l=4.4u

* common-mode drop, 45 ohm at 6 mA
* keeps an npn that an overload turns off below 1.5 V, with its collector at the rail
xrcm SWITCHED RAIL VSS rppd w=20u l=3.2u

* header
xhdr1 SWITCHED EN_B VDD VDD sg13_hv_pmos w=300u l=0.45u ng=30 as=60p ad=57p ps=332u pd=311.4u
xhdr2 SWITCHED EN_B VDD VDD sg13_hv_pmos w=300u l=0.45u ng=30 as=60p ad=57p ps=332u pd=311.4u

* tails, 30 units of IREF a side, each two copies of the reference leg with three emitters,
* drawn in common centroid
* a few fF of collector on each emitter, where an nmos tail put about 100 fF
xt1a E1 BIAS ET1A VSS npn13G2 Nx=3
xt1b E1 BIAS ET1B VSS npn13G2 Nx=3
xt2a E2 BIAS ET2A VSS npn13G2 Nx=3
xt2b E2 BIAS ET2B VSS npn13G2 Nx=3
xre1a ET1A VSS VSS rppd w=3u l=0.89u
xre1b ET1B VSS VSS rppd w=3u l=0.89u
xre2a ET2A VSS VSS rppd w=3u l=0.89u
xre2b ET2B VSS VSS rppd w=3u l=0.89u

* degeneration, one branch per thermometer bit
* half of every branch, the fixed one too, is its switch, so a change of on-resistance scales
* all codes alike and leaves the steps in place, with small switches on the emitters
* the npn tails add almost nothing between the emitters, so the branches alone set the codes;
* with about 20 ohm of re, rb/beta and wiring a side, 6 dB steps and 22 dB at code 11 (typical)
* need 1080, 930, 430 and 165 ohm; the fixed branch sits 0.4 dB high, so that the first step
* reads 6.4 dB at 1 GHz and falls to 5.5 dB at 3 GHz, where the emitter capacitance lifts code 00
* fixed branch, about 1080 ohm, code 00
xr0a E1 M0A VSS rppd w=1u l=0.79u
xs0 M0A EN M0B VSS sg13_hv_nmos w=6.5u l=0.45u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
xr0b M0B E2 VSS rppd w=1u l=0.79u

* t1 branch, 930 ohm
xr1a E1 M1A VSS rppd w=2u l=1.525u
xs1 M1A S1 M1B VSS sg13_hv_nmos w=8.2u l=0.45u ng=1 as=2.788p ad=2.788p ps=17.08u pd=17.08u
xr1b M1B E2 VSS rppd w=2u l=1.525u

* t2 branch, 430 ohm
xr2a E1 M2A VSS rppd w=2u l=0.555u
xs2 M2A S2 M2B VSS sg13_hv_nmos w=17u l=0.45u ng=2 as=5.78p ad=3.23p ps=35.36u pd=17.76u
xr2b M2B E2 VSS rppd w=2u l=0.555u

* t3 branch, 165 ohm, on wider resistors
xr3a E1 M3A VSS rppd w=5u l=0.54u
xs3 M3A S3 M3B VSS sg13_hv_nmos w=42.6u l=0.45u ng=4 as=11.29p ad=8.094p ps=65.42u pd=44.12u
xr3b M3B E2 VSS rppd w=5u l=0.54u


.nodeset v(E1)=1.05 v(E2)=1.05 v(OUTP)=1.85 v(OUTN)=1.85 v(RAIL)=2.3 v(SWITCHED)=2.4
.nodeset v(xt1a.t)=0 v(xt1b.t)=0 v(xt2a.t)=0 v(xt2b.t)=0 v(xq1.t)=0 v(xq2.t)=0
.ends gain_stage
