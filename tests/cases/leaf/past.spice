* input pair whose rails differ by 0.051 fF in total
.subckt past P N X VSS
C1 P VSS 1.000f
C2 N VSS 1.051f
C3 P X 0.100f
C4 N X 0.100f
.ends past
