* two pairs coupled to each other, worked by hand in tests/rails.test
.subckt hand A A_N B B_N CLK VDD VSS
C1 A VSS 1.2f
C2 VSS A_N 1.5f
C3 A A_N 0.4f
C4 A B 0.25f
C5 A_N B 0.1f
C6 B a_n 5e-17
C7 A_N B_N 0.2f
C8 A CLK 0.15f
C9 B VSS 2e-15
C10 B_N VSS 1.6f
C11 B_N VDD 0.55f
C12 B VDD 0.1f
C13 B B_N 0.2f
.ends hand
