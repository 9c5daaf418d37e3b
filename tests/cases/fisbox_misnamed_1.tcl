# cell name differs from the file name
kit ihp-sg13g2
cell fisbox_inv_1 "case: cell name differs from the file name"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS VSS}
