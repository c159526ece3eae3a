#!/usr/bin/env tclsh
# Independent extraction of the mismatch study's per-run pair differences, by another simulation
# and another method, compared run by run with the study's (OUTDIR/DECK/runs.txt, fit.py).
#   tclsh tests/mismatch_indep.tcl -dir build/mismatch [-decks "combined ngspice"] [-jobs 2] [-out build/tests/indep] [-runs N]
# -runs N compares the study's first N runs (CI: the specification's Monte Carlo count, 40; the tolerances below
# were measured on 40-run sets as well as on 100).
#   tclsh tests/mismatch_indep.tcl -selftest        (the comparison against synthetic data, no simulation)
# For each deck it reads seed0/runs from DIR/DECK/setup.txt and runs the SAME bench
# (blocks/mismatch/bench/tb_pairs.sch, run by pairs.tcl) with analysis indep on the same seeds:
# `setseed s; reset` draws the kit's mismatch in netlist order, so run k sees the very devices of
# the study's run k.
#   MOS  method A (study): dVt by max-gm extrapolation of a 5 mV linear sweep.
#        method B (here):  dVt by constant current: Vg where |Id| = icc(type) * W/L on the 1 mV
#                          sweep at |Vds| = vlin, interpolated in log|Id|.
#        Different definitions of Vt, so not equal run by run: pass when corr(A,B) >= 0.9 and
#        sigma_B/sigma_A within [0.8, 1.25] (a swapped sign gives corr -1, a factor 2 a ratio 0.5/2).
#   MIM  method A (study): C from an AC analysis at 1 MHz.
#        method B (here):  C = the charge a 1 V step delivers (integ of the bottom-plate current,
#                          final value at 20 ns). The same quantity, so run by run:
#                          |dB - dA| <= 0.02 sigma_A for every run and sigma_B/sigma_A within 2 %.
# Then the planted faults: each compared geometry's study values sign-flipped, then doubled; every
# one must fail the comparison. A missing kit prints `nokit ...` and exits 3. Exit 0 = all pass.
#
# Why the tolerances hold. Measured on seeds 1000..1039, 2000..2039 and 1000..1099, with the indep
# sweep reaching |Vgs| = 1.2 V (see the pfet note):
#  * combined deck: nfet/pfet mismatch is one Gaussian per device, on vth0 only, so both methods see
#    one variable: corr +1.0000 on every geometry; the ratio (nfet 1.016..1.039, pfet 1.023..1.046)
#    is how much the CC Vt moves per volt of vth0 against the max-gm Vt.
#  * ngspice deck: nfet mismatch has vth0, voff and toxe terms, pfet vth0, nfactor, voff and toxe.
#    Max-gm (strong inversion) hardly sees voff/nfactor; a CC Vt at a low current does, a CC Vt at
#    a high current sees toxe (beta) instead. nfet at the classic 100 nA*W/L: ratio 1.18..1.65
#    (4/1: 1.50, corr 0.92); at 2 uA*W/L 0.72..1.11. At 1 uA*W/L (|Vds| 50 mV; the nfet's max-gm
#    Vt sits at ~0.25 uA/sq) both are small: ratio 0.910..1.146, corr >= 0.989. The pfet's max-gm
#    Vt sits at ~0.09 uA/sq, so 100 nA*W/L is its criterion: ratio 1.024..1.119, corr >= 0.986.
#  So [0.8, 1.25] keeps >= 9 % margin and corr >= 0.9 keeps 0.085, while a doubled study value
#  gives a ratio <= 0.573 and a flipped one corr <= -0.986 (printed as the closest planted fault).
#  pfet note: the pfet CC Vt at 100 nA*W/L is ~0.95..1.05 V (|Vgs|) for L >= 0.5, so the indep
#  sweep must reach ~1.1 V or more. A sweep ending at 0.9 V allows at most ~10 nA*W/L, where the
#  nfactor term leaves pfet 4/1 at corr 0.899 (10 nA/sq) / 0.897 (1 nA/sq) on the ngspice deck:
#  no criterion in its reach passes corr >= 0.9. Where the criterion is not reached the geometry's
#  row fails and says so.
# MIM: the trapezoidal charge of a capacitor telescopes to C * 1 V, and a voltage coefficient scales
#  both caps of a pair alike, so dC/C by charge and by AC agree: worst run <= 5e-5 sigma on both
#  decks; 0.02 sigma leaves 400x room, and a flipped run misses by >= 3.5 sigma, a doubled one by
#  >= 0.88 sigma (the closest of the planted faults).
set here [file dirname [file normalize [info script]]]
source [file dirname $here]/blocks/mismatch/pairs.tcl

