# fisbox_single
kit ihp-sg13g2
cell fisbox_single "a clock driver alone, with no dual-rail net"
ports A X VDD VSS
input A
output X
supply VDD
ground VSS

instance U1 fisbox_clkbuf_4 {X X A A VDD VDD VSS VSS}
