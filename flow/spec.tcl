# Spec table reader: spec/avesar.spec -> ::spec(ROW) dicts; one parser for every script.
# The brief holds every Monte Carlo row over 40 fixed-seed runs: fewer never count, and CI never runs fewer.
set ::mc_min_runs 40
set ::specfile [file join [file dirname [file dirname [file normalize [info script]]]] spec avesar.spec]
proc spec_read {} {
  set ::spec_rows {}
  set fh [open $::specfile]; set text [read $fh]; close $fh
  foreach line [split $text \n] {
    if {[string index [string trim $line] 0] ne "\{"} continue
    set r [lindex $line 0]
    if {[llength $r] != 11} { error "spec: row needs 11 fields: $line" }
    lassign $r id block bench fig stat limit unit class brief revised reason
    if {$stat ni {min max absmax sigma}} { error "spec: $id: unknown stat $stat" }
    if {$class ni {binding stretch}} { error "spec: $id: unknown class $class" }
    if {$revised ne "-"} {
      # a revision: once, with a reason, by a factor of 2 (6 dB in dB units) at most
      if {$reason eq "-"} { error "spec: $id: revised limit without a written reason" }
      set ok [expr {$unit in {dB dBFS} ? abs($revised-$limit) <= 6.0 :
          ($limit != 0 && $revised/double($limit) <= 2.0 && $revised/double($limit) >= 0.5)}]
      if {!$ok} { error "spec: $id: revision $limit -> $revised exceeds a factor of 2 (6 dB)" }
    }
    dict set ::spec $id [dict create id $id block $block bench $bench figure $fig stat $stat \
        limit $limit unit $unit class $class brief $brief revised $revised reason $reason]
    lappend ::spec_rows $id
  }
}
proc spec_limit {id} {
  if {![info exists ::spec]} spec_read
  set r [dict get $::spec $id]
  expr {[dict get $r revised] ne "-" ? [dict get $r revised] : [dict get $r limit]}
}
