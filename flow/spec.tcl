# Specification reader: spec/avesar.spec -> ::spec(ROW) dicts and ::deliv(ID) dicts; one parser for
# every script. A row has one limit: the specification's, never revised.
#   figure row (10 fields):  id block bench figure stat limit unit n class origin
#   deliverable row (4 fields, first field block|check|fault):  kind id evidence what
set ::specfile [file join [file dirname [file dirname [file normalize [info script]]]] spec avesar.spec]
proc spec_read {} {
  set ::spec_rows {}; set ::deliv_rows {}
  set ::spec [dict create]; set ::deliv [dict create]
  set fh [open $::specfile]; set text [read $fh]; close $fh
  foreach line [split $text \n] {
    if {[string index [string trim $line] 0] ne "\{"} continue
    set r [lindex $line 0]
    if {[lindex $r 0] in {block check fault}} {
      if {[llength $r] != 4} { error "spec: deliverable row needs 4 fields (kind id evidence what): $line" }
      lassign $r kind id evidence what
      if {[dict exists $::deliv $id]} { error "spec: deliverable $id twice" }
      if {![llength $evidence]} { error "spec: $id: no evidence named" }
      foreach e $evidence {
        if {![regexp {^(step:[\w.-]+/[\w.-]+|test:[\w.-]+)$} $e]} {
          error "spec: $id: evidence '$e' is not step:BLOCK/STEP or test:NAME"
        }
      }
      dict set ::deliv $id [dict create kind $kind id $id evidence $evidence what $what]
      lappend ::deliv_rows $id
      continue
    }
    if {[llength $r] != 10} { error "spec: row needs 10 fields (id block bench figure stat limit unit n class origin): $line" }
    lassign $r id block bench fig stat limit unit n class origin
    if {[dict exists $::spec $id]} { error "spec: row $id twice" }
    if {$stat ni {min max absmax sigma}} { error "spec: $id: unknown stat $stat" }
    if {$class ni {binding stretch}} { error "spec: $id: unknown class $class" }
    if {![string is double -strict $limit]} { error "spec: $id: limit '$limit' is not a number" }
    if {$n ne "-" && !([string is integer -strict $n] && $n > 0)} { error "spec: $id: count '$n' is not a positive integer or -" }
    if {$stat eq "sigma" && $n eq "-"} { error "spec: $id: a sigma row needs its run count" }
    dict set ::spec $id [dict create id $id block $block bench $bench figure $fig stat $stat \
        limit $limit unit $unit n $n class $class origin $origin]
    lappend ::spec_rows $id
  }
}
proc spec_limit {id} {
  if {![info exists ::spec]} spec_read
  dict get $::spec $id limit
}
# the sample count a row is judged over: Monte Carlo runs for a sigma row, record points for an FFT row
proc spec_n {id} {
  if {![info exists ::spec]} spec_read
  dict get $::spec $id n
}

# ---- Evidence: verdict files the flow writes (build/verdicts/BLOCK/STEP, build/verdicts/tests/NAME).
# The first word of the file is pass or fail; the rest says what was judged. (flow/check.tcl reads
# another folder with -verdicts: the checker's own cases.)
set ::verdict_root [file join [file dirname [file dirname [file normalize [info script]]]] build verdicts]
proc verdict_write {path ok detail} {
  set f [file join $::verdict_root $path]
  file mkdir [file dirname $f]
  set fh [open $f w]; puts $fh "[expr {$ok ? "pass" : "fail"}] $detail"; close $fh
}
# {state text}: state pass, fail or missing
proc verdict_read {dir path} {
  set f [file join $dir $path]
  if {![file isfile $f]} { return [list missing ""] }
  set fh [open $f]; set t [string trim [read $fh]]; close $fh
  set w [lindex [split $t] 0]
  list [expr {$w eq "pass" ? "pass" : "fail"}] $t
}
