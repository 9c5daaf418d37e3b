# input pin on the supply
kit ihp-sg13g2
cell fisbox_signalon "case: input pin on the supply"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 fisbox_clkbuf_4 {X Z A VDD VDD VDD VSS VSS}
