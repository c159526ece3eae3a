#!/usr/bin/env tclsh
# The MIM perimeter decision of blocks/mismatch/fit.py: a perimeter term is needed when the fitted
# A_P^2 exceeds twice its standard error. Synthetic pair sigmas on the study's own shapes, made
# exactly from sigma^2 = A_C^2/(WL) + A_P^2 P/(WL)^2 with A_P^2 just past and just inside that limit
# (the standard error worked out here, by a 2x2 weighted least squares of its own); area-only data
# must not ask for the term, and a clear edge term must.
source blocks/mismatch/pairs.tcl
set py [expr {[file executable /opt/eda/bin/python3] ? "/opt/eda/bin/python3" : "python3"}]
set n 40
set stat [expr {1 / sqrt(2.0 * ($n - 1))}]
set ac 0.64
proc sigmas {ap2} {
    global ac
    lmap c $pairs::caps { lassign $c w l; set a [expr {$w*$l}]; expr {sqrt($ac*$ac/$a + $ap2*2*($w+$l)/($a*$a))} }
}
# standard error of A_P^2: weights 1/(2 stat s^2)^2 on s^2, rows (1/A, P/A^2)
proc se_ap2 {ap2} {
    global stat
    set n11 0; set n12 0; set n22 0
    foreach c $pairs::caps s [sigmas $ap2] {
        lassign $c w l; set a [expr {$w*$l}]
        set m1 [expr {1.0/$a}]; set m2 [expr {2.0*($w+$l)/($a*$a)}]; set wt [expr {1.0/(2*$stat*$s*$s)**2}]
        set n11 [expr {$n11 + $wt*$m1*$m1}]; set n12 [expr {$n12 + $wt*$m1*$m2}]; set n22 [expr {$n22 + $wt*$m2*$m2}]
    }
    expr {sqrt($n11 / ($n11*$n22 - $n12*$n12))}
}
# A_P^2 = k * 2 se(A_P^2): the standard error depends on the sigmas, so iterate to the fixed point
proc at {k} { set ap2 0.01; for {set i 0} {$i < 50} {incr i} { set ap2 [expr {$k * 2 * [se_ap2 $ap2]}] }; return $ap2 }
set fail 0
foreach {what k expect} {"area only (A_P = 0)" 0 "not needed" "A_P^2 just inside 2 se" 0.98 "not needed"
                         "A_P^2 just past 2 se" 1.02 "needed" "clear edge term (5 se)" 2.5 "needed"} {
    set ap2 [at $k]
    set args [concat {*}[lmap c $pairs::caps s [sigmas $ap2] { list {*}$c $s }]]
    set rc [catch {exec $py blocks/mismatch/fit.py --mim-check $n {*}$args} out]
    set out [lindex [split $out \n] 0]
    set got [expr {$rc ? "not needed" : "needed"}]
    set ok [expr {$got eq $expect}]
    if {!$ok} { incr fail }
    puts [format "%-26s A_P^2 %-9.4g expect %-10s got %-10s %s   %s" $what $ap2 $expect $got [expr {$ok ? "ok" : "WRONG"}] $out]
}
puts [expr {$fail ? "mim_check: $fail case(s) wrong" : "mim_check: all cases as expected"}]
exit [expr {$fail > 0}]
