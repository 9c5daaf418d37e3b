# device role that the library does not know
kit ihp-sg13g2
cell fisbox_unknownrole_1 "case: device role that the library does not know"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN pulldown nmos 0.5 0.13 {Q A VSS VSS}
