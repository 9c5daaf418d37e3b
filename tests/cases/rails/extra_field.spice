* one capacitor with a multiplier the bench does not apply
.subckt extra_field P N X
C1 P X 0.4f
C2 N X 0.2f m=2
.ends extra_field
