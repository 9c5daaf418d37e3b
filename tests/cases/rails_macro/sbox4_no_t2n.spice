* every rail has 1 fF to VSS, and rail T2_N is missing
.subckt fisbox_sbox4 Y0 Y0_N Y1 Y1_N Y2 Y2_N Y3 Y3_N X0 X0_N X1 X1_N X2 X2_N X3 X3_N CLK VDD VSS
C0 X0 VSS 1f
C1 X0_N VSS 1f
C2 X1 VSS 1f
C3 X1_N VSS 1f
C4 X2 VSS 1f
C5 X2_N VSS 1f
C6 X3 VSS 1f
C7 X3_N VSS 1f
C8 Y0 VSS 1f
C9 Y0_N VSS 1f
C10 Y1 VSS 1f
C11 Y1_N VSS 1f
C12 Y2 VSS 1f
C13 Y2_N VSS 1f
C14 Y3 VSS 1f
C15 Y3_N VSS 1f
C16 t1 VSS 1f
C17 t1_n VSS 1f
C18 t2 VSS 1f
C19 t3 VSS 1f
C20 t3_n VSS 1f
C21 t4 VSS 1f
C22 t4_n VSS 1f
.ends fisbox_sbox4
