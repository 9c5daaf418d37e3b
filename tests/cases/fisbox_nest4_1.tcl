# includes nested 4 deep
kit ihp-sg13g2
cell fisbox_nest4_1 "case: includes nested 4 deep"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

include include/nest_2.tcl
