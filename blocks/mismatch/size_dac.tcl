#!/usr/bin/env tclsh
# DAC unit capacitor (cap_mim_m3_1, square W = L) from the MIM mismatch fit.
#   tclsh blocks/mismatch/size_dac.tcl -fit build/mismatch/fit.tcl [-other build/mismatch/fit_ngspice.tcl]
#         -out build/sizing/dac.tcl [-dnl3s 0.3] [-share 0.25] [-w W] [-error {P 8 -1}]
# -w evaluates one given unit instead of sizing; -error adds deterministic cap errors
# {side j units ...} (side P|N, j = 0..N-2 or d for the dummy; quoted in the shell: -error "P 8 -1")
# and reports the signed DNL/INL exactly (not linearised).
#
# Switching: Vcm-based (merged capacitor), top-plate sampling, differential. Each side holds
# c_j = 2^j units, j = 0..N-2, plus one dummy unit: 2^(N-1) units a side (512 at 10 bits).
# vrefp - vrefn = Vref = 1.8 V, vcm halfway; differential full scale +/-Vref, LSB = 2 Vref/2^N.
# The MSB is decided with no switching (transition 511/512 at 0 V). After each decision cap c_j
# goes from vcm to vrefn on the side that was higher and to vrefp on the other; the top plate of
# side P moves by c_j^P/C_T^P * Vref/2 (C_T: all caps of that side incl. the dummy; top-plate
# parasitics only scale the gain). So the converter compares Vid with sum_j s_j w_j,
#   w_j = (c_j^P/C_T^P + c_j^N/C_T^N) * Vref/2   (ideal 2^j LSB),  s_j = +/-1 from the decision
# above bit j. The transition into code k+1 (lowest set bit m) is
#   T(k+1) = sum_{j=m}^{N-2} (2 b_{j+1} - 1) w_j   (bits b of k+1; m = N-1: T = 0),
# ideally (k+1 - 2^(N-1)) LSB. DNL(k) = (T(k+1)-T(k))/LSB_avg - 1 and INL(k) = (T(k)-T(1))/LSB_avg
# - (k-1) (INL at the lower transition of code k), LSB_avg = (T(2^N-1)-T(1))/(2^N-2): endpoint fit.
# Note T(2^(N-1)+1) = -T(2^(N-1)-1): codes 511 and 512 have the same width.
# Mismatch: every unit is independent with relative sigma sigma_u = sigma_pair/sqrt(2), so cap c_j
# has variance 2^j sigma_u^2 Cu^2. DNL and INL are linear in the cap errors to first order:
# sigma^2(code) = sum_caps (dDNL/dc_i)^2 2^j sigma_u^2 (c in units). The sensitivities come from a
# one-sided difference, one cap at a time (2(N-1)+2 perturbations, both dummies included: they only
# move the gain, which the endpoint fit removes). They do not depend on the unit, so sigma scales
# with sigma_u and the search over units is a lookup. At the MSB transition, by hand:
# sigma = sqrt(2*511)/2 sigma_u = 16.0 sigma_u LSB; tests/dac_mc.py checks all of it by Monte Carlo.

namespace eval dac {
    variable here  [file dirname [file normalize [info script]]]
    variable vref            ;# vrefp - vrefn, V: the nominal supply (tt corner), set below
    variable grid  0.05      ;# unit width grid, um
    variable nb    10        ;# the converter
    variable nb12  12        ;# the 12-bit option, reported with the same unit
    variable kB    1.380649e-23
    variable cache
}
# the spec table and the corners (limits and temperatures are read there, never retyped)
uplevel #0 [list source [file join $dac::here .. .. flow spec.tcl]]
uplevel #0 [list source [file join $dac::here .. .. flow corners.tcl]]
uplevel #0 [list source [file join $dac::here .. .. flow kit.tcl]]
# the references span the nominal analog supply: vrefp = avdd, vrefn = avss at tt
set dac::vref [lindex [dict get $::corners tt] 2]

