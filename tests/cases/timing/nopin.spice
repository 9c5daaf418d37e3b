* fisbox_sbox4 without its X3_N pin
.subckt fisbox_sbox4 Y0 Y0_N Y1 Y1_N Y2 Y2_N Y3 Y3_N X0 X0_N X1 X1_N X2 X2_N X3 CLK VDD VSS
.ends
