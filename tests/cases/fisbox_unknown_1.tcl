# unknown command
kit ihp-sg13g2
cell fisbox_unknown_1 "case: unknown command"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
transistor MN inverter nmos 0.5 0.13 {Q A VSS VSS}
