* one capacitor from a net to itself, spelled in two cases
.subckt self P N X
C1 P X 0.4f
C2 N X 0.4f
C3 X x 0.1f
.ends self
