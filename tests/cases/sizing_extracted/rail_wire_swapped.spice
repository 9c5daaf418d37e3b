* coupling written as R_N to R, in two parts

C0 R_N R 2.5f
C1 R VSS 7.5f
C2 R R_N 1000a
C3 R sub 420a
