#!/usr/bin/env tclsh
# DAC unit capacitor sizing (blocks/mismatch/size_dac.tcl) against an independent Monte Carlo
# (tests/dac_mc.py) and at its gates. Exit 0 = pass; prints every check.
#   tclsh tests/dac_sizing.tcl          (~25 s on one core)
# (a) predicted sigma DNL/INL at the major carries and the maxima, 10 and 12 bits and the other
#     deck's sigma_u, within 15 % of the Monte Carlo (4000/1000/1000 draws: ~1-2 % statistical);
#     a factor 2, DNL for INL or a max for a min is far outside. Signed fault DNL within 0.05 LSB.
# (b) DNL and kT/C gates, each just inside and just past; (c) an unreachable size fails with a
#     message; (d) a missing kit fails printing nokit.
cd [file dirname [file dirname [file normalize [info script]]]]
source blocks/mismatch/size_dac.tcl
set B build/tests/dac_sizing
file mkdir $B
set fails 0; set n 0
proc check {ok msg} {
    incr ::n
    puts "[expr {$ok ? "ok  " : "FAIL"}] $msg"
    if {!$ok} { incr ::fails }
}
proc readfit {file} { source $file; array get fit }
array set comb [readfit tests/cases/fit_mim_combined.tcl]
array set ngs  [readfit tests/cases/fit_mim_ngspice.tcl]
# dac_mc.py output -> dict: {dnl {code sigma ..} inl {..} dnl_max x inl_max x} or fault_dnl ..
proc mc {args} {
    set d [dict create]
    foreach line [split [exec python3 tests/dac_mc.py {*}$args] \n] {
        if {[regexp {^sigma_(dnl|inl) (\d+) (\S+)} $line -> k c v]} { dict set d $k $c $v }
        if {[regexp {^sigma_(dnl|inl)_max (\S+)} $line -> k v]} { dict set d ${k}_max $v }
        if {[regexp {^fault_dnl (\d+) (\S+)} $line -> c v]} { dict set d fault $c $v }
    }
    return $d
}
# relative agreement; a prediction of exactly 0 (INL at the mid transition, zero by symmetry
# after the endpoint fit) needs the Monte Carlo at 0 too
proc near {what pred mcv {tol 0.15}} {
    if {abs($pred) < 1e-6 || abs($mcv) < 1e-4} {
        check [expr {abs($pred) < 1e-6 && abs($mcv) < 1e-4}] [format "%-28s predicted %.5f  MC %.5f  (0 by symmetry)" $what $pred $mcv]
    } else {
        set e [expr {($pred - $mcv)/$mcv}]
        check [expr {abs($e) <= $tol}] [format "%-28s predicted %.5f  MC %.5f  (%+.1f %%)" $what $pred $mcv [expr {100*$e}]]
    }
}
# run a command: {exit-status output}
proc cli {args} {
    set rc [catch {exec {*}$args 2>@1} out opt]
    if {$rc && [lindex [dict get $opt -errorcode] 0] eq "CHILDSTATUS"} {
        set rc [lindex [dict get $opt -errorcode] 2]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $rc $out]
}
# a section that raises an error counts as a failed check, and the others still run
proc section {name body} {
    if {[catch {uplevel 1 $body} e]} { check 0 "section ($name) raised: $e" }
}
proc below {w} { expr {round(($w - $::dac::grid)*100)/100.0} }

