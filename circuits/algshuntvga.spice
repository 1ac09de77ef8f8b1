* algshuntvga: the analog macro, driven by the sequencer's BIAS_ON, BOOST and CLAMP

.subckt algshuntvga INP INN OUTP OUTN G1 G0 BIAS_ON BOOST CLAMP IREF VDD VDDL VSS

* gain-code decode, thermometer with complements
xt1 T1 G1 G0 VDDL VSS sg13g2_or2_1
xt1b T1_B G1 G0 VDDL VSS sg13g2_nor2_1
xt2 T2 G1 VDDL VSS sg13g2_buf_1
xt2b T2_B G1 VDDL VSS sg13g2_inv_1
xt3 T3 G1 G0 VDDL VSS sg13g2_and2_1
xt3b T3_B G1 G0 VDDL VSS sg13g2_nand2_1

* sequencer outputs, buffered; the clamp's stage takes the complement
xon ON BIAS_ON VDDL VSS sg13g2_buf_1
xbo BO BOOST VDDL VSS sg13g2_buf_1
xclb CL_B CLAMP VDDL VSS sg13g2_inv_1

xshift ON BO CL_B T1 T1_B T2 T2_B T3 T3_B EN EN_B BST BST_B CLP CLP_B S1 S2 S3 VDD VSS level_shifter
xbias IREF BIAS EN EN_B BST BST_B VDD VSS bias_distributor
xin INP INN C1P C1N BIAS EN_B VDD VSS input_stage
xgain C1P C1N C2P C2N S1 S2 S3 EN BIAS EN_B VDD VSS gain_stage
xout C2P C2N OUTP OUTN CLP_B BIAS EN_B VDD VSS output_buffer

* estimated wire load between blocks
cw1 C1P VSS 10f
cw2 C1N VSS 10f
cw3 C2P VSS 10f
cw4 C2N VSS 10f
cw5 OUTP VSS 20f
cw6 OUTN VSS 20f
cw7 BIAS VSS 100f
cw8 EN_B VSS 100f
cw9 EN VSS 50f
cw10 INP VSS 20f
cw11 INN VSS 20f

.ends algshuntvga
