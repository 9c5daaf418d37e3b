* two Metal1 wires extracted without their coupling

C1 W1 sub 1.36237f
C2 W2 sub 1.36237f
