# fisbox_ungated_1
kit ihp-sg13g2
cell fisbox_ungated_1 "SABL buffer whose Q_N does not wait for CLK"
ports Q Q_N A A_N CLK VDD VSS

input A A_N CLK
output Q Q_N
supply VDD
ground VSS

function Q   {CLK & A}
function Q_N {A_N}
