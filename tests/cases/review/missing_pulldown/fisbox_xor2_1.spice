* fisbox_xor2_1, extracted by Magic
.subckt fisbox_xor2_1 Q Q_N A A_N B B_N CLK VDD VSS
X0 com CLK VSS VSS sg13_lv_nmos ad=0.1456p pd=1.32u as=0.13435p ps=1.32u w=0.94u l=0.13u pre_layout=0
X1 xa B_N n1 VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 com A_N xb VSS sg13_lv_nmos ad=0.1456p pd=1.32u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 n2 B xa VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X4 VDD CLK out_n VDD sg13_lv_pmos ad=0.12375p pd=1.13u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X5 VDD out_n out VDD sg13_lv_pmos ad=0.203p pd=1.51u as=0.119p ps=1.38u w=0.35u l=0.13u pre_layout=0
X6 out_n out n2 VSS sg13_lv_nmos ad=0.2414p pd=2.1u as=0.1244p ps=1.225u w=0.71u l=0.13u pre_layout=0
X7 VDD out Q VDD sg13_lv_pmos ad=0.12375p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
X8 Q_N out_n VDD VDD sg13_lv_pmos ad=0.255p pd=2.18u as=0.12375p ps=1.13u w=0.75u l=0.13u pre_layout=0
X9 n2 VDD n1 VSS sg13_lv_nmos ad=0.1244p pd=1.225u as=0.1244p ps=1.225u w=0.3u l=0.13u pre_layout=0
X10 VSS out Q VSS sg13_lv_nmos ad=0.13435p pd=1.32u as=0.119p ps=1.38u w=0.35u l=0.13u pre_layout=0
X11 Q_N out_n VSS VSS sg13_lv_nmos ad=0.119p pd=1.38u as=0.13435p ps=1.32u w=0.35u l=0.13u pre_layout=0
X12 n1 out_n out VSS sg13_lv_nmos ad=0.1244p pd=1.225u as=0.2414p ps=2.1u w=0.71u l=0.13u pre_layout=0
X13 out_n out VDD VDD sg13_lv_pmos ad=0.119p pd=1.38u as=0.203p ps=1.51u w=0.35u l=0.13u pre_layout=0
X14 xb B n1 VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X15 VSS CLK com VSS sg13_lv_nmos ad=0.13435p pd=1.32u as=0.1456p ps=1.32u w=0.94u l=0.13u pre_layout=0
X16 out CLK VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.12375p ps=1.13u w=0.5u l=0.13u pre_layout=0
X17 xa A com VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.1456p ps=1.32u w=0.5u l=0.13u pre_layout=0
X18 n2 B_N xb VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
Cw0 A B_N 2.57e-17
Cw1 A CLK 2.5869e-16
Cw2 A VDD 3.891e-17
Cw3 A VDD 1.0946e-16
Cw4 A VSS 4.231e-17
Cw5 A com 8.86e-18
Cw6 A out 4.816e-17
Cw7 A xa 5.01e-18
Cw8 A_N B_N 2.57e-17
Cw9 A_N CLK 2.5663e-16
Cw10 A_N VDD 3.891e-17
Cw11 A_N VDD 1.0946e-16
Cw12 A_N VSS 4.231e-17
Cw13 A_N com 8.86e-18
Cw14 A_N out_n 4.816e-17
Cw15 A_N xb 5.01e-18
Cw16 B B_N 1.03921e-15
Cw17 B CLK 9.69e-18
Cw18 B VDD 2.547e-16
Cw19 B VDD 2.8713e-16
Cw20 B VSS 1.9267e-16
Cw21 B com 8.57e-18
Cw22 B n1 8.65e-18
Cw23 B n2 1.084e-17
Cw24 B out 7.176e-17
Cw25 B out_n 6.031e-17
Cw26 B xa 4.23e-18
Cw27 B xb 4.23e-18
Cw28 B_N CLK 8.711e-17
Cw29 B_N VDD 1.5185e-16
Cw30 B_N VDD 2.7071e-16
Cw31 B_N VSS 1.1804e-16
Cw32 B_N com 1.85e-18
Cw33 B_N n1 7.177e-17
Cw34 B_N n2 1.1234e-16
Cw35 B_N out 8.043e-17
Cw36 B_N out_n 8.146e-17
Cw37 B_N xa 1.269e-17
Cw38 B_N xb 1.114e-17
Cw39 CLK Q 6.27e-18
Cw40 CLK Q_N 6.27e-18
Cw41 CLK VDD 3.881e-17
Cw42 CLK VDD 3.3879e-16
Cw43 CLK VSS 1.6485e-16
Cw44 CLK VSS 1.02432e-15
Cw45 CLK com 1.078e-16
Cw46 CLK n1 1.608e-17
Cw47 CLK n2 1.424e-17
Cw48 CLK out 3.5289e-16
Cw49 CLK out_n 3.5405e-16
Cw50 CLK xa 1.815e-17
Cw51 CLK xb 1.815e-17
Cw52 Q VDD 4.149e-17
Cw53 Q VDD 7.798e-17
Cw54 Q VSS 3.692e-17
Cw55 Q VSS 7.409e-17
Cw56 Q n1 1.85e-18
Cw57 Q out 1.9047e-16
Cw58 Q_N VDD 4.149e-17
Cw59 Q_N VDD 7.798e-17
Cw60 Q_N VSS 3.692e-17
Cw61 Q_N VSS 7.409e-17
Cw62 Q_N n2 2.52e-18
Cw63 Q_N out_n 1.9047e-16
Cw64 VDD VSS 1.275e-17
Cw65 VDD VSS 1.44e-17
Cw66 VDD VSS 5.0965e-16
Cw67 VDD com 2.48e-18
Cw68 VDD n1 4.9e-18
Cw69 VDD n1 1.291e-17
Cw70 VDD n2 8.88e-18
Cw71 VDD n2 1.68e-17
Cw72 VDD out 2.4259e-16
Cw73 VDD out 3.2839e-16
Cw74 VDD out_n 1.9255e-16
Cw75 VDD out_n 3.0359e-16
Cw76 VDD xa 2.31e-18
Cw77 VDD xb 2.31e-18
Cw78 VSS com 1.0001e-16
Cw79 VSS com 1.40909e-15
Cw80 VSS n1 4.251e-17
Cw81 VSS n1 1.7615e-16
Cw82 VSS n2 4.7e-18
Cw83 VSS n2 9.691e-17
Cw84 VSS out 2.878e-17
Cw85 VSS out 1.6784e-16
Cw86 VSS out_n 2.878e-17
Cw87 VSS out_n 1.7928e-16
Cw88 VSS xa 2.777e-17
Cw89 VSS xb 2.932e-17
Cw90 com n1 6.503e-17
Cw91 com n2 4.4896e-16
Cw92 com out 3.879e-17
Cw93 com out_n 6.247e-17
Cw94 com xa 4.3011e-16
Cw95 com xb 4.3011e-16
Cw96 n1 n2 3.5502e-16
Cw97 n1 out 9.04e-17
Cw98 n1 out_n 1.6869e-16
Cw99 n1 xa 1.2693e-16
Cw100 n1 xb 4.222e-17
Cw101 n2 out 1.1744e-16
Cw102 n2 out_n 2.4447e-16
Cw103 n2 xa 6.06e-17
Cw104 n2 xb 1.1776e-16
Cw105 out out_n 3.5421e-16
Cw106 out xa 5.84e-17
Cw107 out_n xb 6.116e-17
.ends fisbox_xor2_1
