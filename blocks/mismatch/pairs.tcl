# Matched-pair Monte Carlo, shared by run.tcl (the study) and tests/mismatch_indep.tcl (the
# independent extraction): the geometry, biases and sweeps that the testbench
# bench/tb_pairs.sch reads (flow/tb.tcl loads this file into xschem), and the run of that bench.
# Both scripts run the same bench: with `setseed s; reset` the kit draws its mismatch in netlist
# order, so the same devices in the same order give the same draw for the same seed, whatever
# analysis follows.
namespace eval pairs {
    variable here [file dirname [file normalize [info script]]]
    # MOS W/L in um: four lengths (the comparator's pair L=1 and latch L=0.5 among them),
    # W*L from 0.063 to 30 um^2; wide L=0.15 points because the latch once lived there.
    variable geoms {{0.42 0.15} {1 0.15} {4 0.15} {10 0.15} {0.42 0.5} {2 0.5} {5 0.5}
                    {1 1} {4 1} {10 1} {30 1} {15 2}}
    # cap_mim_m3_1 W/L in um: the generator's 2x2 minimum to its 30x30 maximum, and one long
    # thin shape (same area as a 6.3 um square, 1.75x its perimeter) that shows a perimeter term.
    variable caps  {{2 2} {4 4} {7 7} {10 10} {20 20} {30 30} {2 20}}
    variable vdd 1.8
    # |Vds| of the linear region: |VD| = 50 mV at |VG| = 0.9 V, as in Rahhal et al., "A comparative
    # mismatch study of the 20 nm Gate-Last and 28 nm Gate-First bulk CMOS technologies"
    # (Solid-State Electronics 2015), sec. 2 and 3.3
    variable vlin 0.05
    variable vsat 0.9    ;# |Vds| of the saturation sweep
    # Linear sweep: 5 mV steps resolve the gm peak; a parabola refines it in fit.py.
    variable linsweep {0.2 1.5 0.005}
    # Saturation sweep up to the supply: the latch devices see full gate drive.
    variable satsweep {0.45 1.8 0.025}
    # indep's linear sweep, 1 mV to 1.2 V: its constant-current Vt of the L >= 0.5 pfets reaches
    # 100 nA W/L only above 0.9 V (tests/mismatch_indep.tcl)
    variable ccsweep {0.2 1.2 0.001}
    variable fac 1e6     ;# AC capacitance read at 1 MHz (series R of the ngspice deck: < 1e-4 error)
    # the two model decks of the kit: section tt_mm of each
    variable decks {combined ngspice}
    variable flow [file join [file dirname [file dirname $here]] flow]
}
source $pairs::flow/kit.tcl
source $pairs::flow/corners.tcl
source $pairs::flow/netlist.tcl

# One check of the decks asked for, for every script that runs this bench: an unknown deck is
# a usage error (code 2), a missing or wrong kit the one-line `nokit: WHO (...)` of flow/kit.tcl
# (code 3), for every kit file, as netlist::bench checks them; "" when fine.
proc pairs::check_decks {decks who} {
    foreach d $decks {
        if {$d ni $pairs::decks} { return [list 2 "$who: unknown deck $d (one of $pairs::decks)"] }
    }
    set msg [kit::problem $who]
    if {$msg ne ""} { return [list 3 $msg] }
    return ""
}

# the corner that runs DECK's typical models (flow/corners.tcl: tt, tt-ngspice)
proc pairs::corner {deck} {
    dict for {c v} $::corners {
        lassign $v section temp supply d
        if {$section eq "tt" && ($d eq "" ? "combined" : $d) eq $deck} { return $c }
    }
    error "no tt corner of deck $deck in flow/corners.tcl"
}

# devices in netlist order: {kind idx side W L}, kind n, p (MOS) or c (MIM)
proc pairs::devices {} {
    variable geoms; variable caps
    set out {}
    foreach t {n p c} {
        set i 0
        foreach g [expr {$t eq "c" ? $caps : $geoms}] {
            foreach s {a b} { lappend out [list $t $i $s {*}$g] }
            incr i
        }
    }
    return $out
}

# The bench's SETTINGS (tb_pairs.sch): this job's seeds, the analysis (::tb(analysis); main
# unless the flow asks for indep), biases and sweeps, as ngspice variables of its control script.
#   main:  linear and saturation DC sweeps, AC capacitance (run.tcl)
#   indep: the 1 mV linear sweep and a charge transient on the caps (tests/mismatch_indep.tcl)
proc pairs::controls {} {
    variable vdd; variable vlin; variable vsat; variable linsweep; variable satsweep; variable ccsweep; variable fac
    set a [expr {[info exists ::tb(analysis)] ? $::tb(analysis) : "main"}]
    if {$a ni {main indep}} { error "pairs: unknown analysis $a (main or indep)" }
    # fac as %g: the text of the cap_ files' column names, imag(i(vmc0a))/(2*pi*1e+06)
    tb::sets seeds [tb::seeds] indep [expr {$a eq "indep"}] \
        vlin $vlin vdp_lin [expr {$vdd - $vlin}] vsat $vsat vdp_sat [expr {$vdd - $vsat}] \
        linsweep $linsweep satsweep $satsweep ccsweep $ccsweep fac [format %g $fac]
}