namespace eval indep {
    # tolerances (see above)
    variable corr_min 0.9                 ;# MOS: corr(dVt maxgm, dVt cc) >= this
    variable ratio_lo 0.8                 ;# MOS: sigma_cc/sigma_maxgm in [ratio_lo, ratio_hi]
    variable ratio_hi 1.25
    variable dev_max  0.02                ;# MIM: every |dC/C tran - dC/C ac| <= dev_max * sigma_ac
    variable mratio   0.02                ;# MIM: |sigma_tran/sigma_ac - 1| <= mratio
    # constant-current criterion per type, A per square (times W/L)
    variable icc
    array set icc {n 1e-6 p 100e-9}
    # compared geometries: pairs::geoms / pairs::caps indices. nfet and pfet 4/1 (idx 8), the
    # comparator pair's neighbourhood (L 0.5..2, W 1..30), the latch's L=0.15 rows; all MIM shapes.
    variable mos {{n 8} {p 8} {n 5} {n 6} {n 7} {n 9} {n 10} {n 11} {n 2} {n 3}
                  {p 5} {p 6} {p 7} {p 9} {p 10} {p 11} {p 2} {p 3}}
    variable cap {0 1 2 3 4 5 6}
    variable tname
    array set tname {n nfet p pfet c mim}
}

# ---- the comparison ----------------------------------------------------------------------------
# mode mos|mim, pairs: list of {a b} per run (a = the study's value, b = the independent one).
# Returns a dict: verdict pass|FAIL, why (list of failed checks: n corr ratio dev), n, sa, sb,
# ratio sb/sa, corr, worst max|b-a|/sa.
proc indep::compare {mode pairs} {
    variable corr_min; variable ratio_lo; variable ratio_hi; variable dev_max; variable mratio
    set r [dict create verdict FAIL why {} n [llength $pairs] sa 0 sb 0 ratio 0 corr 0 worst 0]
    set n [llength $pairs]
    foreach p $pairs {
        if {[llength $p] != 2 || ![string is double -strict [lindex $p 0]] || ![string is double -strict [lindex $p 1]]} {
            dict set r why n; return $r
        }
    }
    if {$n < 3} { dict set r why n; return $r }
    set ma 0.0; set mb 0.0
    foreach p $pairs { lassign $p a b; set ma [expr {$ma + $a}]; set mb [expr {$mb + $b}] }
    set ma [expr {$ma / $n}]; set mb [expr {$mb / $n}]
    set saa 0.0; set sbb 0.0; set sab 0.0; set worst 0.0
    foreach p $pairs {
        lassign $p a b
        set saa [expr {$saa + ($a - $ma) ** 2}]
        set sbb [expr {$sbb + ($b - $mb) ** 2}]
        set sab [expr {$sab + ($a - $ma) * ($b - $mb)}]
        set worst [expr {max($worst, abs($b - $a))}]
    }
    if {$saa <= 0 || $sbb <= 0} { dict set r why n; return $r }
    set sa [expr {sqrt($saa / ($n - 1))}]
    set sb [expr {sqrt($sbb / ($n - 1))}]
    set ratio [expr {$sb / $sa}]
    set corr [expr {$sab / sqrt($saa * $sbb)}]
    set worst [expr {$worst / $sa}]
    set why {}
    switch $mode {
        mos {
            if {!($corr >= $corr_min)} { lappend why corr }
            if {!($ratio >= $ratio_lo && $ratio <= $ratio_hi)} { lappend why ratio }
        }
        mim {
            if {!($worst <= $dev_max)} { lappend why dev }
            if {!(abs($ratio - 1) <= $mratio)} { lappend why ratio }
        }
        default { error "compare: mode $mode (mos or mim)" }
    }
    return [dict create verdict [expr {[llength $why] ? "FAIL" : "pass"}] why $why n $n \
                sa $sa sb $sb ratio $ratio corr $corr worst $worst]
}

