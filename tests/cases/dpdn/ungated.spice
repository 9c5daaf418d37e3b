* fisbox_and2_1 by hand, the A device gated by out
.subckt fisbox_and2_1 Q Q_N A A_N B B_N CLK VDD VSS
X0 VDD CLK out_n VDD sg13_lv_pmos w=0.32u l=0.13u
X1 VSS CLK com VSS sg13_lv_nmos w=0.94u l=0.13u
X2 VSS out Q VSS sg13_lv_nmos w=0.6u l=0.13u
X3 VDD out_n out VDD sg13_lv_pmos w=0.35u l=0.13u
X4 out_n out n2 VSS sg13_lv_nmos w=0.71u l=0.13u
X5 com CLK VSS VSS sg13_lv_nmos w=0.94u l=0.13u
X6 xa out com VSS sg13_lv_nmos w=0.71u l=0.13u
X7 xb B n2 VSS sg13_lv_nmos w=0.71u l=0.13u
X8 n2 B_N xb VSS sg13_lv_nmos w=0.71u l=0.13u
X9 Q out VDD VDD sg13_lv_pmos w=1.1u l=0.13u
X10 Q_N out_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X11 VDD out Q VDD sg13_lv_pmos w=1.1u l=0.13u
X12 xa B_N n2 VSS sg13_lv_nmos w=0.71u l=0.13u
X13 n2 VDD n1 VSS sg13_lv_nmos w=0.3u l=0.13u
X14 com A_N xb VSS sg13_lv_nmos w=0.71u l=0.13u
X15 n1 B xa VSS sg13_lv_nmos w=0.71u l=0.13u
X16 out CLK VDD VDD sg13_lv_pmos w=0.32u l=0.13u
X17 out_n out VDD VDD sg13_lv_pmos w=0.35u l=0.13u
X18 n1 out_n out VSS sg13_lv_nmos w=0.71u l=0.13u
X19 Q_N out_n VDD VDD sg13_lv_pmos w=1.1u l=0.13u
X20 VDD out_n Q_N VDD sg13_lv_pmos w=1.1u l=0.13u
Cw0 A B_N 2.57e-17
Cw1 xa VSS 1.2e-16
.ends fisbox_and2_1
