# net that is not a name
kit ihp-sg13g2
cell fisbox_badnet "case: net that is not a name"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 fisbox_clkbuf_4 {X Z A A.1 VDD VDD VSS VSS}