# The drawn bench against the lists above: its netlist's devices must be pairs::devices, in that
# order and with those W/L, and every wrdata must write their ammeters in that order (the columns
# fit.py and setup.txt assume). A geometry added here but not drawn, or an instance moved in the
# drawing, would otherwise change the draws or the columns without a word.
proc pairs::check_netlist {net} {
    set text [slurp $net]
    set want {}; set mos {}; set cap {}
    foreach d [devices] {
        lassign $d t i s w l
        lappend want "$t$i$s $w $l"
        if {$t eq "c"} { lappend cap $t$i$s } else { lappend mos $t$i$s }
    }
    set have [lmap {- nm w l} [regexp -all -inline -line {^x([npc]\d+[ab]) .* w=(\S+) l=(\S+)} $text] { list $nm $w $l }]
    if {$have ne $want} {
        set k 0
        while {[lindex $have $k] eq [lindex $want $k]} { incr k }
        error "[file tail $net]: device [expr {$k + 1}] is '[lindex $have $k]' where pairs.tcl has '[lindex $want $k]' ([llength $have] drawn, [llength $want] listed): redraw bench/tb_pairs.sch"
    }
    foreach {line kind cols} [regexp -all -inline -line {^\s*wrdata (\w+)_\S+ (.*)$} $text] {
        set names [lmap {- nm} [regexp -all -inline {vm([npc]\d+[ab])} $cols] { set nm }]
        if {$names ne [expr {$kind in {cap q} ? $cap : $mos}]} {
            error "[file tail $net]: wrdata $kind writes the ammeters of {[lrange $names 0 3] ...}, not pairs::devices' order"
        }
    }
    # a tcleval that fails (SETTINGS, a W or L) comes out as a line `?`, and xschem says nothing
    if {[regexp -line {^\?$} $text]} { error "[file tail $net]: a tcleval of the bench failed (a line `?` in the netlist)" }
}

proc pairs::slurp {f} { set h [open $f]; set s [read $h]; close $h; return $s }

# Run seeds seed0..seed0+runs-1 of one deck in `jobs` ngspice processes (job j: runs j, j+jobs, ...)
# in OUT/job*, each job netlisting the bench with its seeds (seed0+j, stride jobs); errors unless
# every seed wrote each of `files`.
proc pairs::run {deck out seed0 runs jobs analysis files} {
    variable here
    set pids {}
    set corner [corner $deck]
    # an earlier run's job folders go first: one split over more jobs would leave its seeds behind
    # in job folders this run does not use, and fit.py reads every job folder
    foreach d [glob -nocomplain -types d -directory $out job*] { file delete -force $d }
    for {set j 0} {$j < $jobs} {incr j} {
        set seeds {}
        for {set k $j} {$k < $runs} {incr k $jobs} { lappend seeds [expr {$seed0 + $k}] }
        set jobseeds($j) $seeds
        set dir $out/job$j
        file delete -force $dir
        # more jobs than runs: this one has nothing to do
        if {![llength $seeds]} continue
        file mkdir $dir
        set net [netlist::bench mismatch $here/bench/tb_pairs.sch $dir [dict create corner $corner \
                     seed0 [lindex $seeds 0] runs [llength $seeds] stride $jobs analysis $analysis]]
        check_netlist $net
        file copy -force [kit::path spinit $deck] $dir/.spiceinit
        # a pipe per job runs them concurrently; close waits for each to end
        lappend pids [open "|sh -c {cd '$dir' && ngspice -b [file tail $net] > ngspice.log 2>&1; echo \$? > rc}" r]
    }
    foreach p $pids { read $p; catch {close $p} }
    set bad {}
    for {set j 0} {$j < $jobs} {incr j} {
        if {![llength $jobseeds($j)]} continue
        set dir $out/job$j
        set rc [expr {[file exists $dir/rc] ? [string trim [slurp $dir/rc]] : "none"}]
        set log [slurp $dir/ngspice.log]
        if {$rc ne "0" || [regexp -nocase {\nerror|fatal|singular|not found|could not} "\n$log"]} {
            lappend bad "ngspice $deck job$j failed (rc=$rc), see $dir/ngspice.log"
        }
        foreach s $jobseeds($j) {
            foreach k $files {
                if {![file exists $dir/${k}_$s.txt]} { lappend bad "missing $dir/${k}_$s.txt" }
            }
        }
    }
    if {[llength $bad]} { error [join $bad \n] }
}
