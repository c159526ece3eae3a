#!/usr/bin/env tclsh
# The corner names in flow/corners.tcl follow the kit's sections; check what they mean.
#   tclsh tests/corner_labels.tcl
# Netlists blocks/mismatch/bench/tb_corners.sch at tt, sf and fs (flow/netlist.tcl; flow/sim.tcl
# needs a block schematic, which the mismatch folder has not) and runs it with ngspice in
# build/tests/corners/CORNER: sf must give a larger nfet and a smaller pfet current than tt, fs the
# reverse. Exit 0 when the labels hold, 1 when not or a run failed, 3 for no kit.
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/flow/netlist.tcl
source $root/flow/corners.tcl
kit::need corner_labels
set out $root/build/tests/corners
# the three corners side by side (one ngspice each), then their currents
set cmds {}
foreach c {tt sf fs} {
    set run $out/$c
    file delete -force $run
    if {[catch {netlist::bench mismatch $root/blocks/mismatch/bench/tb_corners.sch $run [dict create corner $c]} net]} {
        puts "corner_labels: $net"; exit 1
    }
    set deck [lindex [dict get $::corners $c] 3]
    file copy -force [kit::path spinit [expr {$deck eq "" ? "combined" : $deck}]] $run/.spiceinit
    lappend cmds "(cd '$run' && ngspice -b [file tail $net] > ngspice.log 2>&1)"
}
catch {exec sh -c "[join $cmds { & }] & wait"}
# the currents the hand-written deck this bench replaced gave (tests/cases/bench_before/corners.txt,
# made at 7520db2): the same devices and bias, so the same digits
set h [open $root/tests/cases/bench_before/corners.txt]; set before [read $h]; close $h
set same 1
foreach c {tt sf fs} {
    set run $out/$c
    set h [open $run/ngspice.log]; set log [read $h]; close $h
    if {![regexp -line {^FIG idn (\S+)} $log -> n($c)] || ![regexp -line {^FIG idp (\S+)} $log -> p($c)]} {
        puts "corner_labels: no currents from corner $c (see $run/ngspice.log)"; exit 1
    }
    regexp -line "^$c (\\S+) (\\S+)$" $before -> bn bp
    set eq [expr {$n($c) eq $bn && $p($c) eq $bp}]
    if {!$eq} { set same 0 }
    puts "$c: idn $n($c) A, idp $p($c) A ([expr {$eq ? "equal to" : "DIFFERENT from"}] the old deck's $bn $bp)"
}
if {!$same} { puts "corner_labels: the testbench does not reproduce the old deck"; exit 1 }
set ok [expr {$n(sf) > $n(tt) && $p(sf) < $p(tt) && $n(fs) < $n(tt) && $p(fs) > $p(tt)}]
puts [expr {$ok ? "corners: sf = fast nfet / slow pfet, fs the reverse" : "corners: labels do not hold"}]
exit [expr {!$ok}]
