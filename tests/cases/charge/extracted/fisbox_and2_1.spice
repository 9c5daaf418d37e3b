* fisbox_and2_1 stand-in for the charge bench tests
.subckt fisbox_and2_1 Q Q_N A A_N B B_N CLK VDD VSS
RQ Q VSS 1meg
RQN Q_N VSS 1meg
.ends
