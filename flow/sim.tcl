#!/usr/bin/env tclsh
# Run one bench of one block at one corner on one view; write its figures.
# usage: tclsh flow/sim.tcl BLOCK BENCH VIEW CORNER SEED0 RUNS MC
#   VIEW sch = xschem netlist, pex = Magic RC extraction, pexc = Magic C extraction.
#   MC=1 uses the kit's mismatch section.
# Output: $BUILD/results/BLOCK/VIEW/BENCH_CORNER.fig, lines "figure value"; run folder
# $BUILD/BLOCK/sim/VIEW/BENCH_CORNER holds the deck and the ngspice log. BUILD (env) defaults
# to build; a fault test points it at its own run folder.
set here [file dirname [file normalize [info script]]]
source $here/corners.tcl
source $here/spec.tcl
lassign $argv block bench view corner seed0 runs mc
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A]
set name "sim $block $bench $view $corner"
if {![dict exists $::corners $corner]} { puts "sim: unknown corner $corner"; exit 2 }
lassign [dict get $::corners $corner] section temp vdd deck
if {$deck eq ""} { set deck combined }
set lib $kit/libs.tech/$deck/sky130.lib.spice
if {![file exists $lib]} { puts "nokit: $name"; exit 3 }
if {$mc} { append section _mm }
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
set dut [dict get {sch %D/%B/netlist/%B_sim.spice pex %D/%B/pex/%B_rc.spice pexc %D/%B/pex/%B_c.spice} $view]
set dut [file normalize [string map [list %B $block %D $build] $dut]]
if {![file exists $dut]} { puts "sim: FAIL $name: no netlist $dut"; exit 1 }
set benchdir [file normalize blocks/$block/bench]
set run [file normalize $build/$block/sim/$view/${bench}_$corner]
file mkdir $run $build/results/$block/$view
file copy -force $kit/libs.tech/$deck/spinit $run/.spiceinit
# limits a bench needs (e.g. the tdec limit inside the CM scan) come from the spec table
proc subst_tokens {text} {
  upvar lib lib section section dut dut run run temp temp seed0 seed0 runs runs vdd vdd
  set text [string map [list @LIB@ $lib @SECTION@ $section @DUT@ $dut @BENCHDIR@ $run \
      @TEMP@ $temp @SEED0@ $seed0 @RUNS@ $runs @VDD@ $vdd] $text]
  while {[regexp {@LIMIT\((\w+)\)@} $text -> row]} {
    set text [string map [list "@LIMIT($row)@" [spec_limit $row]] $text]
  }
  return $text
}
foreach f [glob -directory $benchdir *.spice] {
  set fh [open $f]; set t [read $fh]; close $fh
  set fh [open $run/[file tail $f] w]; puts -nonewline $fh [subst_tokens $t]; close $fh
}
set t0 [clock milliseconds]
set rc [catch {exec ngspice -b $run/$bench.spice >& $run/ngspice.log} err]
set fh [open $run/ngspice.log]; set log [read $fh]; close $fh
set figs {}
foreach line [split $log \n] {
  if {[regexp {^FIG\s+(\S+)\s+(\S+)} $line -> k v]} { lappend figs "$k $v" }
}
set dt [expr {([clock milliseconds]-$t0)/1000.0}]
set out $build/results/$block/$view/${bench}_$corner.fig
if {$rc || ![llength $figs] || [regexp -line {^(Error|ERROR).*} $log bad] && ![llength $figs]} {
  file delete -force $out
  puts "sim: FAIL $name ([expr {$rc ? "ngspice error" : "no figures"}]; see $run/ngspice.log)"
  exit 1
}
set fh [open $out w]; puts $fh [join $figs \n]; close $fh
puts [format "sim: %-40s %3d figures  %6.1f s" "$block $bench $view $corner" [llength $figs] $dt]
