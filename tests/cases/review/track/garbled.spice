* two Metal1 wires with one free track, the coupling value garbled

C0 W1 W2 1.52846x
C1 W1 sub 1.36237f
C2 W2 sub 1.36237f
