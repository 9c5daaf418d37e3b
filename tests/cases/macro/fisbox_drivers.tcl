# net driven by two instances
kit ihp-sg13g2
cell fisbox_drivers "case: net driven by two instances"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 fisbox_clkbuf_4 {X Z A A VDD VDD VSS VSS}
instance U2 fisbox_clkbuf_4 {X Z A A VDD VDD VSS VSS}
