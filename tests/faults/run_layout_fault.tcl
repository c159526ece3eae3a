#!/usr/bin/env tclsh
# Plant one layout fault in a copy of the comparator layout and check that the right check catches it.
# usage: tclsh tests/faults/run_layout_fault.tcl noring|short|open|missize|spacing
#   noring: the guard-ring check (flow/guardring.tcl); short, open, missize: LVS (flow/lvs.tcl);
#   spacing: DRC (flow/drc.tcl). Each fault is a Magic script tests/faults/layout_NAME.tcl.
# Run folder build/faults/NAME: layout/ (the copy of build/comparator/layout, with the fault),
# fault.log (Magic), check.log (what the check printed), and the check's own run folder beside layout/.
# Prints "fault NAME: caught by CHECK (its failing line; s)" or why it was not.
# Exit 0 only when the check failed for the fault's own reason; 1 not planted or not caught, 2 bad
# input (unknown fault, no comparator layout), 3 no kit.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source $root/flow/step.tcl
set here $root/tests/faults

if {[llength $argv] != 1} { step::bad "usage: tclsh tests/faults/run_layout_fault.tcl noring|short|open|missize|spacing" }
set name [lindex $argv 0]
set block comparator
kit::need "layout fault $name"
set src $root/build/$block/layout
set dir $root/build/faults/$name
if {![file isfile $here/layout_$name.tcl]} { step::bad "fault $name: unknown fault" }
if {![file isfile $src/$block.mag]} { step::bad "fault $name: no layout in $src (run tclsh flow/layout.tcl $block)" }
file delete -force $dir
file mkdir $dir/layout
foreach f [glob -nocomplain -types f -directory $src *] { file copy $f $dir/layout/ }

set t0 [clock seconds]
step::magic $here/layout_$name.tcl $dir/fault.log [dict create AVESAR_LAYDIR $dir/layout AVESAR_CELL $block]
proc bytes {f} {
    if {![file isfile $f]} { return "" }
    set fh [open $f rb]; set b [read $fh]; close $fh; return $b
}
if {[bytes $src/$block.gds] eq [bytes $dir/layout/$block.gds]} {
    puts "fault $name: NOT PLANTED (layout unchanged)"; exit 1
}

# the schematic is netlisted with the sizes the layout was drawn with
set sizing $dir/layout/sizing.tcl
switch -- $name {
    noring      { set cmd [list flow/guardring.tcl $block $dir/layout]; set by "guard-ring check"; set want {unenclosed: [1-9]} }
    short - open { set cmd [list flow/lvs.tcl $block $dir/layout -sizing $sizing]; set by LVS; set want {FAIL \(mismatch} }
    missize     { set cmd [list flow/lvs.tcl $block $dir/layout -sizing $sizing]; set by LVS; set want {FAIL \(property errors} }
    spacing     { set cmd [list flow/drc.tcl $block $dir/layout]; set by DRC; set want {spacing|'m1.2'} }
}
# the check's exit status and what it printed (its stdout; stderr stays on the terminal)
lassign [step::run [list tclsh $root/[lindex $cmd 0] {*}[lrange $cmd 1 end]]] rc out
set fh [open $dir/check.log w]; puts $fh $out; close $fh
set secs [step::secs $t0]
if {$rc != 0 && [regexp -line -- $want $out]} {
    set line [string trimleft [lindex [step::grep {FAIL|: [1-9]} $out] 0] " "]
    puts "fault $name: caught by $by ($line; $secs s)"
    exit 0
}
puts "fault $name: NOT caught by $by (rc=$rc)"
foreach l [split $out \n] { puts "  $l" }
exit 1
