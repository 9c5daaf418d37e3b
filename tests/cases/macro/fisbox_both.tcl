# devices and instances in one description
kit ihp-sg13g2
cell fisbox_both "case: devices and instances in one description"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 fisbox_clkbuf_4 {X MID A A VDD VDD VSS VSS}
instance U2 fisbox_clkbuf_4 {X Z A MID VDD VDD VSS VSS}
device MN inverter nmos 0.5 0.13 {Z MID VSS VSS}
