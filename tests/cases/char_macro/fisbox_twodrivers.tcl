# test case: two AND gates drive the net Y
kit ihp-sg13g2
cell fisbox_twodrivers "two instances on one output net"
ports Y Y_N A A_N B B_N CLK VDD VSS
input A A_N B B_N CLK
output Y Y_N
supply VDD
ground VSS
instance U1 fisbox_and2_1 {Q Y Q_N Y_N A A A_N A_N B B B_N B_N CLK CLK VDD VDD VSS VSS}
instance U2 fisbox_and2_1 {Q Y Q_N Y_N A B A_N B_N B A B_N A_N CLK CLK VDD VDD VSS VSS}
