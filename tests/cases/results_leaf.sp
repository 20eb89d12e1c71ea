results.tcl case: a leaf bench deck that holds one block
.include ../build/netlist/clamp.spice
.end
