#!/usr/bin/env tclsh
# The corner names in flow/corners.tcl follow the kit's sections; check what they mean.
#   tclsh tests/corner_labels.tcl
# Runs blocks/mismatch/bench/tb_corners.sch (an nfet and a pfet, W=1 L=0.15, |Vgs| = |Vds| = 1.8 V)
# through the flow (flow/sim.tcl) at tt, sf and fs, side by side, in build/tests/corners:
#  - sf must give a larger nfet and a smaller pfet current than tt, fs the reverse;
#  - the currents must equal, digit for digit, those of the hand-written deck this bench replaced
#    (tests/cases/bench_before/corners.txt, made at 7520db2): the same devices and bias.
# Both judgements are first tried on planted inputs: sf and fs swapped must fail the labels, one
# current off in its last digit must fail the equality.
# Exit 0 when both hold, 1 when not or a run failed, 3 for no kit.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source flow/kit.tcl
kit::need corner_labels
set B [file normalize build/tests/corners]
file delete -force $B

proc labels_hold {n p} {
    dict with n {}; set ntt $tt; set nsf $sf; set nfs $fs
    dict with p {}
    expr {$nsf > $ntt && $sf < $tt && $nfs < $ntt && $fs > $tt}
}
# "" when every corner's currents equal BEFORE's text, else the first difference
proc differs {n p before} {
    foreach c {tt sf fs} {
        if {![regexp -line "^$c (\\S+) (\\S+)$" $before -> bn bp]} { return "$c: not in the fixture" }
        if {[dict get $n $c] ne $bn || [dict get $p $c] ne $bp} {
            return "$c: [dict get $n $c] [dict get $p $c] vs before $bn $bp"
        }
    }
    return ""
}
set h [open tests/cases/bench_before/corners.txt]; set before [read $h]; close $h
set fails 0
proc check {ok what} {
    puts [format "%-4s %s" [expr {$ok ? "ok" : "FAIL"}] $what]
    if {!$ok} { incr ::fails }
}

# -- the judgements on planted inputs (the fixture's own currents) --------------------------------
foreach c {tt sf fs} { regexp -line "^$c (\\S+) (\\S+)$" $before -> bn($c) bp($c) }
set fn [dict create tt $bn(tt) sf $bn(sf) fs $bn(fs)]; set fp [dict create tt $bp(tt) sf $bp(sf) fs $bp(fs)]
check [labels_hold $fn $fp] "the fixture's currents hold the labels"
check [expr {![labels_hold [dict create tt $bn(tt) sf $bn(fs) fs $bn(sf)] [dict create tt $bp(tt) sf $bp(fs) fs $bp(sf)]]}] \
    "sf and fs swapped fail the labels"
check [expr {[differs $fn $fp $before] eq ""}] "the fixture equals itself"
set last [string index $bn(sf) end]
set off [dict replace $fn sf "[string range $bn(sf) 0 end-1][expr {($last + 1) % 10}]"]
check [expr {[differs $off $fp $before] ne ""}] "one current off in its last digit fails: [differs $off $fp $before]"

# -- the bench at the three corners, through the flow ------------------------------------------------
set cmds [lmap c {tt sf fs} { string cat "tclsh flow/sim.tcl mismatch corners sch $c" }]
catch {exec env BUILD=$B sh -c "[join $cmds { & }] & wait" 2>@1} out
puts [string trim $out]
set n {}; set p {}
foreach c {tt sf fs} {
    set f $B/results/mismatch/sch/corners_$c.fig
    if {![file exists $f] || [catch {
        set h [open $f]; set t [read $h]; close $h
        regexp -line {^idn (\S+)$} $t -> in; regexp -line {^idp (\S+)$} $t -> ip
        dict set n $c $in; dict set p $c $ip
    }]} { puts "corner_labels: no currents from corner $c (see $B/mismatch/sim/sch/corners_$c)"; exit 1 }
    puts "$c: idn [dict get $n $c] A, idp [dict get $p $c] A"
}
set why [differs $n $p $before]
check [expr {$why eq ""}] "the bench's currents [expr {$why eq "" ? "equal the old deck's" : "differ from the old deck's: $why"}]"
set ok [labels_hold $n $p]
check $ok [expr {$ok ? "corners: sf = fast nfet / slow pfet, fs the reverse" : "corners: labels do not hold"}]
exit [expr {$fails > 0}]
