* one capacitor without a value
.subckt short_line P N X
C1 P X 0.4f
C2 N X
.ends short_line
