* input pair whose rails differ by 0.049 fF in total
.subckt within P N X VSS
C1 P VSS 1.049f
C2 N VSS 1.000f
C3 P X 0.100f
C4 N X 0.100f
.ends within
