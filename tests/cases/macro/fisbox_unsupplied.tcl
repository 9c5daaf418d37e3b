# cell ports left unconnected
kit ihp-sg13g2
cell fisbox_unsupplied "case: cell ports left unconnected"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 fisbox_clkbuf_4 {X Z A A}
