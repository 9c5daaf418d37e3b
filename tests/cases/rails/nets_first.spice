* other net M1 is the worse, and sorts first
.subckt nets_first P N M1 M2
C1 P M1 0.9f
C2 N M1 0.3f
C3 P M2 0.6f
C4 N M2 0.4f
.ends nets_first
