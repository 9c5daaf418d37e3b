# inner net that no instance drives, a misspelt name
kit ihp-sg13g2
cell fisbox_nodriver "case: inner net that no instance drives, a misspelt name"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U2 fisbox_clkbuf_4 {X Z A MIDD VDD VDD VSS VSS}
instance U1 fisbox_clkbuf_4 {X MID A A VDD VDD VSS VSS}
