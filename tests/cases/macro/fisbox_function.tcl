# function given for a macro output
kit ihp-sg13g2
cell fisbox_function "case: function given for a macro output"
ports Z A VDD VSS

input A
output Z
supply VDD
ground VSS

function Z {A}

instance U1 fisbox_clkbuf_4 {X MID A A VDD VDD VSS VSS}
instance U2 fisbox_clkbuf_4 {X Z A MID VDD VDD VSS VSS}
