* pair A/A_N is the worse in total, pair B/B_N the worse to one other net
.subckt two_pairs A A_N B B_N K L M
C1 A M 0.5f
C2 A_N M 0.2f
C3 B K 0.6f
C4 B_N K 0.1f
C5 B_N L 0.45f
.ends two_pairs
