results.tcl case: a leaf bench deck whose include of the regulator is commented out
* .include ../spice/isora.spice
.include ../build/netlist/boost.spice
.end