# Kit values: minimum/maximum MIM size from Magic's device defaults, spacing and enclosure from
# the KLayout DRC deck. A missing file is reported as nokit (errorcode DAC NOKIT).
proc dac::kit {} {
    # the one kit check (flow/kit.tcl), its message under this script's errorcode
    set msg [kit::problem size_dac {magic_tcl klayout_drc}]
    if {$msg ne ""} { return -code error -errorcode {DAC NOKIT} $msg }
    set mag [kit::path magic_tcl]
    set drc [kit::path klayout_drc]
    set h [open $mag]; set t [read $h]; close $h
    if {![regexp {proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults \{\} \{\s*return \{([^\}]*)\}} $t -> d]} {
        error "no cap_mim_m3_1 defaults in $mag"
    }
    set d [string map [list "\\\n" " "] $d]
    set k [dict create]
    foreach key {wmin lmin wmax lmax} { dict set k $key [dict get $d $key] }
    set h [open $drc]; set t [read $h]; close $h
    # uncommented rule lines only (the deck keeps an older capm.3 as a comment)
    foreach {key re} {
        capm2a {^\s*capm\.space\(([0-9.]+),[^\n]*"capm\.2a"}
        capm2b {^\s*m3_bot_plate\.isolated\(([0-9.]+),[^\n]*"capm\.2b"}
        capm3  {^\s*m3\.enclosing\(capm, ([0-9.]+),[^\n]*"capm\.3"}
    } {
        if {![regexp -line $re $t -> v]} { error "rule $key not found in $drc" }
        dict set k $key $v
    }
    return $k
}

# Transition patterns: for code k+1 = 1..2^nb-1 the list {j s_j ...} of T(k+1) = sum s_j w_j.
proc dac::pattern {nb} {
    variable cache
    if {[info exists cache(pat,$nb)]} { return $cache(pat,$nb) }
    set p {}
    for {set c 1} {$c < (1 << $nb)} {incr c} {
        set m 0
        while {!(($c >> $m) & 1)} { incr m }
        set t {}
        for {set j $m} {$j <= $nb - 2} {incr j} { lappend t $j [expr {(($c >> ($j+1)) & 1) ? 1 : -1}] }
        lappend p $t
    }
    return [set cache(pat,$nb) $p]
}

# cp, cn: caps {c_0 .. c_{nb-2} dummy} of side P and N in units. Returns {dnl inl}, lists indexed
# by code (dnl: codes 1..2^nb-2, inl: lower transition of codes 1..2^nb-1; 0 where undefined).
proc dac::lin {nb cp cn} {
    set ctp [tcl::mathop::+ {*}$cp]; set ctn [tcl::mathop::+ {*}$cn]
    set s [expr {2.0 ** ($nb - 2)}]   ;# w_j in ideal LSB: Vref/2 / LSB = 2^(nb-2)
    for {set j 0} {$j <= $nb - 2} {incr j} {
        set w($j) [expr {([lindex $cp $j]/$ctp + [lindex $cn $j]/$ctn) * $s}]
    }
    set T {}
    foreach t [pattern $nb] {
        set v 0.0
        foreach {j g} $t { set v [expr {$v + $g*$w($j)}] }
        lappend T $v
    }
    # A transition outside its parent interval (missing codes, from large errors only) is where the
    # SAR really switches: code k+1 (lowest set bit m) sits between the transitions at k+1 -/+ 2^m,
    # decided first; clip to them, the higher bits first.
    set nc [expr {1 << $nb}]
    for {set m [expr {$nb - 2}]} {$m >= 0} {incr m -1} {
        set h [expr {1 << $m}]
        for {set k $h} {$k < $nc} {incr k [expr {2*$h}]} {
            set v [lindex $T $k-1]
            if {$k > $h} { set v [expr {max($v, [lindex $T [expr {$k-$h-1}]])}] }
            if {$k + $h < $nc} { set v [expr {min($v, [lindex $T [expr {$k+$h-1}]])}] }
            lset T $k-1 $v
        }
    }
    set lsb [expr {([lindex $T end] - [lindex $T 0]) / ($nc - 2)}]
    set dnl {0.0}; set inl {0.0}
    for {set k 1} {$k < $nc - 1} {incr k} {
        lappend dnl [expr {([lindex $T $k] - [lindex $T $k-1])/$lsb - 1}]
    }
    lappend dnl 0.0
    for {set k 1} {$k < $nc} {incr k} {
        lappend inl [expr {([lindex $T $k-1] - [lindex $T 0])/$lsb - ($k - 1)}]
    }
    return [list $dnl $inl]
}

proc dac::ideal {nb} {
    set c {}
    for {set j 0} {$j <= $nb - 2} {incr j} { lappend c [expr {double(1 << $j)}] }
    lappend c 1.0
}

# Sensitivities: {GD GI}, per code sqrt(sum_i n_i (d/dc_i)^2); sigma = sigma_u (fraction) * G.
proc dac::sens {nb} {
    variable cache
    if {[info exists cache(sens,$nb)]} { return $cache(sens,$nb) }
    set c0 [ideal $nb]
    lassign [lin $nb $c0 $c0] d0 i0
    set nc [expr {1 << $nb}]
    set gd [lrepeat $nc 0.0]; set gi [lrepeat $nc 0.0]
    set h 1e-3   ;# units; T is smooth on the scale of C_T, so one-sided is exact to ~1e-6
    foreach side {P N} {
        for {set i 0} {$i < $nb} {incr i} {
            set n [lindex $c0 $i]
            set c [lreplace $c0 $i $i [expr {$n + $h}]]
            if {$side eq "P"} { lassign [lin $nb $c $c0] d1 i1 } else { lassign [lin $nb $c0 $c] d1 i1 }
            for {set k 0} {$k < $nc} {incr k} {
                lset gd $k [expr {[lindex $gd $k] + $n*(([lindex $d1 $k]-[lindex $d0 $k])/$h)**2}]
                lset gi $k [expr {[lindex $gi $k] + $n*(([lindex $i1 $k]-[lindex $i0 $k])/$h)**2}]
            }
        }
    }
    set r {}
    foreach g [list $gd $gi] { lappend r [lmap x $g {expr {sqrt($x)}}] }
    return [set cache(sens,$nb) $r]
}

# Major carries: 2^(nb-3), 2^(nb-2), 2^(nb-1), 3*2^(nb-2), each with the code below.
proc dac::carries {nb} {
    set r {}
    foreach c [list [expr {1 << ($nb-3)}] [expr {1 << ($nb-2)}] [expr {1 << ($nb-1)}] [expr {3 << ($nb-2)}]] {
        lappend r [expr {$c - 1}] $c
    }
    return $r
}

# sigmas of one converter at sigma_u (%): carries and the max (with its code), LSB
proc dac::sigmas {nb su} {
    lassign [sens $nb] gd gi
    set f [expr {$su / 100.0}]
    set r [dict create]
    foreach {key g} [list dnl $gd inl $gi] {
        set m 0.0; set mk 0
        for {set k 0} {$k < [llength $g]} {incr k} {
            if {[lindex $g $k] > $m} { set m [lindex $g $k]; set mk $k }
        }
        foreach k [carries $nb] { dict set r $key $k [expr {$f*[lindex $g $k]}] }
        dict set r ${key}_max [expr {$f*$m}]
        dict set r ${key}_max_code $mk
    }
    set msb [expr {1 << ($nb-1)}]
    dict set r dnl_msb [expr {max([dict get $r dnl [expr {$msb-1}]], [dict get $r dnl $msb])}]
    return $r
}

# One unit's relative sigma (%) and capacitance (fF) from the fit, W = L square or not.
proc dac::sigma_u {fa w l} {
    upvar #0 $fa f
    set a [expr {$w*$l}]
    return [expr {sqrt($f(mim,ac)**2/$a + $f(mim,ap)**2 * 2*($w+$l)/$a**2) / sqrt(2)}]
}
proc dac::cunit {fa w l} {
    upvar #0 $fa f
    return [expr {$f(mim,carea)*$w*$l + $f(mim,cperi)*2*($w+$l)}]
}

# kT/C: minimum C_T per side (pF) for nb bits at spec SNDR sndr (dB), share of the noise budget.
# Signal at -1 dBFS, differential amplitude: Ps = (10^(-1/20) Vref)^2/2. Noise allowed
# Ps/10^(SNDR/10), less quantisation LSB^2/12; a share goes to sampling noise, the rest to the
# comparator, reference settling and distortion. Differential sampling noise 2kT/C_T at the
# hottest corner.
proc dac::ktc {nb sndr share tk} {
    variable vref; variable kB
    set ps [expr {(10**(-1/20.0) * $vref)**2 / 2}]
    set lsb [expr {2*$vref / (1 << $nb)}]
    set pn [expr {$ps / 10**($sndr/10.0) - $lsb**2/12}]
    if {$pn <= 0} { error "kT/C: quantisation alone exceeds the noise allowed at $sndr dB" }
    return [expr {2*$kB*$tk / ($share*$pn) * 1e12}]
}

proc size_dac {fitarray args} {
    array set o {-dnl3s 0.3 -share 0.25 -other "" -w "" -error ""}
    foreach {k v} $args {
        if {![info exists o($k)]} { error "unknown option $k" }
        set o($k) $v
    }
    upvar 1 $fitarray f
    set fa ::dac::fit_[incr ::dac::n]
    array set $fa [array get f]
    foreach k {mim,ac mim,ap mim,carea mim,cperi deck} {
        if {![info exists f($k)]} { error "fit file lacks fit($k)" }
    }
    set nb $::dac::nb; set nb12 $::dac::nb12; set grid $::dac::grid
    set kit [dac::kit]
    set limit [spec_limit adc_dnl]
    set sndr [spec_limit adc_sndr]
    if {$o(-dnl3s) > $limit} { error "dnl3s $o(-dnl3s) LSB is above the binding row's $limit LSB" }
    # worst temperature: the hottest corner
    set tc [tcl::mathfunc::max {*}[lmap {name v} $::corners {lindex $v 1}]]
    set tk [expr {$tc + 273.15}]
    # 12-bit option: the 10-bit row's shortfall from ideal (62 - 56 = 6 dB) carried over two more
    # bits, 6 dB a bit: 56 + 12 = 68 dB.
    set sndr12 [expr {$sndr + 6.0*($nb12 - $nb)}]
    set cmin   [dac::ktc $nb   $sndr   $o(-share) $tk]
    set cmin12 [dac::ktc $nb12 $sndr12 $o(-share) $tk]
    set nun   [expr {1 << ($nb-1)}]
    set nun12 [expr {1 << ($nb12-1)}]
    # sigma DNL / sigma_u at the MSB transition (codes 511/512): sqrt(511/2) = 16.0
    set gd [lindex [dac::sens $nb] 0]
    set g [expr {max([lindex $gd $nun-1], [lindex $gd $nun])}]
    # check of one size: {dnl_ok ktc_ok}
    set chk {{w} {
        upvar fa fa g g o o cmin cmin nun nun
        list [expr {3*$g*[dac::sigma_u $fa $w $w]/100 <= $o(-dnl3s)}] \
             [expr {$nun*[dac::cunit $fa $w $w]/1000 >= $cmin}]
    }}
    set wmin [expr {max([dict get $kit wmin], [dict get $kit lmin])}]
    set wmax [expr {min([dict get $kit wmax], [dict get $kit lmax])}]
    if {$o(-w) ne ""} {
        if {$o(-w) < $wmin - 1e-9 || $o(-w) > $wmax + 1e-9} { error "unit $o(-w) um outside the kit's $wmin..$wmax um" }
        set w $o(-w); set set given
    } else {
        # smallest square unit on the grid from wmin up that meets both gates
        set w ""
        for {set i 0} {$wmin + $i*$grid <= $wmax + 1e-9} {incr i} {
            set x [expr {round(($wmin + $i*$grid)*100)/100.0}]
            if {[apply $chk $x] eq {1 1}} { set w $x; break }
        }
        if {$w eq ""} {
            lassign [apply $chk $wmax] okd okk
            error [format "no square MIM unit up to wmax %s um meets %s (at %s um: 3-sigma DNL %.3f LSB vs %s, C_T %.3f pF vs kT/C %.3f pF)" \
                $wmax [expr {!$okd && !$okk ? "DNL and kT/C" : (!$okd ? "the DNL target" : "kT/C")}] $wmax \
                [expr {3*$g*[dac::sigma_u $fa $wmax $wmax]/100}] $o(-dnl3s) \
                [expr {$nun*[dac::cunit $fa $wmax $wmax]/1000}] $cmin]
        }
        # what set it: wmin, or the gate that fails one grid step below
        if {$w <= $wmin + 1e-9} { set set wmin } else {
            lassign [apply $chk [expr {$w - $grid}]] okd okk
            set set [join [concat [expr {$okd ? "" : "dnl"}] [expr {$okk ? "" : "ktc"}]] +]
        }
    }
    set su [dac::sigma_u $fa $w $w]
    set cu [dac::cunit $fa $w $w]
    set s10 [dac::sigmas $nb $su]
    set s12 [dac::sigmas $nb12 $su]
    set dnl3 [expr {3*[dict get $s10 dnl_msb]}]
    # Area: both sides' units in a near-square array plus a ring of dummies, at the pitch for
    # separate bottom plates: W + 2*capm.3 (m3 enclosure of capm) + capm.2b (bottom-plate spacing).
    set pitch [expr {$w + 2*[dict get $kit capm3] + [dict get $kit capm2b]}]
    foreach {key n} [list area [expr {2*$nun}] area12 [expr {2*$nun12}]] {
        set cols [expr {int(ceil(sqrt($n)))}]; set rows [expr {int(ceil(double($n)/$cols))}]
        set $key [expr {($cols+2)*($rows+2)*$pitch**2}]
        if {$key eq "area"} { set array "[expr {$cols+2}]x[expr {$rows+2}]" }
    }
    set r [dict create wu $w lu $w cu_ff $cu nunits $nun ctot_pf [expr {$nun*$cu/1000}] \
        ctot12_pf [expr {$nun12*$cu/1000}] ktc_min_pf $cmin ktc12_min_pf $cmin12 \
        sndr $sndr sndr12 $sndr12 temp_c $tc share $o(-share) sigma_u $su deck $f(deck) \
        sigma_dnl [dict get $s10 dnl] sigma_dnl_max [dict get $s10 dnl_max] \
        sigma_dnl_max_code [dict get $s10 dnl_max_code] sigma_inl [dict get $s10 inl] \
        sigma_inl_max [dict get $s10 inl_max] sigma_inl_max_code [dict get $s10 inl_max_code] \
        sigma_dnl_msb [dict get $s10 dnl_msb] dnl3s_msb $dnl3 dnl3s $o(-dnl3s) dnl_limit $limit \
        margin [expr {$o(-dnl3s)/$dnl3}] set $set pitch $pitch array $array area_um2 $area area12_um2 $area12 \
        sigma_dnl12 [dict get $s12 dnl] sigma_dnl12_max [dict get $s12 dnl_max] \
        sigma_inl12 [dict get $s12 inl] sigma_inl12_max [dict get $s12 inl_max] \
        dnl3s12_msb [expr {3*[dict get $s12 dnl_msb]}] ktc12_ok [expr {$nun12*$cu/1000 >= $cmin12}] \
        wmin $wmin wmax $wmax]
    if {$o(-other) ne ""} {
        upvar 1 $o(-other) of
        set ofa ::dac::fit_[incr ::dac::n]
        array set $ofa [array get of]
        set so [dac::sigma_u $ofa $w $w]
        set s [dac::sigmas $nb $so]
        dict set r deck_other $of(deck)
        dict set r sigma_u_other $so
        dict set r sigma_dnl_msb_other [dict get $s dnl_msb]
        dict set r sigma_inl_max_other [dict get $s inl_max]
        dict set r dnl3s_msb_other [expr {3*[dict get $s dnl_msb]}]
        dict set r other_ok [expr {3*[dict get $s dnl_msb] <= $limit}]
        # the smallest unit on the grid that would hold the binding row at 3 sigma on the other deck
        # (the model risk as a size: not used, printed)
        set gm [expr {3*$g/100}]
        dict set r wneed_other ">$wmax"
        for {set i 0} {$wmin + $i*$grid <= $wmax + 1e-9} {incr i} {
            set x [expr {round(($wmin + $i*$grid)*100)/100.0}]
            if {$gm*[dac::sigma_u $ofa $x $x] <= $limit} { dict set r wneed_other $x; break }
        }
    }
    if {$o(-error) ne ""} {
        # deterministic errors, exact (not linearised): {side j units ...}, j = d for the dummy
        set c(P) [dac::ideal $nb]; set c(N) $c(P)
        foreach {side j d} $o(-error) {
            if {$side ni {P N}} { error "-error: side $side is not P or N" }
            if {$j eq "d"} { set j [expr {$nb-1}] }
            if {![string is integer -strict $j] || $j < 0 || $j > $nb-1} { error "-error: no cap $j" }
            lset c($side) $j [expr {[lindex $c($side) $j] + $d}]
        }
        lassign [dac::lin $nb $c(P) $c(N)] dnl inl
        set wd 0.0; set wdk 0; set wi 0.0; set wik 0
        for {set k 1} {$k < (1 << $nb)} {incr k} {
            if {abs([lindex $dnl $k]) > abs($wd)} { set wd [lindex $dnl $k]; set wdk $k }
            if {abs([lindex $inl $k]) > abs($wi)} { set wi [lindex $inl $k]; set wik $k }
        }
        dict set r error $o(-error)
        dict set r fault_dnl [dict create {*}[concat {*}[lmap k [dac::carries $nb] {list $k [lindex $dnl $k]}]]]
        dict set r fault_dnl_worst $wd; dict set r fault_dnl_worst_code $wdk
        dict set r fault_inl_worst $wi; dict set r fault_inl_worst_code $wik
    }
    return $r
}

proc dac::num {x} { return [string trimright [string trimright [format %.4f $x] 0] .] }
proc dac::list2 {d} { join [lmap {k v} $d {format %d:%.4f $k $v}] " " }

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    array set opt {-fit build/mismatch/fit.tcl -other "" -out build/sizing/dac.tcl -dnl3s 0.3
                   -share 0.25 -w "" -error ""}
    foreach {k v} $argv {
        if {![info exists opt($k)]} { puts stderr "unknown option $k"; exit 2 }
        set opt($k) $v
    }
    # each fit file sourced into its own array
    proc readfit {file} { source $file; array get fit }
    foreach {a k} {fit -fit ofit -other} {
        if {$opt($k) eq ""} continue
        if {![file exists $opt($k)]} { puts stderr "size_dac: no fit file $opt($k)"; exit 1 }
        array set $a [readfit $opt($k)]
    }
    set args [list -dnl3s $opt(-dnl3s) -share $opt(-share) -w $opt(-w) -error $opt(-error)]
    if {$opt(-other) ne ""} { lappend args -other ofit }
    if {[catch {size_dac fit {*}$args} r ropt]} {
        if {[dict get $ropt -errorcode] eq {DAC NOKIT}} { puts $r; exit 3 }
        puts stderr "size_dac: $r"; exit 1
    }
    set msb [expr {1 << ($dac::nb-1)}]
    file mkdir [file dirname $opt(-out)]
    set h [open $opt(-out) w]
    puts $h "# generated by blocks/mismatch/size_dac.tcl from $opt(-fit) ($fit(deck) deck); do not edit"
    puts $h "# DAC unit cap_mim_m3_1, Vcm-based switching, $dac::nb bits, 2^(N-1) units a side"
    set lines {
        wu          num   "unit width, um"
        lu          num   "unit length, um"
        cu_ff       %.3f  "one unit, fF (carea W L + cperi 2(W+L))"
        nunits      %d    "units per side, 10-bit (c_j = 2^j, j = 0..8, plus one dummy)"
        ctot_pf     %.4f  "C_T per side, pF, 10-bit"
        ctot12_pf   %.4f  "C_T per side, pF, 12-bit option with this unit"
        ktc_min_pf  %.4f  "kT/C minimum C_T per side, pF, 10-bit"
        ktc12_min_pf %.4f "kT/C minimum C_T per side, pF, 12-bit"
        sigma_u     %.4f  "one unit's relative sigma, %"
        sigma_dnl_max %.4f "max sigma DNL over all codes, LSB (10-bit)"
        sigma_inl_max %.4f "max sigma INL over all codes, LSB (10-bit)"
        dnl3s_msb   %.4f  "3-sigma DNL at the MSB transition (codes 511/512), LSB"
        dnl3s       num   "DNL target for 3-sigma, LSB (binding row adc_dnl in the spec table)"
        margin      %.3f  "dnl3s / dnl3s_msb"
        set         %s    "constraint that set the unit: dnl, ktc, wmin or given"
        pitch       %.3f  "unit pitch, um: W + 2 capm.3 + capm.2b (separate bottom plates)"
        area_um2    %.0f  "array area incl. a ring of dummies, um^2 (10-bit)"
        sigma_dnl12_max %.4f "max sigma DNL, 12-bit LSB (12-bit option, this unit)"
        sigma_inl12_max %.4f "max sigma INL, 12-bit LSB (12-bit option, this unit)"
        dnl3s12_msb %.4f  "3-sigma DNL at the 12-bit MSB transition, 12-bit LSB"
    }
    foreach {k fmt c} $lines {
        set v [dict get $r $k]
        if {$fmt eq "num"} { set v [dac::num $v] } else { set v [format $fmt $v] }
        puts $h [format "set ::dac(%s) %s   ;# %s" $k $v $c]
    }
    foreach {k c b} {sigma_dnl "sigma DNL of code" 10 sigma_inl "sigma INL at the lower transition of code" 10
                     sigma_dnl12 "sigma DNL of code" 12 sigma_inl12 "sigma INL at the lower transition of code" 12} {
        dict for {code v} [dict get $r $k] {
            puts $h [format "set ::dac(%s_%d) %.4f   ;# %s %d, LSB (%d-bit)" $k $code $v $c $code $b]
        }
    }
    if {$opt(-other) ne ""} {
        puts $h [format "set ::dac(sigma_u_other) %.4f   ;# %s deck: one unit's relative sigma, %%" [dict get $r sigma_u_other] [dict get $r deck_other]]
        puts $h [format "set ::dac(sigma_dnl_msb_other) %.4f   ;# %s deck: sigma DNL at the MSB transition, LSB" [dict get $r sigma_dnl_msb_other] [dict get $r deck_other]]
        puts $h [format "set ::dac(sigma_inl_max_other) %.4f   ;# %s deck: max sigma INL, LSB" [dict get $r sigma_inl_max_other] [dict get $r deck_other]]
        puts $h [format "set ::dac(dnl3s_msb_other) %.4f   ;# %s deck: 3-sigma DNL at the MSB transition, LSB" [dict get $r dnl3s_msb_other] [dict get $r deck_other]]
        puts $h [format "set ::dac(other_ok) %d   ;# 1 if that is within the binding %s LSB" [dict get $r other_ok] [dict get $r dnl_limit]]
        puts $h [format "set ::dac(wneed_other) %s   ;# %s deck: smallest square unit, um, holding the binding row at 3 sigma" [dict get $r wneed_other] [dict get $r deck_other]]
    }
    # planted fault (as size.tcl's -minwidth): the DAC block draws these cap errors, units
    puts $h "set ::dac(error) [list $opt(-error)]   ;# deterministic cap errors {side j units ...}; empty = none"
    close $h
    set sd [dict get $r sigma_dnl]; set si [dict get $r sigma_inl]
    set s [format "size_dac: unit W=L=%s um (set by %s), Cu %.2f fF, %d units a side, C_T %.3f pF (kT/C minimum %.3f pF at %g C, SNDR %g dB, share %g); sigma_u %.3f %% (%s deck). 10-bit sigma DNL (LSB) %s, max %.4f at code %d; sigma INL %s, max %.4f at code %d. 3-sigma DNL at the MSB transition %.3f LSB vs target %s LSB (margin %.2f), binding row adc_dnl +/-%s LSB. 12-bit option with this unit: C_T %.3f pF (kT/C minimum %.3f pF at %g dB%s), sigma DNL max %.4f, INL max %.4f, 3-sigma DNL at the MSB %.3f (12-bit LSB)." \
        [dac::num [dict get $r wu]] [dict get $r set] [dict get $r cu_ff] [dict get $r nunits] [dict get $r ctot_pf] \
        [dict get $r ktc_min_pf] [dict get $r temp_c] [dict get $r sndr] [dict get $r share] [dict get $r sigma_u] [dict get $r deck] \
        [dac::list2 $sd] [dict get $r sigma_dnl_max] [dict get $r sigma_dnl_max_code] \
        [dac::list2 $si] [dict get $r sigma_inl_max] [dict get $r sigma_inl_max_code] \
        [dict get $r dnl3s_msb] [dac::num $opt(-dnl3s)] [dict get $r margin] [dict get $r dnl_limit] \
        [dict get $r ctot12_pf] [dict get $r ktc12_min_pf] [dict get $r sndr12] [expr {[dict get $r ktc12_ok] ? "" : ", NOT MET"}] \
        [dict get $r sigma_dnl12_max] [dict get $r sigma_inl12_max] [dict get $r dnl3s12_msb]]
    if {$opt(-other) ne ""} {
        append s [format " Other deck (%s): sigma_u %.3f %%, sigma DNL at the MSB %.4f, max sigma INL %.4f, 3-sigma DNL %.3f LSB: %s the binding %s LSB (that deck would need W=L >= %s um)." \
            [dict get $r deck_other] [dict get $r sigma_u_other] [dict get $r sigma_dnl_msb_other] \
            [dict get $r sigma_inl_max_other] [dict get $r dnl3s_msb_other] \
            [expr {[dict get $r other_ok] ? "within" : "OUTSIDE"}] [dict get $r dnl_limit] [dict get $r wneed_other]]
    }
    if {$opt(-error) ne ""} {
        append s [format " FAULT {%s}: DNL %s, worst DNL %+.4f at code %d, worst INL %+.4f at code %d." \
            $opt(-error) [join [lmap {k v} [dict get $r fault_dnl] {format %d:%+.4f $k $v}] " "] \
            [dict get $r fault_dnl_worst] [dict get $r fault_dnl_worst_code] \
            [dict get $r fault_inl_worst] [dict get $r fault_inl_worst_code]]
    }
    append s [format " Array %s at %.2f um pitch: %.4f mm2 -> %s" [dict get $r array] [dict get $r pitch] \
        [expr {[dict get $r area_um2]*1e-6}] $opt(-out)]
    puts $s
}
