* pin orders of the kit cells that the netlist cases use, as the kit's SPICE gives them
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_decap_4 VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D
+ RESET_B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_xor2_1 X A B VDD VSS
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
