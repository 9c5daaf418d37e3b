* the same nets spelled in different cases
.SUBCKT CASE Q Q_N OUT OUT_N
c1 q out 0.4F
C2 Q_N Out_N 0.0001PF
C3 Q OUT 1.0E-16
c4 q_n out_n 4E-16
C5 Out Q 0.0001p
c6 Q_n OUT 1e-19
.ENDS
