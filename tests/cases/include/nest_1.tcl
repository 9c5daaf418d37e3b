# include level 1
include nest_2.tcl
