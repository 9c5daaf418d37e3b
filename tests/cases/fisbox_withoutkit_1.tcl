# description without a kit
cell fisbox_withoutkit_1 "case: description without a kit"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS VSS}
