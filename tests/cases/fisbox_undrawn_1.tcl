# NMOS in the precharge role, which the placement does not draw
kit ihp-sg13g2
cell fisbox_undrawn_1 "case: NMOS in the precharge role"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN precharge nmos 0.5 0.13 {Q A VSS VSS}
