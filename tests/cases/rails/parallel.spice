* three pieces of P to X, written both ways round, against one of N to X
.subckt parallel P N X
C1 P X 0.1f
C2 X P 0.2f
C3 P X 0.3f
C4 N X 0.5f
C5 P N 0.05f
C6 N P 0.05f
.ends parallel
