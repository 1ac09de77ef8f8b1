* bias_distributor: reference mirrors, power-down switches and boost

.subckt bias_distributor IREF NBIAS EN EN_B BST BST_B VDD VSS

* reference input
* in power-down the series switch opens and the pmos ties IREF to VDD, so the source
* runs out of compliance and its current falls to leakage
* a transmission gate, because an nmos alone drops 0.8 V at ss_hot and takes the source out of compliance
xswn IREF EN NREF VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xswp IREF EN_B NREF VDD sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtie IREF EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* master diode, one unit of 100 uA, a few fF so that it settles in well under 1 ns
xd0 NREF NREF VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* turned up to a pmos line
xm1 VP NREF VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd VP VP VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate line, one unit into its own diode
xp1 NBIAS VP VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd1 NBIAS NBIAS VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* boost, ten units of current into a diode ten units wide
* the line aims at its final voltage eleven times faster and cannot overshoot
xpb PB VP VDD VDD sg13_hv_pmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xbs PB BST_B NBIAS VDD sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbd BD NBIAS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xbn BD BST NBIAS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* power-down, lines to their off rails
xoff1 NREF EN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff2 NBIAS EN_B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoff3 VP EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire load
cw1 NBIAS VSS 50f
cw2 VP VSS 10f
cw3 NREF VSS 5f

.ends bias_distributor
