* an inverter pair whose first stage is not on CLK
.subckt noclock A Y CLK VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 n1 VDD n2 VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
