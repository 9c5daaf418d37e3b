# includes nested 5 deep
kit ihp-sg13g2
cell fisbox_nest5_1 "case: includes nested 5 deep"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

include include/nest_1.tcl
