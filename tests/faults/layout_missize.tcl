# Fault "missize": the left output-inverter nfet (M11) gets 0.3 um more width: its
# diffusion and its poly finger are both stretched downward, keeping source and drain apart.
source [file join [file dirname [info script]] layout_common.tcl]
lassign [property avesar_dev_M11L] dx1 dy1 dx2 dy2 gx1 gx2
box $dx1 [expr {$dy1-0.3}] $dx2 $dy1
paint ndiff
box $gx1 [expr {$dy1-0.43}] $gx2 [expr {$dy1-0.13}]
paint poly
save_fault
