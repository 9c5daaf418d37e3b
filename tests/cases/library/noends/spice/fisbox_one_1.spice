* fisbox_one_1: a schematic whose subcircuit never ends
.subckt fisbox_one_1 A Y VDD VSS
