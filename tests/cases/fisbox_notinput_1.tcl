# function naming a supply
kit ihp-sg13g2
cell fisbox_notinput_1 "case: function naming a supply"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A & VDD}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS VSS}
