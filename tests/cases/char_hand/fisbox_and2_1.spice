* fisbox_and2_1, extracted by Magic
.subckt fisbox_and2_1 Q Q_N A A_N B B_N CLK VDD VSS
X0 VDD CLK out_n VDD sg13_lv_pmos ad=0.1505p pd=1.48u as=0.1088p ps=1.32u w=0.32u l=0.13u pre_layout=0
X1 VSS CLK com VSS sg13_lv_nmos ad=0.1531p pd=1.32u as=0.16135p ps=1.32u w=0.94u l=0.13u pre_layout=0
X2 VSS out Q VSS sg13_lv_nmos ad=0.1531p pd=1.32u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X3 VDD out_n out VDD sg13_lv_pmos ad=0.203p pd=1.51u as=0.119p ps=1.38u w=0.35u l=0.13u pre_layout=0
X4 out_n out n2 VSS sg13_lv_nmos ad=0.2414p pd=2.1u as=0.1244p ps=1.225u w=0.71u l=0.13u pre_layout=0
X5 com CLK VSS VSS sg13_lv_nmos ad=0.16135p pd=1.32u as=0.1531p ps=1.32u w=0.94u l=0.13u pre_layout=0
X6 xa A com VSS sg13_lv_nmos ad=0.2414p pd=2.1u as=0.16135p ps=1.32u w=0.71u l=0.13u pre_layout=0
X7 xb B n2 VSS sg13_lv_nmos ad=0.1349p pd=1.09u as=0.2414p ps=2.1u w=0.71u l=0.13u pre_layout=0
X8 n2 B_N xb VSS sg13_lv_nmos ad=0.2414p pd=2.1u as=0.1349p ps=1.09u w=0.71u l=0.13u pre_layout=0
X9 Q out VDD VDD sg13_lv_pmos ad=0.209p pd=1.48u as=0.374p ps=2.88u w=1.1u l=0.13u pre_layout=0
X10 Q_N out_n VSS VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.1531p ps=1.32u w=0.6u l=0.13u pre_layout=0
X11 VDD out Q VDD sg13_lv_pmos ad=0.1505p pd=1.48u as=0.209p ps=1.48u w=1.1u l=0.13u pre_layout=0
X12 xa B_N n2 VSS sg13_lv_nmos ad=0.1349p pd=1.09u as=0.2414p ps=2.1u w=0.71u l=0.13u pre_layout=0
X13 n2 VDD n1 VSS sg13_lv_nmos ad=0.1244p pd=1.225u as=0.1244p ps=1.225u w=0.3u l=0.13u pre_layout=0
X14 com A_N xb VSS sg13_lv_nmos ad=0.16135p pd=1.32u as=0.2414p ps=2.1u w=0.71u l=0.13u pre_layout=0
X15 n1 B xa VSS sg13_lv_nmos ad=0.2414p pd=2.1u as=0.1349p ps=1.09u w=0.71u l=0.13u pre_layout=0
X16 out CLK VDD VDD sg13_lv_pmos ad=0.1088p pd=1.32u as=0.1505p ps=1.48u w=0.32u l=0.13u pre_layout=0
X17 out_n out VDD VDD sg13_lv_pmos ad=0.119p pd=1.38u as=0.203p ps=1.51u w=0.35u l=0.13u pre_layout=0
X18 n1 out_n out VSS sg13_lv_nmos ad=0.1244p pd=1.225u as=0.2414p ps=2.1u w=0.71u l=0.13u pre_layout=0
X19 Q_N out_n VDD VDD sg13_lv_pmos ad=0.209p pd=1.48u as=0.1505p ps=1.48u w=1.1u l=0.13u pre_layout=0
X20 VDD out_n Q_N VDD sg13_lv_pmos ad=0.374p pd=2.88u as=0.209p ps=1.48u w=1.1u l=0.13u pre_layout=0
Cw0 A B_N 2.57e-17
Cw1 A CLK 2.6726e-16
Cw2 A VDD 3.891e-17
Cw3 A VDD 1.0957e-16
Cw4 A VSS 4.362e-17
Cw5 A com 1.229e-17
Cw6 A out 4.813e-17
Cw7 A xa 3.94e-18
Cw8 A_N B_N 2.57e-17
Cw9 A_N CLK 2.625e-16
Cw10 A_N VDD 3.891e-17
Cw11 A_N VDD 1.0957e-16
Cw12 A_N VSS 4.362e-17
Cw13 A_N com 1.229e-17
Cw14 A_N out_n 4.813e-17
Cw15 A_N xb 3.94e-18
Cw16 B B_N 1.04023e-15
Cw17 B CLK 2.278e-17
Cw18 B VDD 2.5503e-16
Cw19 B VDD 2.8694e-16
Cw20 B VSS 1.9483e-16
Cw21 B com 1.559e-17
Cw22 B n1 3.78e-18
Cw23 B n2 1.174e-17
Cw24 B out 7.444e-17
Cw25 B out_n 6.299e-17
Cw26 B xa 3.58e-18
Cw27 B xb 3.58e-18
Cw28 B_N CLK 9.822e-17
Cw29 B_N VDD 1.5222e-16
Cw30 B_N VDD 2.7167e-16
Cw31 B_N VSS 1.2373e-16
Cw32 B_N com 8.46e-18
Cw33 B_N n1 3.29e-18
Cw34 B_N n2 1.2888e-16
Cw35 B_N out 8.121e-17
Cw36 B_N out_n 8.501e-17
Cw37 B_N xa 1.136e-17
Cw38 B_N xb 1.14e-17
Cw39 CLK Q 6.27e-18
Cw40 CLK Q_N 6.27e-18
Cw41 CLK VDD 3.881e-17
Cw42 CLK VDD 3.5374e-16
Cw43 CLK VSS 1.6485e-16
Cw44 CLK VSS 1.00834e-15
Cw45 CLK com 1.0432e-16
Cw46 CLK n1 3.62e-18
Cw47 CLK n2 2.336e-17
Cw48 CLK out 3.4112e-16
Cw49 CLK out_n 3.4228e-16
Cw50 CLK xa 1.815e-17
Cw51 CLK xb 1.815e-17
Cw52 Q VDD 3.147e-17
Cw53 Q VDD 1.1732e-16
Cw54 Q VSS 4.118e-17
Cw55 Q VSS 6.037e-17
Cw56 Q n2 2.26e-18
Cw57 Q out 1.9948e-16
Cw58 Q_N VDD 3.147e-17
Cw59 Q_N VDD 1.1732e-16
Cw60 Q_N VSS 4.118e-17
Cw61 Q_N VSS 6.037e-17
Cw62 Q_N n2 2.26e-18
Cw63 Q_N out_n 1.9948e-16
Cw64 VDD VSS 1.673e-17
Cw65 VDD VSS 2.412e-17
Cw66 VDD VSS 5.6824e-16
Cw67 VDD com 2.48e-18
Cw68 VDD com 2.5e-18
Cw69 VDD n1 1.35e-18
Cw70 VDD n1 2.74e-18
Cw71 VDD n2 5.54e-18
Cw72 VDD n2 2.267e-17
Cw73 VDD out 2.6226e-16
Cw74 VDD out 3.7209e-16
Cw75 VDD out_n 2.1237e-16
Cw76 VDD out_n 3.4729e-16
Cw77 VDD xa 2.31e-18
Cw78 VDD xb 2.31e-18
Cw79 VSS com 8.719e-17
Cw80 VSS com 1.40909e-15
Cw81 VSS n1 1.514e-17
Cw82 VSS n2 5.428e-17
Cw83 VSS n2 2.2235e-16
Cw84 VSS out 3.274e-17
Cw85 VSS out 1.8065e-16
Cw86 VSS out_n 3.274e-17
Cw87 VSS out_n 1.9443e-16
Cw88 VSS xa 2.172e-17
Cw89 VSS xb 2.412e-17
Cw90 com n1 2.6848e-16
Cw91 com n2 1.1361e-16
Cw92 com out 3.865e-17
Cw93 com out_n 7.637e-17
Cw94 com xa 4.3485e-16
Cw95 com xb 4.3485e-16
Cw96 n1 n2 5.577e-17
Cw97 n1 out 1.3177e-16
Cw98 n1 out_n 6.501e-17
Cw99 n1 xa 6.138e-17
Cw100 n1 xb 4.86e-18
Cw101 n2 out 5.358e-17
Cw102 n2 out_n 2.5391e-16
Cw103 n2 xa 1.3105e-16
Cw104 n2 xb 1.7094e-16
Cw105 out out_n 3.5467e-16
Cw106 out xa 5.899e-17
Cw107 out_n xb 6.175e-17
.ends fisbox_and2_1
