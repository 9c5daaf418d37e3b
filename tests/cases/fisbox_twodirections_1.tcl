# port that is both an input and an output
kit ihp-sg13g2
cell fisbox_twodirections_1 "case: port that is both an input and an output"
ports Q A VDD VSS

input A
output Q A
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS VSS}
