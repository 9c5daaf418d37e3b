# include level 4
include nest_5.tcl
