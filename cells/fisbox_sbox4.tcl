# fisbox_sbox4
kit ihp-sg13g2
cell fisbox_sbox4 "PRIDE Sbox-4 of equation (1), dual-rail SABL macro"
ports Y0 Y0_N Y1 Y1_N Y2 Y2_N Y3 Y3_N X0 X0_N X1 X1_N X2 X2_N X3 X3_N CLK VDD VSS

input X0 X0_N X1 X1_N X2 X2_N X3 X3_N CLK
output Y0 Y0_N Y1 Y1_N Y2 Y2_N Y3 Y3_N
supply VDD
ground VSS

# equation (1) in evaluation order, the later pair of each gate on B
instance UT1 fisbox_and2_1 {Q T1 Q_N T1_N A X3 A_N X3_N B X2 B_N X2_N CLK CLKI VDD VDD VSS VSS}
instance UT2 fisbox_and2_1 {Q T2 Q_N T2_N A X2 A_N X2_N B X1 B_N X1_N CLK CLKI VDD VDD VSS VSS}
instance UY3 fisbox_xor2_1 {Q Y3 Q_N Y3_N A X1 A_N X1_N B T1 B_N T1_N CLK CLKI VDD VDD VSS VSS}
instance UY2 fisbox_xor2_1 {Q Y2 Q_N Y2_N A X0 A_N X0_N B T2 B_N T2_N CLK CLKI VDD VDD VSS VSS}
instance UT3 fisbox_and2_1 {Q T3 Q_N T3_N A Y3 A_N Y3_N B Y2 B_N Y2_N CLK CLKI VDD VDD VSS VSS}
instance UY1 fisbox_xor2_1 {Q Y1 Q_N Y1_N A X3 A_N X3_N B T3 B_N T3_N CLK CLKI VDD VDD VSS VSS}
instance UT4 fisbox_and2_1 {Q T4 Q_N T4_N A Y2 A_N Y2_N B Y1 B_N Y1_N CLK CLKI VDD VDD VSS VSS}
instance UY0 fisbox_xor2_1 {Q Y0 Q_N Y0_N A X2 A_N X2_N B T4 B_N T4_N CLK CLKI VDD VDD VSS VSS}

# clock driver of the eight gates
instance UCLK fisbox_clkbuf_4 {X CLKI A CLK VDD VDD VSS VSS}
