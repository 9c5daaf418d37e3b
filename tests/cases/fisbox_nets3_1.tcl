# device with three nets
kit ihp-sg13g2
cell fisbox_nets3_1 "case: device with three nets"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS}
