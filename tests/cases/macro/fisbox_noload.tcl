# inner net that reaches no input
kit ihp-sg13g2
cell fisbox_noload "case: inner net that reaches no input"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 fisbox_clkbuf_4 {X MID A A VDD VDD VSS VSS}
instance U2 fisbox_clkbuf_4 {X Z A A VDD VDD VSS VSS}
