# W of Inf
kit ihp-sg13g2
cell fisbox_winf_1 "case: W of Inf"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos Inf 0.13 {Q A VSS VSS}
