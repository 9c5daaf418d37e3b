# port that no device reaches
kit ihp-sg13g2
cell fisbox_unreached_1 "case: port that no device reaches"
ports Q A B VDD VSS

input A B
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS VSS}
