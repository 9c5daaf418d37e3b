# port that the cell does not have
kit ihp-sg13g2
cell fisbox_unknownport "case: port that the cell does not have"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 fisbox_clkbuf_4 {X Z A A C A VDD VDD VSS VSS}
