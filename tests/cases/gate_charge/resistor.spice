* fisbox_and2_1 with a resistor card
.subckt fisbox_and2_1 Q Q_N A A_N B B_N CLK VDD VSS
X0 com CLK VSS VSS sg13_lv_nmos ad=0.1456p pd=1.32u as=0.13435p ps=1.32u w=0.94u l=0.13u pre_layout=0
R1 out out_r 12.5
Cw0 A CLK 2.2377e-16
.ends fisbox_and2_1
