* fisbox_sbox4 whose body names a cell that no netlist defines
.subckt fisbox_sbox4 Y0 Y0_N Y1 Y1_N Y2 Y2_N Y3 Y3_N X0 X0_N X1 X1_N X2 X2_N X3 X3_N CLK VDD VSS
X0 Y0 Y0_N VSS fisbox_nokit_1
.ends
