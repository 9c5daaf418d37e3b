# function of one output given twice
kit ihp-sg13g2
cell fisbox_twofunctions_1 "case: function of one output given twice"
ports Q A VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}
function Q {A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}
device MN inverter nmos 0.5 0.13 {Q A VSS VSS}
