# include level 2
include nest_3.tcl
