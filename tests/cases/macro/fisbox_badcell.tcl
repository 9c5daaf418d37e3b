# cell that is not a cell name
kit ihp-sg13g2
cell fisbox_badcell "case: cell that is not a cell name"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 ../cells/fisbox_clkbuf_4 {X Z A A VDD VDD VSS VSS}
