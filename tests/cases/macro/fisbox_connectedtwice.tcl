# cell port connected twice
kit ihp-sg13g2
cell fisbox_connectedtwice "case: cell port connected twice"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 fisbox_clkbuf_4 {X MID A A VDD VDD VSS VSS}
instance U2 fisbox_clkbuf_4 {X Z A MID X MID VDD VDD VSS VSS}