# ---- (a) the command line, then the predictions against the Monte Carlo ----------------------
section a {
    lassign [cli tclsh blocks/mismatch/size_dac.tcl -fit tests/cases/fit_mim_combined.tcl \
                 -other tests/cases/fit_mim_ngspice.tcl -out $B/dac.tcl] rc out
    puts $out
    array unset ::dac
    if {!$rc} { source $B/dac.tcl }
    check [expr {!$rc && [info exists ::dac(wu)] && $::dac(wu) == $::dac(lu)}] "command line writes $B/dac.tcl (unit $::dac(wu) um)"
    set r [size_dac comb -other ngs]
    set su [dict get $r sigma_u]
    # the kit's one-cap figure: sw_mm_cmim 0.47 %/sqrt(WL) -> 0.235 % at 2 x 2 um (pair/sqrt 2)
    check [expr {abs($su - 0.47/2) < 0.002}] [format "sigma_u %.4f %% at 2 x 2 um = 0.47/2 (one cap, not the pair)" $su]
    set g [expr {[dict get $r sigma_dnl_msb]/($su/100)}]
    check [expr {abs($g - sqrt(511/2.0)) < 0.01*sqrt(511/2.0)}] \
        [format "sigma DNL at the MSB / sigma_u %.3f = sqrt(511/2) %.3f by hand" $g [expr {sqrt(511/2.0)}]]
    puts "Monte Carlo, 10 bits, 4000 draws at sigma_u [format %.4f $su] % (combined deck, chosen unit)"
    set m [mc --bits 10 --sigma-u $su --draws 4000 --seed 4000]
    foreach k {dnl inl} {
        dict for {c v} [dict get $r sigma_$k] { near "10-bit sigma [string toupper $k] $c" $v [dict get $m $k $c] }
        near "10-bit sigma [string toupper $k] max" [dict get $r sigma_${k}_max] [dict get $m ${k}_max]
    }
    puts "Monte Carlo, 12 bits, 1000 draws at the same sigma_u"
    set m [mc --bits 12 --sigma-u $su --draws 1000 --seed 4001]
    foreach k {dnl inl} {
        dict for {c v} [dict get $r sigma_${k}12] { near "12-bit sigma [string toupper $k] $c" $v [dict get $m $k $c] }
        near "12-bit sigma [string toupper $k] max" [dict get $r sigma_${k}12_max] [dict get $m ${k}_max]
    }
    set so [dict get $r sigma_u_other]
    puts "Monte Carlo, 10 bits, 1000 draws at sigma_u [format %.4f $so] % (ngspice deck, same unit)"
    set m [mc --bits 10 --sigma-u $so --draws 1000 --seed 4002]
    near "other deck sigma DNL MSB" [dict get $r sigma_dnl_msb_other] [expr {max([dict get $m dnl 511], [dict get $m dnl 512])}]
    near "other deck sigma INL max" [dict get $r sigma_inl_max_other] [dict get $m inl_max]
    check [expr {![dict get $r other_ok] && [dict get $r dnl3s_msb_other] > [spec_limit adc_dnl]}] \
        [format "other deck's 3-sigma DNL %.3f LSB reported outside the binding %s LSB" [dict get $r dnl3s_msb_other] [spec_limit adc_dnl]]
    # faults: one unit off P's MSB cap (DNL -0.5 at 511/512), two units (codes 511 and 512 missing)
    foreach e {{P 8 -1} {P 8 -2}} {
        set f [size_dac comb -error $e]
        set m [mc --fault $e]
        foreach c {511 512} {
            set p [dict get $f fault_dnl $c]; set q [dict get $m fault $c]
            check [expr {($p < 0) == ($q < 0) && abs($p - $q) <= 0.05}] \
                [format "fault {%s}: DNL %d predicted %+.5f  MC %+.5f" $e $c $p $q]
        }
    }
}
# ---- (b) the gates, just inside and just past ----------------------------------------------
section b {
    set t0 [dict get $r dnl3s]
    check [expr {[dict get $r set] eq "wmin" && [dict get $r dnl3s_msb] <= $t0}] \
        [format "combined: unit %s um (wmin), 3-sigma DNL %.4f <= target %s" [dict get $r wu] [dict get $r dnl3s_msb] $t0]
    set t1 [expr {[dict get $r dnl3s_msb] * 0.999}]
    set r1 [size_dac comb -dnl3s $t1]
    set wb [below [dict get $r1 wu]]
    set rb [size_dac comb -dnl3s $t1 -w $wb]
    check [expr {[dict get $r1 set] eq "dnl" && [dict get $r1 wu] > [dict get $r wu] && [dict get $r1 dnl3s_msb] <= $t1
                 && [dict get $rb dnl3s_msb] > $t1}] \
        [format "target %.4f just below: unit %s um (set by %s), 3-sigma %.4f; at %s um %.4f exceeds it" \
            $t1 [dict get $r1 wu] [dict get $r1 set] [dict get $r1 dnl3s_msb] $wb [dict get $rb dnl3s_msb]]
    set rn [size_dac ngs]
    set wb [below [dict get $rn wu]]
    set rb [size_dac ngs -w $wb]
    # by hand: 3 * 16.0 * 2.8 %/W <= 0.3 LSB -> W >= 4.48 um -> 4.5 on the grid
    check [expr {[dict get $rn set] eq "dnl" && [dict get $rn wu] == 4.5 && [dict get $rn dnl3s_msb] <= $t0
                 && [dict get $rb dnl3s_msb] > $t0}] \
        [format "ngspice deck: unit %s um (set by %s, 4.5 by hand), 3-sigma %.4f <= %s; at %s um %.4f exceeds it" \
            [dict get $rn wu] [dict get $rn set] [dict get $rn dnl3s_msb] $t0 $wb [dict get $rb dnl3s_msb]]
    # kT/C: the minimum goes as 1/share; scrit puts it exactly at 512 units of the minimum size
    set scrit [expr {[dict get $r share] * [dict get $r ktc_min_pf] / [dict get $r ctot_pf]}]
    set rk [size_dac comb -share [expr {$scrit * 0.98}]]
    set wb [below [dict get $rk wu]]
    set rb [size_dac comb -share [expr {$scrit * 0.98}] -w $wb]
    check [expr {[dict get $rk set] eq "ktc" && [dict get $rk ctot_pf] >= [dict get $rk ktc_min_pf]
                 && [dict get $rb ctot_pf] < [dict get $rb ktc_min_pf]}] \
        [format "share %.3g (just past): unit %s um set by %s, C_T %.3f >= %.3f pF; at %s um C_T %.3f pF falls short" \
            [expr {$scrit*0.98}] [dict get $rk wu] [dict get $rk set] [dict get $rk ctot_pf] [dict get $rk ktc_min_pf] \
            $wb [dict get $rb ctot_pf]]
    set rk [size_dac comb -share [expr {$scrit * 1.02}]]
    check [expr {[dict get $rk set] eq "wmin" && [dict get $rk ctot_pf] >= [dict get $rk ktc_min_pf]}] \
        [format "share %.3g (just inside): unit %s um set by %s, C_T %.3f >= %.3f pF" \
            [expr {$scrit*1.02}] [dict get $rk wu] [dict get $rk set] [dict get $rk ctot_pf] [dict get $rk ktc_min_pf]]
    check [catch {size_dac comb -dnl3s 0.6} e] "a target above the binding row is refused: $e"
}
# ---- (c) no unit up to wmax: an error with a message -------------------------------------------
section c {
    set h [open $B/fit_absurd.tcl w]
    puts $h "set fit(deck) combined\nset fit(mim,ac) 100\nset fit(mim,ap) 0\nset fit(mim,carea) 2.0\nset fit(mim,cperi) 0.15"
    close $h
    lassign [cli tclsh blocks/mismatch/size_dac.tcl -fit $B/fit_absurd.tcl -out $B/absurd.tcl] rc out
    check [expr {$rc && [string match "*no square MIM unit up to wmax*" $out]}] "A_C 100 %.um: exit $rc, $out"
}
# ---- (d) a missing kit -----------------------------------------------------------------------
section d {
    lassign [cli env PDK=nokit tclsh blocks/mismatch/size_dac.tcl -fit tests/cases/fit_mim_combined.tcl \
                 -out $B/nokit.tcl] rc out
    check [expr {$rc == 3 && [regexp {^nokit: .*kit nokit} $out]}] "PDK=nokit: exit $rc, $out"
}

puts "dac_sizing: [expr {$n - $fails}] of $n checks passed"
exit [expr {$fails > 0}]
