# test case: an AND gate reads the net T, which nothing drives
kit ihp-sg13g2
cell fisbox_undriven "an instance input on an undriven net"
ports Y Y_N A A_N CLK VDD VSS
input A A_N CLK
output Y Y_N
supply VDD
ground VSS
instance U1 fisbox_and2_1 {Q Y Q_N Y_N A A A_N A_N B T B_N T_N CLK CLK VDD VDD VSS VSS}
