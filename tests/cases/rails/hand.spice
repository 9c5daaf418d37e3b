* hand-checked pair P/N
.subckt hand P N X Y VSS
C1 P N 1f
C2 P X 0.5f
C3 N X 0.2f
C4 X N 1e-16
C5 P Y 2e-16
C6 N Y 0.7f
C7 P VSS 1f
C8 n vss 0.9f
.ends hand
