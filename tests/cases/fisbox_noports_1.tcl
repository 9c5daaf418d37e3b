# description without ports
kit ihp-sg13g2
cell fisbox_noports_1 "case: description without ports"

input A
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS VSS}
