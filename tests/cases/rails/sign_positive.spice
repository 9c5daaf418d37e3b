* rail P is 0.3 fF heavier to X, rail N 0.1 fF heavier to Y
.subckt sign_positive P N X Y
C1 P X 0.4f
C2 N X 0.1f
C3 P Y 0.1f
C4 N Y 0.2f
.ends sign_positive
