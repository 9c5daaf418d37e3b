# W just under the 0.15 um minimum
kit ihp-sg13g2
cell fisbox_w014_1 "case: W just under the 0.15 um minimum"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.14 0.13 {Q A VSS VSS}