# ---- self-test: synthetic data, no simulation -----------------------------------------------------
# deterministic normal deviates (own LCG + Box-Muller, so no dependence on Tcl's rand)
proc indep::normals {n seed} {
    set s $seed; set out {}
    while {[llength $out] < $n} {
        set s [expr {(6364136223846793005 * $s + 1442695040888963407) % 18446744073709551616}]
        set u1 [expr {(($s >> 11) + 0.5) / 9007199254740992.0}]
        set s [expr {(6364136223846793005 * $s + 1442695040888963407) % 18446744073709551616}]
        set u2 [expr {(($s >> 11) + 0.5) / 9007199254740992.0}]
        lappend out [expr {sqrt(-2 * log($u1)) * cos(2 * acos(-1) * $u2)}]
    }
    return $out
}
# zero mean, unit sample sigma
proc indep::unit {x} {
    set n [llength $x]; set m 0.0
    foreach v $x { set m [expr {$m + $v}] }
    set m [expr {$m / $n}]; set ss 0.0
    foreach v $x { set ss [expr {$ss + ($v - $m) ** 2}] }
    set s [expr {sqrt($ss / ($n - 1))}]
    lmap v $x { expr {($v - $m) / $s} }
}
# b with sample corr(a, b) = rho and sigma_b = k sigma_a exactly: a = sa*x, b = k sa (rho x + sqrt(1-rho^2) z), z _|_ x
proc indep::synth {n sa rho k seed} {
    set x [unit [normals $n $seed]]
    set z [unit [normals $n [expr {$seed + 7919}]]]
    set xz 0.0; foreach u $x v $z { set xz [expr {$xz + $u * $v}] }
    set xz [expr {$xz / ($n - 1)}]
    set z [unit [lmap u $x v $z { expr {$v - $xz * $u} }]]
    set c [expr {sqrt(1 - $rho * $rho)}]
    lmap u $x v $z { list [expr {$sa * $u}] [expr {$k * $sa * ($rho * $u + $c * $v)}] }
}
proc indep::flip {pairs} { lmap p $pairs { list [expr {-[lindex $p 0]}] [lindex $p 1] } }
proc indep::twice {pairs} { lmap p $pairs { list [expr {2 * [lindex $p 0]}] [lindex $p 1] } }

