# port that no instance reaches
kit ihp-sg13g2
cell fisbox_unused "case: port that no instance reaches"
ports Z A B VDD VSS

input A B
output Z
supply VDD
ground VSS

instance U1 fisbox_clkbuf_4 {X MID A A VDD VDD VSS VSS}
instance U2 fisbox_clkbuf_4 {X Z A MID VDD VDD VSS VSS}
