# input that is not a port
kit ihp-sg13g2
cell fisbox_notport_1 "case: input that is not a port"
ports Q A VDD VSS

input A B
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS VSS}
