* level_shifter: VDDL-domain controls to VDD-domain gate drive, with a VDDL-present detector
*
* Each control is a cross-coupled sg13_hv pair pulled down from VDDL by its true and complement
* inputs, then buffered by VDD-domain inverters. Such a latch keeps its last state when VDDL is
* lost, so a detector forces every latch to the power-down state while VDDL is missing:
* EN, BST and S1..S3 low, EN_B, BST_B and CLP high, CLP_B low (amplifier off, clamp on).

* latch: X follows IN and Y its complement, X is forced low while LOST is high
* nmos wide, so that they beat the pmos with 1.08 V of VDDL at ss_cold
* pmos a quarter as strong as the nmos at 1.08 V of VDDL
.subckt shift_latch IN IN_B X Y LOST VDD VSS
xna Y IN VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnb X IN_B VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xpa Y X VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb X Y VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xforce X LOST VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends shift_latch

* two inverters for a load of about 0.1 pF
.subckt shift_buffer IN OUT VDD VSS
x1p MID IN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x1n MID IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2p OUT MID VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
x2n OUT MID VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends shift_buffer

.subckt level_shifter BIAS_ON BIAS_ON_B BOOST BOOST_B CLAMP CLAMP_B T1 T1_B T2 T2_B T3 T3_B
+ EN EN_B BST BST_B CLP CLP_B S1 S2 S3 VDDL VDD VSS

* VDDL-present detector: an nmos on VDDL against a pmos load of 3 to 7 uA, so DET rises once
* VDDL falls below 0.73 to 0.85 V; two inverters make LOST, high while VDDL is missing
* the nmos releases the latches within 11 ns of VDDL arriving, at every corner
xdn DET VDDL VSS VSS sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdp DET VSS VDD VDD sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* DET starts high when VDD comes up first, so the latches are forced off at once rather than
* after the load has charged the node
xdc DET VDD cap_cmim w=5u l=5u
* first inverter long, so that a slowly moving DET draws little crowbar current
xi1p DETB DET VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n DETB DET VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second inverter drives the six forcing gates, about 30 fF
xi2p LOST DETB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi2n LOST DETB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias_on to EN (about 0.3 pF) and EN_B (the four load-rail headers, about 3 pF)
* forced low without VDDL: EN low, amplifier off
xon BIAS_ON BIAS_ON_B XON YON LOST VDD VSS shift_latch
* EN from Y through three inverters
xen1p ZEN1 YON VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xen1n ZEN1 YON VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen2p ZEN2 ZEN1 VDD VDD sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xen2n ZEN2 ZEN1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xen3p EN ZEN2 VDD VDD sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xen3n EN ZEN2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* EN_B from X through three inverters
* (1.3 ns at typical, 1.8 ns at ss_hot, set by the latch's rising node)
xenb1p ZENB1 XON VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xenb1n ZENB1 XON VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenb2p ZENB2 ZENB1 VDD VDD sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xenb2n ZENB2 ZENB1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xenb3p EN_B ZENB2 VDD VDD sg13_hv_pmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
xenb3n EN_B ZENB2 VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* boost to BST and BST_B, each one 10 um switch gate
* forced low without VDDL: no boost
xbo BOOST BOOST_B XBO YBO LOST VDD VSS shift_latch
xbst XBO BST VDD VSS shift_buffer
xbstb YBO BST_B VDD VSS shift_buffer

* clamp to CLP and CLP_B (CLP_B is the 40 um clamp pmos gate)
* latch turned round, so that it is forced high without VDDL: clamp on
xcl CLAMP_B CLAMP YCL XCL LOST VDD VSS shift_latch
xclp XCL CLP VDD VSS shift_buffer
xclpb YCL CLP_B VDD VSS shift_buffer

* thermometer bits to the degeneration switch gates S1..S3 (at most 37 um, about 0.1 pF)
* forced low without VDDL; the complement node drives a dummy inverter so that both latch
* nodes carry the same load
xt1 T1 T1_B XT1 YT1 LOST VDD VSS shift_latch
xs1 XT1 S1 VDD VSS shift_buffer
xt1ep DT1 YT1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt1en DT1 YT1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xt2 T2 T2_B XT2 YT2 LOST VDD VSS shift_latch
xs2 XT2 S2 VDD VSS shift_buffer
xt2ep DT2 YT2 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt2en DT2 YT2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xt3 T3 T3_B XT3 YT3 LOST VDD VSS shift_latch
xs3 XT3 S3 VDD VSS shift_buffer
xt3ep DT3 YT3 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt3en DT3 YT3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire load: the detector line runs past all six latches
cw1 LOST VSS 20f
cw2 S1 VSS 10f
cw3 S2 VSS 10f
cw4 S3 VSS 10f
cw5 BST VSS 10f
cw6 BST_B VSS 10f
cw7 CLP_B VSS 10f

.nodeset v(EN)=2.5 v(EN_B)=0 v(BST)=0 v(BST_B)=2.5 v(CLP)=0 v(CLP_B)=2.5
.ends level_shifter
