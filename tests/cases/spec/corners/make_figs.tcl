#!/usr/bin/env tclsh
# Writes the figures of the checker's one-item cases: results/caseblk/VIEW/walk_CORNER.fig for five
# corners and two views. Every figure passes its row (corners.spec) everywhere but at one corner of
# one view, a different one for each row, where the "_one" figure is one printed step (4 significant
# digits) past the limit and its "_at" twin is at the limit itself.
#   tclsh tests/cases/spec/corners/make_figs.tcl      (rewrites the committed files; same bytes)
cd [file dirname [file normalize [info script]]]
set corners {tt ss ff sf fs}
set views {sch pex}
# sigma pattern: 40 values, mean 0, sum of squares 351 = 39 * 9, so sigma is exactly 3 (as in the gates.
# sigma case); scaled by k its sigma is 3k (3.001 past the limit, 2.5 well inside)
set pat {}
foreach {v k} {3.5 8 3 5 2 5 2.5 2} { for {set i 0} {$i < $k} {incr i} { lappend pat $v [expr {-$v}] } }
proc scaled {k} { lmap v $::pat {expr {$v * $k}} }
# row figure -> {view corner past at elsewhere} (elsewhere: the value at every other corner and view)
set plant {
    max   {pex ss 10.01 10 {9.5}}
    min   {sch ff 1.099 1.1 {1.2}}
    absp  {pex sf 0.5001 0.5 {0.3 -0.3}}
    absn  {sch fs -0.5001 -0.5 {0.3 -0.3}}
}
foreach view $views {
    file mkdir results/caseblk/$view
    foreach c $corners {
        set lines {}
        dict for {fig p} $plant {
            lassign $p pv pc past at else
            foreach {suffix val} [list one $past at $at] {
                set vals [expr {$view eq $pv && $c eq $pc ? [list $val] : $else}]
                foreach v $vals { lappend lines "${fig}_$suffix $v" }
            }
        }
        # sigma: 3.001 (one) and 3 (at) at pex tt, 2.5 elsewhere, over 40 runs
        foreach suffix {one at} k [list [expr {3.001/3}] 1] {
            set kk [expr {$view eq "pex" && $c eq "tt" ? $k : 2.5/3}]
            foreach v [scaled $kk] { lappend lines "sigma_$suffix [format %.10g $v]" }
        }
        # runs: sigma 0.1 over 40 runs everywhere, but 39 runs at pex ff (one); 40 there too (at)
        foreach suffix {one at} {
            set n [expr {$suffix eq "one" && $view eq "pex" && $c eq "ff" ? 39 : 40}]
            for {set i 0} {$i < $n} {incr i} { lappend lines "runs_$suffix [expr {$i % 2 ? -0.1 : 0.1}]" }
        }
        # points: an FFT row over 128 points everywhere, 127 at sch ss (one); none: no count stated
        # at pex fs alone
        foreach suffix {one at} {
            lappend lines "points_$suffix 57" "points_${suffix}_n [expr {$suffix eq "one" && $view eq "sch" && $c eq "ss" ? 127 : 128}]"
        }
        lappend lines "points_none 57"
        if {!($view eq "pex" && $c eq "fs")} { lappend lines "points_none_n 128" }
        # no threshold: a sigma row over 40 runs everywhere, where at sch tt a 41st run's bisection found
        # none (thr_one; thr_at: none anywhere); a max row with no figure at pex ss, only its count of
        # runs without a threshold (thrmax_one; thrmax_at: a figure there)
        foreach suffix {one at} {
            foreach v [scaled [expr {2.5/3}]] { lappend lines "thr_$suffix [format %.10g $v]" }
            lappend lines "thr_${suffix}_nothreshold [expr {$suffix eq "one" && $view eq "sch" && $c eq "tt" ? 1 : 0}]"
            if {$suffix eq "one" && $view eq "pex" && $c eq "ss"} {
                lappend lines "thrmax_${suffix}_nothreshold 1"
            } else {
                lappend lines "thrmax_$suffix 0.2" "thrmax_${suffix}_nothreshold 0"
            }
        }
        # out of reach: a figure that misses everywhere (the attempts cases)
        lappend lines "reach 55"
        set fh [open results/caseblk/$view/walk_$c.fig w]; puts $fh [join $lines \n]; close $fh
    }
}
