#!/usr/bin/env tclsh
# The Croon check of blocks/mismatch/fit.py (eq. 7 and the improved eq. 8 of Rahhal et al., "A
# comparative mismatch study of the 20 nm Gate-Last and 28 nm Gate-First bulk CMOS technologies",
# Solid-State Electronics 2015, sec. 3.3), held against a Tcl evaluation of the same equation: a
# measured point passes, the same point with a wrong rho fails, and the tolerance (twice the
# statistical error of a sigma from n runs) has a case just inside and just past it on each side.
# A check that cannot fail is a defect.
set py [expr {[file executable /opt/eda/bin/python3] ? "/opt/eda/bin/python3" : "python3"}]
set fh [open tests/cases/croon_point.txt]
foreach line [split [read $fh] \n] { if {[string index $line 0] ni {# ""}} { set pt $line } }
close $fh
lassign $pt sim svt sb rho gmid gdrsd n
# eq. 8 evaluated here, independently of fit.py
proc eq8 {svt sb rho gmid gdrsd} {
    set v [expr {$gmid * $svt * 0.1}]
    set b [expr {(1 - $gdrsd) * $sb}]
    expr {sqrt($v*$v + $b*$b - 2*$rho*$v*$b)}
}
set tol [expr {2 / sqrt(2.0 * ($n - 1))}]
set p [eq8 $svt $sb $rho $gmid $gdrsd]
set fail 0
proc case {what expect args} {
    global py fail
    set rc [catch {exec $py blocks/mismatch/fit.py --croon-check {*}$args} out]
    set got [expr {$rc ? "fail" : "pass"}]
    set ok [expr {$got eq $expect}]
    if {!$ok} { incr fail }
    puts [format "%-44s expect %-4s got %-4s %s   %s" $what $expect $got [expr {$ok ? "ok" : "WRONG"}] [lindex [split $out \n] 0]]
}
puts [format "point: sim %.4g %%, eq. 8 here %.4g %% (%+.2f %%), tolerance +/-%.2f %% at n=%d" $sim $p [expr {100*($p/$sim-1)}] [expr {100*$tol}] $n]
case "measured point, measured rho"           pass $sim $svt $sb $rho $gmid $gdrsd $n
case "known wrong rho: sign swapped"          fail $sim $svt $sb [expr {-$rho}] $gmid $gdrsd $n
case "known wrong rho: correlation dropped"   fail $sim $svt $sb 0 $gmid $gdrsd $n
# error = p/sim - 1 = +/- tol x (1 -/+ 1 %)
foreach {what expect k} {"just inside, model high" pass 0.99 "just past, model high" fail 1.01
                         "just inside, model low" pass -0.99 "just past, model low" fail -1.01} {
    case $what $expect [expr {$p / (1 + $k*$tol)}] $svt $sb $rho $gmid $gdrsd $n
}
# the tolerance follows the run count: the same error passes at 40 runs that fails at 100
set e [expr {0.8 * 2 / sqrt(2.0 * 39)}]
case "error within 2 sigma at 40 runs"        pass [expr {$p / (1 + $e)}] $svt $sb $rho $gmid $gdrsd 40
case "same error past 2 sigma at 100 runs"    fail [expr {$p / (1 + $e)}] $svt $sb $rho $gmid $gdrsd 100
puts [expr {$fail ? "croon_check: $fail case(s) wrong" : "croon_check: all cases as expected"}]
exit [expr {$fail > 0}]
