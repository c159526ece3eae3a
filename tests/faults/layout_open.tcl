# Fault "open": both clk met3 trunks (x from the avesar_clk_trunks property) are cut in the gap
# between the two rings, so the reset pfets lose clk while the tail device keeps it.
source [file join [file dirname [info script]] layout_common.tcl]
lassign [labelbox avss] - - - y2
set y [expr {$y2 + 0.6}]
foreach x [property avesar_clk_trunks] {
  box [expr {$x-0.4}] [expr {$y-0.2}] [expr {$x+0.4}] [expr {$y+0.2}]
  erase metal3
}
save_fault
