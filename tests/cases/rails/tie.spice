* two other nets off by the same 0.2 fF, so the first in name order is named
.subckt tie P N K2 K1
C1 P K2 0.3f
C2 N K2 0.1f
C3 P K1 0.1f
C4 N K1 0.3f
.ends tie
