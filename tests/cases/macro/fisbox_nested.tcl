# instance of a macro
kit ihp-sg13g2
cell fisbox_nested "case: instance of a macro"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

instance U1 fisbox_sbox4 {Y0 Z X0 A VDD VDD VSS VSS}
