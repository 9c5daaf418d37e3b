# fisbox_tap_1
kit ihp-sg13g2
cell fisbox_tap_1 "NWell tie to VDD and substrate tie to VSS"
ports VDD VSS
supply VDD
ground VSS
