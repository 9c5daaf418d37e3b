# included file with unbalanced braces
kit ihp-sg13g2
cell fisbox_includebraces_1 "case: included file with unbalanced braces"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

include include/braces.tcl
