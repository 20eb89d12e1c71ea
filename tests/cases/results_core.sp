results.tcl case: a bench deck that holds the whole regulator
.include ../spice/isora.spice
.end
