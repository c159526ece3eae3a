# Fault "short": a met1 bar from the avss ring up across the gap into the avdd ring
# (both rings' left sides share the same x span).
source [file join [file dirname [info script]] layout_common.tcl]
lassign [labelbox avss] x1 y1 x2 y2
lassign [labelbox avdd] - - - t2
box $x1 $y1 $x2 $t2
paint metal1
save_fault
