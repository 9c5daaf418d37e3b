* fisbox_sbox4 with its pins in another order and an empty body
.subckt fisbox_sbox4 CLK VDD VSS X3 X3_N X2 X2_N X1 X1_N X0 X0_N Y3 Y3_N Y2 Y2_N Y1 Y1_N Y0 Y0_N
.ends
