* capacitors kept in another file
.subckt include P N X
C1 P X 0.4f
.include parasitics.spice
.ends include
