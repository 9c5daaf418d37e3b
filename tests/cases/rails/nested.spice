* two subcircuits, so not a flat netlist
.subckt inner P N X
C1 P X 0.4f
C2 N X 0.4f
.ends inner
.subckt outer P N X
X1 P N X inner
.ends outer
