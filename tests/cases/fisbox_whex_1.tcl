# W written in hexadecimal
kit ihp-sg13g2
cell fisbox_whex_1 "case: W written in hexadecimal"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0x1 0.13 {Q A VSS VSS}
