# Fault "spacing": a met1 square 0.1 um (< 0.14 um) below the inner edge of the p-ring's top side.
source [file join [file dirname [info script]] layout_common.tcl]
lassign [labelbox avss] x1 y1 x2 y2
box [expr {$x2+0.5}] [expr {$y1-0.4}] [expr {$x2+0.8}] [expr {$y1-0.1}]
paint metal1
save_fault
