#!/usr/bin/env tclsh
# Matched-pair Monte Carlo for nfet_01v8 / pfet_01v8 / cap_mim_m3_1 on the kit's two model
# decks, then the Pelgrom, MIM and Croon fits of both, side by side.
#   tclsh blocks/mismatch/run.tcl -seed0 N -runs M -out build/mismatch [-jobs 2] [-decks "combined ngspice"]
# All pairs of all geometries sit in one testbench (bench/tb_pairs.sch, its W/L and biases from
# pairs.tcl), so one `setseed s; reset` gives one joint draw; run k uses seed seed0+k on both decks.
# Each deck's runs are split over -jobs ngspice processes; the decks run one after the other.
# Writes OUT/DECK/job*/ (data), OUT/fit.tcl (combined: the deck the flow simulates),
# OUT/fit_ngspice.tcl, OUT/report.md and the plots OUT/*.png.
#   tclsh blocks/mismatch/run.tcl -plotdata DIR -out OUT
# The plot step alone: OUT/pelgrom.png and OUT/croon.png from the plot data fit.py wrote in DIR
# (plot_*.dat, plot_*_fit.gp); no simulation, no fit, no kit (tests/plots_repro.tcl).
set here [file dirname [file normalize [info script]]]
source $here/pairs.tcl
array set opt {-seed0 1000 -runs 40 -out build/mismatch -jobs 2 -decks {combined ngspice} -plotdata ""}
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "unknown option $k"; exit 2 }
    set opt($k) $v
}
# the Pelgrom and Croon plots (gnuplot, installed by flow/deps.tcl): plots.gp reads DATA, writes OUT.
# -d: no gnuplot init file (~/.gnuplot, a system gnuplotrc) reaches the plots.
proc plots {data out} {
    exec gnuplot -d -e "dir='$data'; out='$out'" $::here/plots.gp 2>@ stderr
}
if {$opt(-plotdata) ne ""} {
    set out [file normalize $opt(-out)]
    file mkdir $out
    if {[catch {plots [file normalize $opt(-plotdata)] $out} err]} { puts stderr "mismatch: plots failed: $err"; exit 1 }
    puts "mismatch: plots $out/pelgrom.png $out/croon.png"
    exit 0
}
if {![string is integer -strict $opt(-jobs)] || $opt(-jobs) < 1} { puts stderr "-jobs must be >= 1"; exit 2 }
if {![string is integer -strict $opt(-runs)] || $opt(-runs) < 2} { puts stderr "-runs must be >= 2"; exit 2 }
set bad [pairs::check_decks $opt(-decks) mismatch]
if {$bad ne ""} { puts [lindex $bad 1]; exit [lindex $bad 0] }

set out [file normalize $opt(-out)]
file mkdir $out
set tsim {}
foreach deck $opt(-decks) {
    set t0 [clock milliseconds]
    file mkdir $out/$deck
    if {[catch {pairs::run $deck $out/$deck $opt(-seed0) $opt(-runs) $opt(-jobs) main {lin sat cap}} err]} {
        puts stderr "mismatch: $err"; exit 1
    }
    # geometry table and bias for fit.py
    set h [open $out/$deck/setup.txt w]
    puts $h "# deck seed0 runs jobs vlin vsat fac"
    puts $h "$deck $opt(-seed0) $opt(-runs) $opt(-jobs) $pairs::vlin $pairs::vsat $pairs::fac"
    puts $h "# kind idx side W L  (column order of the lin_/sat_ files (n, p) and cap_ files (c) after the sweep column)"
    foreach d [pairs::devices] { puts $h $d }
    close $h
    lappend tsim "$deck [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
}

set py python3
if {[file executable /opt/eda/bin/python3]} { set py /opt/eda/bin/python3 }
if {[catch {exec $py $here/fit.py $out {*}$opt(-decks) >@ stdout 2>@ stderr} err]} {
    puts stderr "mismatch: fit failed: $err"
    exit 1
}
if {[catch {plots $out $out} err]} {
    puts stderr "mismatch: plots failed: $err"
    exit 1
}
puts "mismatch: $opt(-runs) runs (seeds $opt(-seed0)..[expr {$opt(-seed0)+$opt(-runs)-1}]) on $opt(-jobs) ngspice processes per deck, simulation [join $tsim {, }]"
