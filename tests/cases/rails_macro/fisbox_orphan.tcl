# fisbox_orphan
kit ihp-sg13g2
cell fisbox_orphan "two ANDs joined by the nets W and Z_N, which are not a pair"
ports A A_N B B_N Y Y_N CLK VDD VSS
input A A_N B B_N CLK
output Y Y_N
supply VDD
ground VSS

instance U1 fisbox_and2_1 {Q W Q_N Z_N A A A_N A_N B B B_N B_N CLK CLK VDD VDD VSS VSS}
instance U2 fisbox_and2_1 {Q Y Q_N Y_N A W A_N Z_N B B B_N B_N CLK CLK VDD VDD VSS VSS}
