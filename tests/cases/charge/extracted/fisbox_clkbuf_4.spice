* fisbox_clkbuf_4 stand-in for the charge bench tests
.subckt fisbox_clkbuf_4 X A VDD VSS
RX X A 1k
.ends
