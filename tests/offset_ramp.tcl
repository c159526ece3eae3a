#!/usr/bin/env tclsh
# The offset figure by another method: the comparator's input-referred offset from a slow
# differential ramp (blocks/comparator/bench/tb_offramp.sch: consecutive decisions at 25 ns while
# the input rises 0.05 mV a decision; the threshold is where they change sign) against the
# bisection of the flow's offset bench (tb_offset.sch: one fresh transient per step), seed by seed
# on the same Monte Carlo draws (the kit's tt_mm section, seeds 1..3, setseed then reset per seed).
# Only the benches' FIG lines are read (offset, one per seed in seed order), not their timing.
#
# Tolerance: each method places the threshold inside an interval and reports its middle: the
# bisection's last interval is 120 mV / 2^11 = 0.0586 mV wide, the ramp's one step, 0.05 mV. Both
# widths added, 0.109 mV, bound the difference of two right answers (their half-widths would do
# for a noiseless threshold; the full widths leave as much again for the ramp's decisions starting
# from the decision before). A factor of 2, a swapped sign or another seed's draw moves a 1..2 mV
# offset by far more.
#
# Before the real comparison the gate is tried on planted figures: the ramp's own offsets shifted
# by the tolerance plus or less 0.001 mV each way (just past must fail, just inside pass), doubled,
# halved, sign-flipped, and the seeds shifted by one (the ramp's list rotated), all of which must fail.
# The bisection's figures are the flow's (make sim's tb_offset at tt, its first three seeds: CI runs no
# simulation twice); the ramp runs here, in build/tests/offset_ramp.
#   tclsh tests/offset_ramp.tcl      (exit 0 = pass; 3 = no kit; needs make sizing first)
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source flow/kit.tcl
kit::need offset_ramp
set seed0 1; set runs 3
set B [file normalize build/tests/offset_ramp]
file delete -force $B
set tol [expr {120.0 / 2**11 + 0.05}]
set fails 0
proc check {ok line} {
    puts [format "%-4s %s" [expr {$ok ? "ok" : "FAIL"}] $line]
    if {!$ok} { incr ::fails }
}
# run one bench through the flow; its figures by name, each a list in seed order
proc bench {b} {
    set t0 [clock milliseconds]
    set rc [catch {exec env BUILD=$::B tclsh flow/sim.tcl comparator $b sch tt $::seed0 $::runs 2>@1} out]
    puts [format "%s  (%.0f s)" [string trim $out] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {$rc} {
        # a missing kit is reported by sim.tcl as nokit; pass its line and its exit code on
        if {[regexp -line {^nokit: .*} $out l]} { puts $l; exit 3 }
        puts "offset_ramp: tb_$b did not run"; exit 1
    }
    set h [open $::B/results/comparator/sch/${b}_tt.fig]; set figs {}
    foreach l [split [read $h] \n] { if {[llength $l] == 2} { dict lappend figs {*}$l } }
    close $h
    return $figs
}
# the bisection's figures are the flow's own (make sim ran tb_offset at tt from seed 1): its first seeds
set fo build/results/comparator/sch/offset_tt.fig
set fd build/comparator/sim/sch/offset_tt/tb_offset.spice
if {![file exists $fo] || ![file exists $fd]} { puts "offset_ramp: no offset run of the flow at sch tt ($fo; make sim first)"; exit 1 }
set h [open $fd]; set t [read $h]; close $h
if {![regexp -line {^set seed0 = (\d+)} $t -> s0] || $s0 != $seed0} { puts "offset_ramp: the flow's offset run starts at seed [expr {[info exists s0] ? $s0 : "?"}], not $seed0"; exit 1 }
set h [open $fo]; set bis {}
foreach l [split [read $h] \n] { if {[llength $l] == 2} { dict lappend bis {*}$l } }
close $h
if {[dict exists $bis offset_nothreshold_seed]} {
    foreach sd [dict get $bis offset_nothreshold_seed] {
        if {$sd < $seed0 + $runs} { puts "offset_ramp: the flow's bisection found no threshold for seed $sd"; exit 1 }
    }
}
if {[dict exists $bis offset]} { dict set bis offset [lrange [dict get $bis offset] 0 [expr {$runs - 1}]] }
puts "tb_offset: the flow's run at sch tt, its first $runs seeds ($seed0..[expr {$seed0 + $runs - 1}])"
set ramp [bench offramp]
# the same draws need the same models section and the same comparator netlist in both benches
# (compared word by word: xschem wraps the long device lines at different places in each)
proc deck {b} {
    set f [expr {$b eq "offset" ? $::fd : "$::B/comparator/sim/sch/${b}_tt/tb_$b.spice"}]
    set h [open $f]; set t [read $h]; close $h
    regsub -all {\s*\n\+\s*} $t " " t
    regsub -all {[ \t]+} $t " " t
    list [regexp -all -inline -line {^\.lib .*$} $t] [regexp -inline {\.subckt comparator .*?\.ends} $t]
}
lassign [deck offset] lib1 dut1
lassign [deck offramp] lib2 dut2
check [expr {$lib1 eq $lib2 && [llength $lib1] == 1 && [string match *_mm [lindex $lib1 0]] && $dut1 eq $dut2 && $dut1 ne ""}] \
    "same models and comparator in both benches: [join $lib2]"
# the ramps themselves: one crossing upwards and none down on each, and one figure per seed
foreach f {rises_coarse falls_coarse rises falls offset_coarse offset} {
    if {![dict exists $ramp $f]} { dict set ramp $f {} }
}
set clean 1
foreach up [concat [dict get $ramp rises_coarse] [dict get $ramp rises]] { if {$up != 1} { set clean 0 } }
foreach dn [concat [dict get $ramp falls_coarse] [dict get $ramp falls]] { if {$dn != 0} { set clean 0 } }
check [expr {$clean && [llength [dict get $ramp rises]] == $runs}] \
    "ramps clean: rises [dict get $ramp rises_coarse] / [dict get $ramp rises], falls [dict get $ramp falls_coarse] / [dict get $ramp falls] (coarse / fine, per seed)"
set b [expr {[dict exists $bis offset] ? [dict get $bis offset] : {}}]
set r [dict get $ramp offset]

# the gate: as many figures as seeds on each side, and every seed within the tolerance
proc agree {b r} {
    if {[llength $b] != $::runs || [llength $r] != $::runs} { return 0 }
    foreach x $b y $r { if {abs($y - $x) > $::tol} { return 0 } }
    return 1
}
set planted [list \
    "bisection + tol + 0.001 mV (past)" [lmap x $b {expr {$x + $tol + 0.001}}] 0 \
    "bisection - tol - 0.001 mV (past)" [lmap x $b {expr {$x - $tol - 0.001}}] 0 \
    "bisection + tol - 0.001 mV (inside)" [lmap x $b {expr {$x + $tol - 0.001}}] 1 \
    "bisection - tol + 0.001 mV (inside)" [lmap x $b {expr {$x - $tol + 0.001}}] 1 \
    "ramp doubled"                        [lmap y $r {expr {2.0 * $y}}] 0 \
    "ramp halved"                         [lmap y $r {expr {$y / 2.0}}] 0 \
    "ramp sign-flipped"                   [lmap y $r {expr {-$y}}] 0 \
    "ramp seeds shifted by one"           [concat [lrange $r 1 end] [lindex $r 0]] 0]
foreach {what r2 expect} $planted {
    set got [agree $b $r2]
    check [expr {$got == $expect}] [format "planted %-37s %s (expected %s)" $what \
        [expr {$got ? "pass" : "fail"}] [expr {$expect ? "pass" : "fail"}]]
}
# the real comparison, seed by seed
set s $seed0
foreach x $b y $r {
    set d [expr {$x ne "" && $y ne "" ? $y - $x : "nan"}]
    check [expr {$d ne "nan" && abs($d) <= $tol}] [format "seed %d: bisection %9.4f mV  ramp %9.4f mV  ramp - bisection %+.4f mV (|d| <= %.4f)" \
        $s $x $y $d $tol]
    incr s
}
check [agree $b $r] "ramp against bisection, $runs seeds: [expr {[agree $b $r] ? "agree" : "disagree"}]"
puts "offset_ramp: $fails failed"
exit [expr {$fails > 0}]
