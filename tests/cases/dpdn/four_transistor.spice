* fisbox_and2_1 by hand with a four-transistor pull-down
* A and B in series to N1, A_N and B_N in parallel to N2, so xa floats
* while A and B are both low
.subckt fisbox_and2_1 Q Q_N A A_N B B_N CLK VDD VSS
X0 VDD CLK out_n VDD sg13_lv_pmos w=0.32u l=0.13u
X1 VSS CLK com VSS sg13_lv_nmos w=0.94u l=0.13u
X2 VSS out Q VSS sg13_lv_nmos w=0.6u l=0.13u
X3 VDD out_n out VDD sg13_lv_pmos w=0.35u l=0.13u
X4 out_n out n2 VSS sg13_lv_nmos w=0.71u l=0.13u
X5 com CLK VSS VSS sg13_lv_nmos w=0.94u l=0.13u
X6 xa A com VSS sg13_lv_nmos w=0.71u l=0.13u
X7 n1 B xa VSS sg13_lv_nmos
+ w=0.71u l=0.13u
X8 com A_N n2 VSS sg13_lv_nmos w=0.71u l=0.13u
X9 n2 B_N com VSS sg13_lv_nmos w=0.71u l=0.13u
X10 Q out VDD VDD sg13_lv_pmos w=1.1u l=0.13u
X11 VDD out Q VDD sg13_lv_pmos w=1.1u l=0.13u
X12 Q_N out_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X13 n2 VDD n1 VSS sg13_lv_nmos w=0.3u l=0.13u
X14 out CLK VDD VDD sg13_lv_pmos w=0.32u l=0.13u
X15 out_n out VDD VDD sg13_lv_pmos w=0.35u l=0.13u
X16 n1 out_n out VSS sg13_lv_nmos w=0.71u l=0.13u
X17 Q_N out_n VDD VDD sg13_lv_pmos w=1.1u l=0.13u
X18 VDD out_n Q_N VDD sg13_lv_pmos w=1.1u l=0.13u
Cw0 A B_N 2.57e-17
Cw1 xa VSS 1.2e-16
.ends fisbox_and2_1
