# model name in place of the device type
kit ihp-sg13g2
cell fisbox_unknowntype_1 "case: model name in place of the device type"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter sg13_lv_nmos 0.5 0.13 {Q A VSS VSS}
