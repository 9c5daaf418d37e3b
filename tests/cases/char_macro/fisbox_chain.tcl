# test case: an AND gate whose B pair is the output of an XOR gate
kit ihp-sg13g2
cell fisbox_chain "Y = A & (A ^ B), two instances"
ports Y Y_N A A_N B B_N CLK VDD VSS
input A A_N B B_N CLK
output Y Y_N
supply VDD
ground VSS
instance U1 fisbox_xor2_1 {Q T Q_N T_N A A A_N A_N B B B_N B_N CLK CLK VDD VDD VSS VSS}
instance U2 fisbox_and2_1 {Q Y Q_N Y_N A A A_N A_N B T B_N T_N CLK CLK VDD VDD VSS VSS}
