# function written with a Verilog operator
kit ihp-sg13g2
cell fisbox_badchar_1 "case: function written with a Verilog operator"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {~A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS VSS}
