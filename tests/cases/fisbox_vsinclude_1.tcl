# VS written for VSS in an included file
kit ihp-sg13g2
cell fisbox_vsinclude_1 "case: VS written for VSS in an included file"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

include include/vs.tcl
