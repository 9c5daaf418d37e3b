# instance of a cell that cells/ does not hold
kit ihp-sg13g2
cell fisbox_unknowncell "case: instance of a cell that cells/ does not hold"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 fisbox_nand9_1 {Q Z A A VDD VDD VSS VSS}
