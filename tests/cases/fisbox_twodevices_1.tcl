# two devices of the same name
kit ihp-sg13g2
cell fisbox_twodevices_1 "case: two devices of the same name"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

device MN inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS VSS}