proc indep::selftest {} {
    variable corr_min; variable ratio_lo; variable ratio_hi; variable dev_max; variable mratio
    set n 40; set e 1e-3; set bad 0; set k 0
    # {name mode pairs expected-verdict expected-why}
    set cases {}
    # MOS: correlation and the ratio's two sides, just inside and just past
    lappend cases [list "mos corr just inside ([expr {$corr_min + $e}])" mos [synth $n 3.2 [expr {$corr_min + $e}] 1.0 11] pass {}]
    lappend cases [list "mos corr just past ([expr {$corr_min - $e}])" mos [synth $n 3.2 [expr {$corr_min - $e}] 1.0 11] FAIL corr]
    lappend cases [list "mos ratio just inside low ([expr {$ratio_lo + $e}])" mos [synth $n 3.2 0.99 [expr {$ratio_lo + $e}] 12] pass {}]
    lappend cases [list "mos ratio just past low ([expr {$ratio_lo - $e}])" mos [synth $n 3.2 0.99 [expr {$ratio_lo - $e}] 12] FAIL ratio]
    lappend cases [list "mos ratio just inside high ([expr {$ratio_hi - $e}])" mos [synth $n 3.2 0.99 [expr {$ratio_hi - $e}] 13] pass {}]
    lappend cases [list "mos ratio just past high ([expr {$ratio_hi + $e}])" mos [synth $n 3.2 0.99 [expr {$ratio_hi + $e}] 13] FAIL ratio]
    # real-looking MOS data (ngspice nfet 4/1: corr 0.99, ratio 1.08), its sign-swapped and 2x copies
    set real [synth $n 3.46 0.99 1.08 14]
    lappend cases [list "mos real-looking" mos $real pass {}]
    lappend cases [list "mos real-looking, study sign-swapped" mos [flip $real] FAIL corr]
    lappend cases [list "mos real-looking, study doubled" mos [twice $real] FAIL ratio]
    lappend cases [list "mos real-looking, study halved" mos [lmap p $real { list [expr {[lindex $p 0] / 2}] [lindex $p 1] }] FAIL ratio]
    # MIM per-run tolerance: one run off by just under / just over dev_max sigma, either sign
    set x [lmap v [unit [normals $n 21]] { expr {0.2 * $v} }]
    foreach {d want why} [list [expr {$dev_max - $e/10}] pass {} [expr {$dev_max + $e/10}] FAIL dev \
                               [expr {-($dev_max + $e/10)}] FAIL dev] {
        set p [lmap v $x { list $v $v }]
        lset p 17 1 [expr {[lindex $x 17] + $d * 0.2}]
        # sigma_a is 0.2 exactly (x is scaled unit data)
        lappend cases [list "mim one run off by [format %+.4f $d] sigma" mim $p $want $why]
    }
    # MIM sigma ratio alone: +-c data (every |a| = 0.987 sigma) scaled by k, so each run's
    # deviation (k-1)*0.987 sigma stays inside dev_max and only the ratio check can trip
    set c [expr {0.2 * sqrt(($n - 1.0) / $n)}]
    foreach {kk want why} [list [expr {1 + $mratio - $e/10}] pass {} [expr {1 + $mratio + $e/10}] FAIL ratio \
                                [expr {1 - $mratio + $e/10}] pass {} [expr {1 - $mratio - $e/10}] FAIL ratio] {
        set p {}
        for {set i 0} {$i < $n} {incr i} { set v [expr {$i % 2 ? $c : -$c}]; lappend p [list $v [expr {$kk * $v}]] }
        lappend cases [list "mim sigma ratio [format %.4f $kk]" mim $p $want $why]
    }
    # real-looking MIM data (30x30: sigma 0.136 %, charge vs AC within 1e-3 sigma), flipped, doubled
    set z [normals $n 23]
    set real [lmap v [unit [normals $n 22]] w $z { list [expr {0.136 * $v}] [expr {0.136 * ($v + 1e-3 * $w)}] }]
    lappend cases [list "mim real-looking" mim $real pass {}]
    lappend cases [list "mim real-looking, study sign-swapped" mim [flip $real] FAIL dev]
    lappend cases [list "mim real-looking, study doubled" mim [twice $real] FAIL {dev ratio}]
    # degenerate input
    lappend cases [list "too few runs" mos [lrange $real 0 1] FAIL n]
    lappend cases [list "a missing value" mim [lreplace $real 3 3 {0.1}] FAIL n]
    lappend cases [list "no spread" mos [lmap p $real { list 1.0 [lindex $p 1] }] FAIL n]
    foreach cs $cases {
        lassign $cs name mode p want why
        set r [compare $mode $p]
        # a FAIL must fail for the expected reason(s), not by accident of another check
        set ok [expr {[dict get $r verdict] eq $want && [lsort [dict get $r why]] eq [lsort $why]}]
        incr k; if {!$ok} { incr bad }
        puts [format "%-4s %-44s %-3s -> %-4s %-9s  ratio %.4f corr %+.4f worst %.4f" \
                  [expr {$ok ? "ok" : "FAIL"}] $name $mode [dict get $r verdict] "{[dict get $r why]}" \
                  [dict get $r ratio] [dict get $r corr] [dict get $r worst]]
    }
    puts "selftest: [expr {$k - $bad}] of $k cases give the expected verdict"
    return [expr {$bad == 0}]
}

# ---- extraction from the indep run -------------------------------------------------------------------
proc indep::slurp {f} { set h [open $f]; set s [read $h]; close $h; return $s }

# one wrdata file -> {header rows}, rows = list of lists of numbers
proc indep::table {f} {
    set lines [split [string trim [slurp $f]] \n]
    return [list [lindex $lines 0] [lrange $lines 1 end]]
}

# Vg (V) where |Id| first reaches ic on the sweep, interpolated in log|Id|; error if never reached
proc indep::vtcc {rows col ic} {
    set i0 0.0; set v0 {}
    foreach r $rows {
        set v [lindex $r 0]; set i [expr {abs([lindex $r $col])}]
        if {$i >= $ic && $v0 ne "" && $i0 > 0} {
            return [expr {$v0 + ($v - $v0) * log($ic / $i0) / log($i / $i0)}]
        }
        set v0 $v; set i0 $i
    }
    error [format "|Id| = %.3g A not reached: %.3g A at |Vgs| = %g V, the end of pairs.tcl's indep sweep" $ic $i0 $v0]
}

