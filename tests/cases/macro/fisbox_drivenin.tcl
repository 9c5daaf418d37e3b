# input driven by an instance
kit ihp-sg13g2
cell fisbox_drivenin "case: input driven by an instance"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 fisbox_clkbuf_4 {X A A A VDD VDD VSS VSS}
instance U2 fisbox_clkbuf_4 {X Z A A VDD VDD VSS VSS}
