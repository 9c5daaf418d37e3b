* fisbox_and2_1 with the CLK lane cut between the pin and the Q_N side, extracted by Magic with resistance

.subckt fisbox_and2_1 Q Q_N A A_N B B_N CLK VDD VSS
X0 a_328_96.t0 CLK.t2 VSS.t1 sub sg13_lv_nmos ad=0.1456p pd=1.32u as=0.13435p ps=1.32u w=0.94u l=0.13u
X1 a_430_184.t0 B_N.t1 a_636_184.t1 sub sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u
X2 a_328_96.t1 A_N.t0 a_1498_184.t1 sub sg13_lv_nmos ad=0.1456p pd=1.32u as=0.17p ps=1.68u w=0.5u l=0.13u
X3 a_832_184.t1 B.t1 a_430_184.t0 sub sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.13u
X4 VDD.t0 CLK.t1 a_1010_106.t0 w_n48_350.t0 sg13_lv_pmos ad=0.12375p pd=1.13u as=0.17p ps=1.68u w=0.5u l=0.13u
X5 VDD.t1 a_1010_106.t6 a_200_178.t2 w_n48_350.t0 sg13_lv_pmos ad=0.203p pd=1.51u as=0.119p ps=1.38u w=0.35u l=0.13u
X6 a_1010_106.t1 a_200_178.t3 a_636_184.t0 sub sg13_lv_nmos ad=0.2414p pd=2.1u as=0.1244p ps=1.225u w=0.71u l=0.13u
X7 VDD.t2 a_200_178.t6 Q.t0 w_n48_350.t0 sg13_lv_pmos ad=0.12375p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.13u
X8 Q_N.t0 a_1010_106.t4 VDD.t0 w_n48_350.t0 sg13_lv_pmos ad=0.255p pd=2.18u as=0.12375p ps=1.13u w=0.75u l=0.13u
X9 a_636_184.t0 VDD.t3 a_832_184.t0 sub sg13_lv_nmos ad=0.1244p pd=1.225u as=0.1244p ps=1.225u w=0.3u l=0.13u
X10 VSS.t1 a_200_178.t5 Q.t1 sub sg13_lv_nmos ad=0.13435p pd=1.32u as=0.119p ps=1.38u w=0.35u l=0.13u
X11 Q_N.t1 a_1010_106.t3 VSS.t0 sub sg13_lv_nmos ad=0.119p pd=1.38u as=0.13435p ps=1.32u w=0.35u l=0.13u
X12 a_832_184.t0 a_1010_106.t5 a_200_178.t1 sub sg13_lv_nmos ad=0.1244p pd=1.225u as=0.2414p ps=2.1u w=0.71u l=0.13u
X13 a_1010_106.t2 a_200_178.t4 VDD.t1 w_n48_350.t0 sg13_lv_pmos ad=0.119p pd=1.38u as=0.203p ps=1.51u w=0.35u l=0.13u
X14 a_1498_184.t0 B.t0 a_636_184.t3 sub sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u
X15 VSS.t0 CLK.t0 a_328_96.t1 sub sg13_lv_nmos ad=0.13435p pd=1.32u as=0.1456p ps=1.32u w=0.94u l=0.13u
X16 a_200_178.t0 CLK.t3 VDD.t2 w_n48_350.t0 sg13_lv_pmos ad=0.17p pd=1.68u as=0.12375p ps=1.13u w=0.5u l=0.13u
X17 a_430_184.t1 A.t0 a_328_96.t0 sub sg13_lv_nmos ad=0.17p pd=1.68u as=0.1456p ps=1.32u w=0.5u l=0.13u
X18 a_636_184.t2 B_N.t0 a_1498_184.t0 sub sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.13u
R0 Q_N.n0 Q_N.t1 17.7018
R1 Q_N.n0 Q_N.t0 17.4336
R2 Q_N Q_N.n0 0.3305
R3 A_N A_N.t0 86.0522
R4 VSS.n0 VSS.t0 19.9424
R5 VSS.n0 VSS.t1 17.7224
R6 VSS VSS.n0 0.3305
R7 A A.t0 85.7798
R8 B_N.n0 B_N.t1 118.746
R9 B_N.n0 B_N.t0 68.9236
R10 B_N B_N.n0 32.8733
R11 B.n0 B.t0 124.32
R12 B.n0 B.t1 104.924
R13 B.n1 B.n0 0.0990417
R14 B.n1 B 0.0790714
R15 B B.n1 0.06925
R16 VDD.n0 VDD.t3 65.1102
R17 VDD.n1 VDD.t0 18.4061
R18 VDD.n2 VDD.t2 17.2961
R19 VDD.n0 VDD.t1 17.0005
R20 VDD.n2 VDD.n1 1.1105
R21 VDD.n1 VDD.n0 0.45425
R22 VDD VDD.n2 0.3305
R23 Q Q.t1 17.7018
R24 Q Q.t0 17.4662
R26 CLK CLK.n0 120.93
R27 CLK.n0 CLK.t2 74.8467
R28 CLK.t0 CLK.t1 74.3082
R29 CLK.t2 CLK.t3 74.3082
R30 a_1498_184.t0 a_1498_184.t1 35.458
R31 a_832_184.t0 a_832_184.t1 35.1068
R32 a_636_184.t0 a_636_184.n1 26.1668
R33 a_636_184.n1 a_636_184.n0 0.4493
R34 a_636_184.n1 a_636_184.t1 27.4082
R35 a_636_184.n0 a_636_184.t3 26.1674
R36 a_636_184.n0 a_636_184.t2 26.6162
R37 a_430_184.t0 a_430_184.t1 35.458
R38 a_328_96.t1 a_328_96.t0 40.298
R39 a_1010_106.t2 a_1010_106.n2 17.578
R40 a_1010_106.n2 a_1010_106.n4 2.08363
R41 a_1010_106.n4 a_1010_106.n3 15.4474
R42 a_1010_106.n4 a_1010_106.t0 17.7361
R43 a_1010_106.n3 a_1010_106.t3 25.2592
R44 a_1010_106.n3 a_1010_106.t4 25.7977
R45 a_1010_106.n2 a_1010_106.n0 0.12425
R46 a_1010_106.n0 a_1010_106.n1 15.8943
R47 a_1010_106.n1 a_1010_106.t5 6.05234
R48 a_1010_106.n1 a_1010_106.t6 52.36
R49 a_1010_106.n0 a_1010_106.t1 17.1999
R50 a_200_178.t2 a_200_178.n0 17.578
R51 a_200_178.n3 a_200_178.n2 15.4474
R52 a_200_178.n0 a_200_178.n3 2.08363
R53 a_200_178.n0 a_200_178.n1 15.8943
R54 a_200_178.n3 a_200_178.t0 17.7361
R55 a_200_178.n2 a_200_178.t5 25.2592
R56 a_200_178.n2 a_200_178.t6 25.7977
R57 a_200_178.n1 a_200_178.t3 24.36
R58 a_200_178.n1 a_200_178.t4 34.0523
R59 a_200_178.n0 a_200_178.t1 17.4336
C0 A CLK 0.25869f
C1 VDD Q 0.07798f
C2 Q_N A_N 0
C3 A_N B_N 0.0257f
C4 VSS CLK 0.16485f
C5 A_N CLK 0.25663f
C6 B VDD 0.2547f
C7 Q_N VDD 0.07798f
C8 B_N VDD 0.15187f
C9 A VDD 0.03891f
C10 VDD CLK 0.03881f
C11 VSS VDD 0.01275f
C12 B Q 0
C13 A_N VDD 0.03891f
C14 B_N Q 0
C15 A Q 0
C16 Q CLK 0.00627f
C17 VSS Q 0.03692f
C18 Q_N B 0
C19 B_N B 1.04023f
C20 Q_N B_N 0
C21 A B_N 0.0257f
C22 B CLK 0.00969f
C23 Q_N CLK 0.00627f
C24 B_N CLK 0.08711f
C25 Q_N VSS 0.03692f
C26 Q_N sub 0.10255f
C27 A_N sub 0.36882f
C28 VSS sub 0.90358f
C29 A sub 0.37095f
C30 B_N sub 0.31867f
C31 B sub 0.19015f
C32 VDD sub 0.58089f
C33 Q sub 0.26703f
C34 CLK sub 1.38256f
C35 w_n48_350.t0 sub 2.35187f
C36 a_200_178.t2 sub 0.09756f
C37 a_200_178.t1 sub 0.19463f
C38 a_200_178.n0 sub 0.58935f
C39 a_200_178.t4 sub 0.05229f
C40 a_200_178.t3 sub 0.08106f
C41 a_200_178.n1 sub 0.1596f
C42 a_200_178.t6 sub 0.0863f
C43 a_200_178.t5 sub 0.0442f
C44 a_200_178.n2 sub 0.11323f
C45 a_200_178.t0 sub 0.1396f
C46 a_200_178.n3 sub 0.42371f
C47 a_1010_106.t2 sub 0.10212f
C48 a_1010_106.t1 sub 0.20267f
C49 a_1010_106.n0 sub 0.26447f
C50 a_1010_106.t6 sub 0.07263f
C51 a_1010_106.t5 sub 0.07387f
C52 a_1010_106.n1 sub 0.16014f
C53 a_1010_106.n2 sub 0.35347f
C54 a_1010_106.t4 sub 0.09033f
C55 a_1010_106.t3 sub 0.04627f
C56 a_1010_106.n3 sub 0.11852f
C57 a_1010_106.t0 sub 0.14612f
C58 a_1010_106.n4 sub 0.4435f
C59 a_328_96.t1 sub 1.45052f
C60 a_328_96.t0 sub 1.45052f
C61 a_430_184.t0 sub 0.36823f
C62 a_430_184.t1 sub 0.3495f
C63 a_636_184.t0 sub 0.11137f
C64 a_636_184.t2 sub 0.08238f
C65 a_636_184.t3 sub 0.08047f
C66 a_636_184.n0 sub 0.25733f
C67 a_636_184.t1 sub 0.08883f
C68 a_636_184.n1 sub 0.393f
C69 a_832_184.t0 sub 0.33112f
C70 a_832_184.t1 sub 0.26834f
C71 a_1498_184.t0 sub 0.36125f
C72 a_1498_184.t1 sub 0.34288f
C73 CLK.t1 sub 0.10752f
C74 CLK.t0 sub 0.61874f
C75 CLK.t3 sub 0.10752f
C76 CLK.t2 sub 0.25379f
C77 CLK.n0 sub 0.59976f
C78 Q.t1 sub 0.05294f
C79 Q.t0 sub 0.11061f
C80 VDD.t2 sub 0.06094f
C81 VDD.t3 sub 0.02706f
C82 VDD.t1 sub 0.09959f
C83 VDD.n0 sub 0.06473f
C84 VDD.t0 sub 0.0853f
C85 VDD.n1 sub 0.87164f
C86 VDD.n2 sub 0.33259f
C87 B.t0 sub 0.29856f
C88 B.t1 sub 0.19981f
C89 B.n0 sub 1.19601f
C90 B.n1 sub 0.06687f
C91 B_N.t0 sub 0.12001f
C92 B_N.t1 sub 0.41734f
C93 B_N.n0 sub 1.19412f
C94 A.t0 sub 0.16775f
C95 VSS.t1 sub 0.0815f
C96 VSS.t0 sub 0.17186f
C97 VSS.n0 sub 1.44642f
C98 A_N.t0 sub 0.16782f
C99 Q_N.t0 sub 0.11046f
C100 Q_N.t1 sub 0.05294f
C101 Q_N.n0 sub 0.16464f
.ends

