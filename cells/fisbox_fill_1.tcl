# fisbox_fill_1
kit ihp-sg13g2
cell fisbox_fill_1 "rails and well continuity"
ports VDD VSS
supply VDD
ground VSS
