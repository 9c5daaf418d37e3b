# include of a file that does not exist
kit ihp-sg13g2
cell fisbox_noinclude_1 "case: include of a file that does not exist"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

include include/absent.tcl
