# W that is not a number
kit ihp-sg13g2
cell fisbox_wtext_1 "case: W that is not a number"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos wide 0.13 {Q A VSS VSS}
