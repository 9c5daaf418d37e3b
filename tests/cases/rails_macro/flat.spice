* capacitors with no subcircuit around them
C1 X0 VSS 1f
C2 X0_N VSS 1f
