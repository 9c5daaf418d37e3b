# function given for an input
kit ihp-sg13g2
cell fisbox_functioninput_1 "case: function given for an input"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}
function A {A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS VSS}
