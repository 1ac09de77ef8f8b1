* level_shifter: VDDL-domain controls to VDD-domain gate drive
*
* BIAS_ON, BOOST and CLAMP each pass through a ratioed stage: an sg13_hv nmos driven from VDDL
* pulls its node X low against a weak, always-on pmos, and VDD-domain inverters buffer X. The
* stage holds no state, so with VDDL absent (every VDDL output at 0 V) each X is pulled to VDD and
* the outputs rest in the power-down state: EN and BST low, EN_B, BST_B and CLP high, CLP_B low
* (amplifier off, clamp on). It draws current only while its input is high, which is never the
* case in power-down. The thermometer bits keep cross-coupled pairs, which draw nothing once VDDL
* has set them; their state does not matter while the amplifier is off.

* ratioed stage: X is low while IN is high and at VDD otherwise
* pmos load 0.5/10, 1 to 3 uA over the corners, so the nmos holds X within a few mV of VSS
* with 1.08 V of VDDL, and X rises in a few ns when IN falls
* X follows a rising VDD only through this load, so it lags supply ramps faster than about 1 us
* and the outputs leave the power-down state for a while (3 us ramps hold it at every corner)
.subckt shift_ratio IN X VDD VSS
xn X IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp X VSS VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends shift_ratio

* latch for the thermometer bits: X follows IN and Y its complement
* nmos wide, so that they beat the pmos with 1.08 V of VDDL at ss_cold
* pmos a quarter as strong as the nmos at 1.08 V of VDDL
.subckt shift_latch IN IN_B X Y VDD VSS
xna Y IN VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnb X IN_B VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xpa Y X VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb X Y VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends shift_latch

.subckt shift_buffer IN OUT VDD VSS
x1p MID IN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x1n MID IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2p OUT MID VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
x2n OUT MID VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends shift_buffer

.subckt level_shifter BIAS_ON BOOST CLAMP_B T1 T1_B T2 T2_B T3 T3_B
+ EN EN_B BST BST_B CLP CLP_B S1 S2 S3 VDD VSS

* bias_on to EN (about 0.3 pF) and EN_B (the four load-rail headers, about 3 pF)
xon BIAS_ON XON VDD VSS shift_ratio
* EN from X through three inverters
xen1p ZEN1 XON VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xen1n ZEN1 XON VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen2p ZEN2 ZEN1 VDD VDD sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xen2n ZEN2 ZEN1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xen3p EN ZEN2 VDD VDD sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xen3n EN ZEN2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* EN_B from X through four inverters, tapered by about four
xenb1p ZENB1 XON VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xenb1n ZENB1 XON VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenb2p ZENB2 ZENB1 VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xenb2n ZENB2 ZENB1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xenb3p ZENB3 ZENB2 VDD VDD sg13_hv_pmos w=30u l=0.45u ng=3 as=7.2p ad=5.7p ps=40.8u pd=25.6u
xenb3n ZENB3 ZENB2 VSS VSS sg13_hv_nmos w=15u l=0.45u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
xenb4p EN_B ZENB3 VDD VDD sg13_hv_pmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
xenb4n EN_B ZENB3 VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* boost to BST and BST_B, each one 10 um switch gate
xbo BOOST XBO VDD VSS shift_ratio
xbst1p ZBST XBO VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbst1n ZBST XBO VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbst ZBST BST VDD VSS shift_buffer
xbstb XBO BST_B VDD VSS shift_buffer

* clamp to CLP and CLP_B (CLP_B is the 40 um clamp pmos gate), driven by the complement so
* that the clamp is on without VDDL
xcl CLAMP_B XCL VDD VSS shift_ratio
xclp XCL CLP VDD VSS shift_buffer
xclb1p ZCLB XCL VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclb1n ZCLB XCL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclpb ZCLB CLP_B VDD VSS shift_buffer

* thermometer bits to the degeneration switch gates S1..S3 (at most 43 um, about 0.1 pF)
* the complement node drives a dummy inverter so that both latch nodes carry the same load
xt1 T1 T1_B XT1 YT1 VDD VSS shift_latch
xs1 XT1 S1 VDD VSS shift_buffer
xt1ep DT1 YT1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt1en DT1 YT1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xt2 T2 T2_B XT2 YT2 VDD VSS shift_latch
xs2 XT2 S2 VDD VSS shift_buffer
xt2ep DT2 YT2 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt2en DT2 YT2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xt3 T3 T3_B XT3 YT3 VDD VSS shift_latch
xs3 XT3 S3 VDD VSS shift_buffer
xt3ep DT3 YT3 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt3en DT3 YT3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire load
cw2 S1 VSS 10f
cw3 S2 VSS 10f
cw4 S3 VSS 10f
cw5 BST VSS 10f
cw6 BST_B VSS 10f
cw7 CLP_B VSS 10f

.ends level_shifter
