* other net M2 is the worse, and sorts second
.subckt nets_second P N M1 M2
C1 P M1 0.6f
C2 N M1 0.4f
C3 P M2 0.9f
C4 N M2 0.3f
.ends nets_second
