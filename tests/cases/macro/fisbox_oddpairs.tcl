# connection list that is not pairs
kit ihp-sg13g2
cell fisbox_oddpairs "case: connection list that is not pairs"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 fisbox_clkbuf_4 {X Z A A VDD VDD VSS}
