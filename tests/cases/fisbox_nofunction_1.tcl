# output with no function
kit ihp-sg13g2
cell fisbox_nofunction_1 "case: output with no function"
ports Q Q_N A VDD VSS

input A
output Q Q_N
supply VDD
ground VSS

function Q {!A}

device MP  inverter pmos 0.5 0.13 {Q   A VDD VDD}
device MN  inverter nmos 0.5 0.13 {Q   A VSS VSS}
device MPN inverter pmos 0.5 0.13 {Q_N Q VDD VDD}
device MNN inverter nmos 0.5 0.13 {Q_N Q VSS VSS}
