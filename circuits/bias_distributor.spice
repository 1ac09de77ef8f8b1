* bias_distributor: reference legs, npn base line for every tail and power-down switches
* (BST and BST_B are kept as ports for the wake-up path and drive nothing at present)

.subckt bias_distributor IREF BIAS EN EN_B BST BST_B VDD VSS

* reference input
* in power-down the series switch opens and the pmos ties IREF to VDD, so the source
* runs out of compliance and its current falls to leakage
* a transmission gate, because an nmos alone drops 0.8 V at ss_hot and takes the source out of compliance
xswn IREF EN NREF VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xswp IREF EN_B NREF VDD sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtie IREF EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* master diode and its copy, source-degenerated against their unequal VDS
xd0 NREF NREF E0 VSS sg13_hv_nmos w=40u l=1u ng=4 as=7.6p ad=6.8p ps=47.04u pd=41.36u
xr0 E0 VSS VSS rppd w=1u l=7.4u
xm1 VM NREF E1 VSS sg13_hv_nmos w=40u l=1u ng=4 as=7.6p ad=6.8p ps=47.04u pd=41.36u
xr1 E1 VSS VSS rppd w=1u l=7.4u

* pmos line
* the lower drop holds the copy's VCE near 1 V at the highest supply, the upper one brings the
* diode's own VSD down to that of its 5x copy below
xpd PD0 VP VDD VDD sg13_hv_pmos w=80u l=1u ng=8 as=15.2p ad=13.6p ps=94.08u pd=82.72u
xru PD0 VP VSS rppd w=1u l=11.3u
xrl VP VM VSS rppd w=1u l=11.3u

* reference leg, five units of IREF into an npn13G2 of one emitter with one unit of degeneration
* every tail copies this leg at the same emitter current density and resistor drop; the diode
* above holds its collector at the base line, so its VCE and heating match the tails'
xp1 Y VP VDD VDD sg13_hv_pmos w=400u l=1u ng=40 as=68p ad=68p ps=427.2u pd=427.2u
xdy Y Y X VSS npn13G2 Nx=2
xqr X BIAS EREF VSS npn13G2 Nx=1
xrr EREF VSS VSS rppd w=1u l=0.89u

* helper supplies the tails' base current
* an sg13_hv_nmos follower: an npn13G2 here turned on with its collector near VDD, above 1.5 V,
* and the wake-up transient stalled on it at ss_cold; 160 um keeps its VGS near threshold, so
* that the 5x reference pmos above Y stays in saturation at ss_hot
xqh VDD Y BIAS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=40.3p ad=37.6p ps=214.72u pd=194.12u
xrb BIAS VSS VSS rppd w=1u l=13u

* power-down, lines to their off rails
xoff1 NREF EN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff2 BIAS EN_B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoff3 VP EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff4 Y EN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the reference collector, which only junctions reach in power-down; left floating, ngspice
* did not find the power-down operating point of the wake bench at ss_cold
xoff5 X EN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire load
cw1 BIAS VSS 100f
cw2 VP VSS 10f
cw3 NREF VSS 5f

.nodeset v(xdy.t)=0 v(xqr.t)=0 v(BIAS)=1.0 v(Y)=1.8 v(X)=1.0 v(VP)=1.5 v(NREF)=1.1
.ends bias_distributor
