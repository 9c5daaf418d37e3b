* value forms: plain farads, suffixes with and without a unit, continuation
.subckt units P N X
C1 P X 1.5e-16
C2 P X 0.05fF
C3 P X 0.0001p
C4 N X 300e-18
C5 N X
+ 0.0000001n $ split over two lines
C6 P N 2f ; trailing comment
.ends units
