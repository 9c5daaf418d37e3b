# include level 3
include nest_4.tcl
