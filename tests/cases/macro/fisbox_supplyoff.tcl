# supply pin on a signal net
kit ihp-sg13g2
cell fisbox_supplyoff "case: supply pin on a signal net"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 fisbox_clkbuf_4 {X Z A A VDD A VSS VSS}
