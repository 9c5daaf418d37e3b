* one value that is not a number
.subckt garbled P N X
C1 P X 0.4f
C2 N X 0.4x5f
.ends garbled
