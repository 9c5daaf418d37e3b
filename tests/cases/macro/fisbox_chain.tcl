# two clock drivers in a chain
kit ihp-sg13g2
cell fisbox_chain "case: two clock drivers in a chain"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 fisbox_clkbuf_4 {X MID A A VDD VDD VSS VSS}
instance U2 fisbox_clkbuf_4 {X Z A MID VDD VDD VSS VSS}