proc indep::findfile {dir kind seed} {
    set f [glob -nocomplain $dir/job*/${kind}_$seed.txt]
    if {[llength $f] != 1} { error "missing or duplicate ${kind}_$seed.txt under $dir" }
    return [lindex $f 0]
}

# -> dict: {n idx} / {p idx} -> list of dVt (mV) per seed; {c idx} -> dC/C (%) per seed;
#    err -> dict {t idx} -> why a MOS geometry could not be extracted (criterion outside the sweep)
proc indep::extract {dir seeds} {
    variable icc; variable mos; variable cap
    set devs [pairs::devices]
    set mosdevs [lsearch -all -inline -regexp $devs {^[np] }]
    set capdevs [lsearch -all -inline -regexp $devs {^c }]
    set hmos [lmap d $mosdevs { lassign $d t i s; format "i(vm%s%d%s)" $t $i $s }]
    set hcap [lmap d $capdevs { lassign $d t i s; format "integ(i(vm%s%d%s))" $t $i $s }]
    # column of each device (1 = first after the sweep)
    set k 1; foreach d $mosdevs { lassign $d t i s w l; set col($t,$i,$s) $k; set geo($t,$i) [expr {double($w) / $l}]; incr k }
    set k 1; foreach d $capdevs { lassign $d t i s; set col(c,$i,$s) $k; incr k }
    set out [dict create]
    foreach seed $seeds {
        lassign [table [findfile $dir cc $seed]] hdr rows
        if {[lrange $hdr 1 end] ne $hmos} { error "cc_$seed.txt: columns are not pairs::devices' MOS order" }
        foreach g $mos {
            lassign $g t i
            if {[dict exists $out err $g]} continue
            set ic [expr {$icc($t) * $geo($t,$i)}]
            foreach s {a b} {
                if {[catch {vtcc $rows $col($t,$i,$s) $ic} v($s)]} {
                    # this geometry cannot be compared: its row fails, the others go on
                    dict set out err $g "constant-current Vt of $t$i$s, seed $seed: $v($s)"
                    break
                }
            }
            if {![dict exists $out err $g]} { dict lappend out $g [expr {($v(a) - $v(b)) * 1e3}] }
        }
        lassign [table [findfile $dir q $seed]] hdr rows
        if {[lrange $hdr 1 end] ne $hcap} { error "q_$seed.txt: columns are not pairs::devices' MIM order" }
        set last [lindex $rows end]
        # the charge must have settled: its value at half the transient equals the final one
        set mid [lindex $rows [expr {[llength $rows] / 2}]]
        foreach i $cap {
            foreach s {a b} {
                set q($s) [lindex $last $col(c,$i,$s)]
                set qm [lindex $mid $col(c,$i,$s)]
                if {!($q($s) > 0) || abs($qm / $q($s) - 1) > 1e-6} {
                    error "seed $seed c$i$s: charge not settled ([lindex $mid 0] s: $qm, [lindex $last 0] s: $q($s))"
                }
            }
            dict lappend out [list c $i] [expr {($q(a) - $q(b)) / (0.5 * ($q(a) + $q(b))) * 1e2}]
        }
    }
    if {![dict exists $out err]} { dict set out err {} }
    return $out
}

