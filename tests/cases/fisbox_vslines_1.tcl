# VS written for VSS after commands of several lines
kit ihp-sg13g2
cell fisbox_vslines_1 \
    "case: VS written for VSS after commands of several lines"
ports Q A \
    VDD VSS

input A
output Q
supply VDD
ground VSS

function Q {!A}

device MP inverter pmos 0.5 0.13 {Q A VDD VDD}; device MN inverter nmos 0.5 0.13 {
    Q A VSS VS
}
