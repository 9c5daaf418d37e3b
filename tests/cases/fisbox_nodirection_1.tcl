# port without a direction
kit ihp-sg13g2
cell fisbox_nodirection_1 "case: port without a direction"
ports Q A VDD VSS

output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS VSS}
