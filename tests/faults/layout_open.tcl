# Fault "open": the clk met3 trunk is cut in the gap between the two rings, so the
# reset pfets lose clk while the tail device keeps it.
source [file join [file dirname [info script]] layout_common.tcl]
lassign [labelbox clk] x1 - x2 -
lassign [labelbox avss] - - - y2
set y [expr {$y2 + 0.6}]
box [expr {$x1-0.2}] [expr {$y-0.2}] [expr {$x2+0.2}] [expr {$y+0.2}]
erase metal3
save_fault
