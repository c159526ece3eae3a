# Fault "pinrename" (and its twin): one pin label of the comparator is drawn again under another
# name, every other pin as it was.  AVESAR_FAULT_ARG = "PIN NAME": PIN's label is erased and a new
# label NAME is placed on the lower-left quarter of PIN's label rectangle (its pin shape, met3
# 0.4 um square for the edge pins: the new label still sits on PIN's own metal), a port with PIN's
# index, class and use.  NAME other than PIN (a name that is not a net of the schematic) must fail
# LVS on that port; NAME = PIN is the twin: the same pin under its own name, its label moved
# within its own shape (a real change to the layout), which must still pass.
source [file join [file dirname [info script]] layout_common.tcl]
lassign $arg pin new
if {$pin eq "" || $new eq "" || [llength $arg] != 2} { error "pinrename: want 'PIN NAME', got '$arg'" }
# every label of the cell: PIN must be one of them and a port, NAME no other (a label of another
# net would join that net, not rename a port)
box {*}[select bbox]
select clear
select area labels
set names [lmap l [lindex [what -list] 1] {lindex $l 0}]
if {[lsearch -exact $names $pin] < 0} { error "pinrename: no label $pin in the layout ($names)" }
if {$new ne $pin && [lsearch -exact $names $new] >= 0} { error "pinrename: $new is already a label of the layout" }
findlabel $pin
lassign [box values] x1 y1 x2 y2
select clear
select area labels
set labels [lindex [what -list] 1]
if {[llength $labels] != 1 || [lindex $labels 0 0] ne $pin} { error "pinrename: want the one label $pin at $x1 $y1 $x2 $y2, found '$labels'" }
set layer [lindex $labels 0 1]
set idx [port index]; set class [port class]; set use [port use]
if {$idx eq "" || $idx < 0} { error "pinrename: label $pin is not a port" }
erase labels
select clear
# the new label: the lower-left quarter of the old one's rectangle, on PIN's metal
set nx2 [grid [expr {($x1 + $x2) / 2}]]; set ny2 [grid [expr {($y1 + $y2) / 2}]]
if {$nx2 <= $x1 || $ny2 <= $y1} { error "pinrename: label $pin too small to move within ($x1 $y1 $x2 $y2)" }
box $x1 $y1 $nx2 $ny2
select area $layer
if {[lindex [what -list] 0] eq ""} { error "pinrename: no $layer under the new label at $x1 $y1 $nx2 $ny2" }
select clear
label $new c $layer
port make $idx
port class $class
port use $use
puts "pinrename: port $idx $pin ($layer, $x1 $y1 $x2 $y2) -> $new at $x1 $y1 $nx2 $ny2"
save_fault