# ---- study output ------------------------------------------------------------------------------------
# -> dict seed0 runs vlin ; errors when the device list is not pairs::devices (different draws)
proc indep::setup {f} {
    set rows {}
    foreach l [split [slurp $f] \n] { if {[string trim $l] ne "" && ![string match #* $l]} { lappend rows $l } }
    lassign [lindex $rows 0] deck seed0 runs jobs vlin
    set devs [lrange $rows 1 end]
    set want [pairs::devices]
    if {[llength $devs] != [llength $want]} { error "$f lists [llength $devs] devices, pairs.tcl [llength $want]: not the same netlist" }
    foreach d $devs w $want {
        lassign $d t i s wd ld; lassign $w t2 i2 s2 wd2 ld2
        if {"$t $i $s" ne "$t2 $i2 $s2" || $wd != $wd2 || $ld != $ld2} {
            error "$f: device '$d' where pairs.tcl has '$w': not the same netlist, the draws would differ"
        }
    }
    if {abs($vlin - $pairs::vlin) > 1e-12} { error "$f: vlin $vlin, pairs.tcl $pairs::vlin" }
    return [dict create deck $deck seed0 $seed0 runs $runs vlin $vlin]
}
# runs.txt -> dict {kind idx} -> dict seed -> value1
proc indep::runs {f} {
    set out [dict create]
    foreach l [split [slurp $f] \n] {
        if {[regexp {^([npc]) (\d+) (\d+) (\S+)} $l -> t i s v]} { dict set out [list $t $i] $s $v }
    }
    return $out
}

proc indep::gname {g} {
    variable tname
    lassign $g t i
    if {$t eq "c"} { lassign [lindex $pairs::caps $i] w l; return "mim ${w}x$l" }
    lassign [lindex $pairs::geoms $i] w l
    return "$tname($t) $w/$l"
}

# ---- main -------------------------------------------------------------------------------------------------
proc indep::main {argv} {
    variable mos; variable cap; variable icc
    array set opt {-dir build/mismatch -decks {combined ngspice} -jobs 2 -out build/tests/indep -runs all}
    if {$argv eq "-selftest"} { return [expr {[selftest] ? 0 : 1}] }
    foreach {k v} $argv {
        if {![info exists opt($k)]} { puts stderr "mismatch_indep: unknown option $k"; return 2 }
        set opt($k) $v
    }
    if {![string is integer -strict $opt(-jobs)] || $opt(-jobs) < 1} { puts stderr "mismatch_indep: -jobs must be >= 1"; return 2 }
    if {$opt(-runs) ne "all" && !([string is integer -strict $opt(-runs)] && $opt(-runs) >= 3)} { puts stderr "mismatch_indep: -runs must be all or >= 3"; return 2 }
    set bad [pairs::check_decks $opt(-decks) mismatch_indep]
    if {$bad ne ""} { puts [lindex $bad 1]; return [lindex $bad 0] }
    set dir [file normalize $opt(-dir)]
    set out [file normalize $opt(-out)]
    set t00 [clock milliseconds]
    set rows {}; set allok 1; set tsim {}; set faults {}
    foreach deck $opt(-decks) {
        if {[catch {
            set su [setup $dir/$deck/setup.txt]
            set study [runs $dir/$deck/runs.txt]
        } err]} { puts stderr "mismatch_indep: $deck: study output: $err (run blocks/mismatch/run.tcl first)"; return 2 }
        set seed0 [dict get $su seed0]; set nr [dict get $su runs]
        # -runs N: the study's first N runs (its own seeds), the count the specification's Monte Carlo rows use
        if {$opt(-runs) ne "all"} {
            if {$opt(-runs) > $nr} { puts stderr "mismatch_indep: $deck: -runs $opt(-runs), the study has $nr"; return 2 }
            set nr $opt(-runs)
        }
        set seeds {}; for {set k 0} {$k < $nr} {incr k} { lappend seeds [expr {$seed0 + $k}] }
        set t0 [clock milliseconds]
        file mkdir $out/$deck
        if {[catch {pairs::run $deck $out/$deck $seed0 $nr $opt(-jobs) indep {cc q}} err]} {
            puts "mismatch_indep: $deck: simulation failed: $err"; return 1
        }
        lappend tsim [format "%s %.1f s" $deck [expr {([clock milliseconds] - $t0) / 1e3}]]
        if {[catch {extract $out/$deck $seeds} ind]} {
            puts "mismatch_indep: $deck: the independent extraction failed: $ind"
            set allok 0; continue
        }
        foreach g [concat $mos [lmap i $cap { list c $i }]] {
            set mode [expr {[lindex $g 0] eq "c" ? "mim" : "mos"}]
            if {[dict exists $ind err $g]} {
                set allok 0
                lappend rows [list $deck $g $mode [dict create verdict FAIL why [list [dict get $ind err $g]]]]
                continue
            }
            set pairs {}
            foreach s $seeds b [dict get $ind $g] {
                if {![dict exists $study $g $s]} { puts "mismatch_indep: $deck: runs.txt has no [gname $g] seed $s"; return 2 }
                lappend pairs [list [dict get $study $g $s] $b]
            }
            set r [compare $mode $pairs]
            if {[dict get $r verdict] ne "pass"} { set allok 0 }
            lappend rows [list $deck $g $mode $r]
            # planted faults: this geometry's study values sign-flipped, then doubled
            foreach f {flip twice} {
                set rf [compare $mode [$f $pairs]]
                dict lappend faults "$deck $f" [list $g $rf]
            }
        }
    }
    # the table
    puts [format "%-9s %-15s %-24s %-24s %6s %8s %8s  %s" deck geometry "A: study sigma" "B: indep sigma" B/A corr worst/sA verdict]
    foreach row $rows {
        lassign $row deck g mode r
        if {![dict exists $r ratio]} {
            puts [format "%-9s %-15s FAIL: %s" $deck [gname $g] [join [dict get $r why] {; }]]
            continue
        }
        if {$mode eq "mos"} {
            set a [format "%.3f mV max-gm" [dict get $r sa]]
            set b [format "%.3f mV cc %s" [dict get $r sb] [fmtcur [expr {$icc([lindex $g 0])}]]]
        } else {
            set a [format "%.4f %% ac" [dict get $r sa]]
            set b [format "%.4f %% charge" [dict get $r sb]]
        }
        puts [format "%-9s %-15s %-24s %-24s %6.3f %+8.4f %8.2g  %s" $deck [gname $g] $a $b \
                  [dict get $r ratio] [dict get $r corr] [dict get $r worst] \
                  "[dict get $r verdict][expr {[llength [dict get $r why]] ? " ([join [dict get $r why] ,])" : ""}]"]
    }
    # range of the real ratios/correlations per deck and type (to keep the tolerance comment honest)
    set keys {}
    foreach row $rows {
        lassign $row deck g mode r
        if {![dict exists $r ratio]} continue
        set key "$deck [lindex $g 0]"
        if {$key ni $keys} { lappend keys $key }
        foreach q {ratio corr worst} { lappend span($key,$q) [dict get $r $q] }
    }
    foreach key $keys {
        lassign $key deck t
        set rr [lsort -real $span($key,ratio)]; set cc [lsort -real $span($key,corr)]; set ww [lsort -real $span($key,worst)]
        puts [format "range %-8s %-4s ratio %.3f..%.3f  corr %+.4f..%+.4f  worst %.2g sigma" $deck $::indep::tname($t) \
                  [lindex $rr 0] [lindex $rr end] [lindex $cc 0] [lindex $cc end] [lindex $ww end]]
    }
    # planted faults: every one must fail
    dict for {key lst} $faults {
        lassign $key deck f
        set caught 0; set missed {}
        foreach x $lst {
            lassign $x g rf
            if {[dict get $rf verdict] eq "FAIL"} { incr caught } else { lappend missed [gname $g] }
        }
        # the MOS and the MIM case that came closest to passing
        set cm {}; set cc {}
        foreach x $lst {
            lassign $x g rf
            if {[lindex $g 0] eq "c"} {
                lappend cc [list [dict get $rf worst] [format "%s worst %.3g sigma" [gname $g] [dict get $rf worst]]]
            } elseif {$f eq "flip"} {
                lappend cm [list [expr {-[dict get $rf corr]}] [format "%s corr %+.3f" [gname $g] [dict get $rf corr]]]
            } else {
                lappend cm [list [expr {$::indep::ratio_lo / [dict get $rf ratio]}] [format "%s ratio %.3f" [gname $g] [dict get $rf ratio]]]
            }
        }
        set close [lmap l [list $cm $cc] { expr {[llength $l] ? [lindex [lsort -real -index 0 $l] 0 1] : [continue]} }]
        set what [expr {$f eq "flip" ? "study values sign-flipped" : "study values doubled"}]
        set line [format "planted fault %-8s %-26s caught %d of %d (closest: %s)" $deck $what $caught [llength $lst] [join $close {; }]]
        if {[llength $missed]} { set allok 0; append line "  NOT CAUGHT: [join $missed {, }]" }
        puts $line
    }
    puts [format "mismatch_indep: simulation %s; total %.1f s" [join $tsim {, }] [expr {([clock milliseconds] - $t00) / 1e3}]]
    puts [expr {$allok ? "PASS" : "FAIL"}]
    return [expr {$allok ? 0 : 1}]
}
proc indep::fmtcur {i} {
    if {$i >= 1e-6} { return "[format %g [expr {$i * 1e6}]]uA/sq" }
    return "[format %g [expr {$i * 1e9}]]nA/sq"
}

exit [indep::main $argv]
