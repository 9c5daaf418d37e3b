# function that is not an expression
kit ihp-sg13g2
cell fisbox_badexpr_1 "case: function that is not an expression"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {A !}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS VSS}
