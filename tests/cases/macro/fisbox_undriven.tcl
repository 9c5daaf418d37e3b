# output that no instance drives
kit ihp-sg13g2
cell fisbox_undriven "case: output that no instance drives"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

# the gate's outputs feed its own B pair, so only Z is left without a driver
instance U1 fisbox_xor2_1 {Q L Q_N L_N A Z A_N A B L B_N L_N CLK A VDD VDD VSS VSS}
