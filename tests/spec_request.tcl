#!/usr/bin/env tclsh
# The request's binding rows against the specification table: each line of the request's "Binding
# rows" (tests/fixtures/request_rows.md, copied by command, see tests/fixtures/README.md) is read for
# its stat (">=" min, "<=" max, "within +/-" |x|, "sigma <=" sigma), limit, unit and count ("over N
# ... runs", "N-point"), and the row it names must be binding and carry exactly those. A limit is the
# specification's and never changes: a row eased or tightened, a count, unit or stat changed, or a
# request row missing or made a stretch row fails.
#   tclsh tests/spec_request.tcl                 the table, then the planted cases (exit 0 = as expected)
#   tclsh tests/spec_request.tcl -spec FILE      one table only (exit 0 = it holds the request's rows)
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source flow/spec.tcl
set fixture tests/fixtures/request_rows.md
# the request's words for each row it names
set names {SNDR adc_sndr DNL adc_dnl INL adc_inl {comparator offset} comp_offset {total power} adc_power spur adc_spur}

# the request's rows: a list of {row stat limit unit n line}
proc request_rows {} {
    set fh [open $::fixture]; set t [read $fh]; close $fh
    set rows {}
    foreach line [split $t \n] {
        if {![regexp {^> - (.*)$} $line -> l]} continue
        set id ""
        foreach {w r} $::names { if {[string match "$w *" $l]} { set id $r } }
        if {$id eq ""} { error "request line names no row: $l" }
        if {[regexp {^(.*?)\s+(>=|<=)\s+(-?[0-9.]+)\s+(\S+)(?:\s|$)} $l -> what op lim unit]} {
            set stat [expr {[string match "* sigma" $what] ? "sigma" : ($op eq ">=" ? "min" : "max")}]
        } elseif {[regexp {within \+/-([0-9.]+)\s+(\S+)} $l -> lim unit]} {
            set stat absmax
        } else { error "request line has no limit: $l" }
        set n -
        regexp {over (\d+) [\w-]* ?runs} $l -> n
        regexp {(\d+)-point} $l -> n
        lappend rows [list $id $stat $lim $unit $n $l]
    }
    if {[llength $rows] != 6} { error "expected the request's six binding rows, read [llength $rows]" }
    return $rows
}
# the differences between a spec table and the request: "" when it holds every request row
proc compare {specfile} {
    set ::specfile $specfile
    if {[catch spec_read err]} { return [list "unreadable: $err"] }
    set diffs {}
    foreach r [request_rows] {
        lassign $r id stat lim unit n line
        if {![dict exists $::spec $id]} { lappend diffs "$id: missing (request: $line)"; continue }
        set s [dict get $::spec $id]
        foreach {k want} [list stat $stat unit $unit n $n class binding] {
            if {[dict get $s $k] ne $want} { lappend diffs "$id: $k [dict get $s $k], request $want ($line)" }
        }
        if {[dict get $s limit] != $lim} { lappend diffs "$id: limit [dict get $s limit], request $lim ($line)" }
    }
    return $diffs
}
if {[llength $argv] == 2 && [lindex $argv 0] eq "-spec"} {
    set d [compare [lindex $argv 1]]
    foreach x $d { puts "  $x" }
    puts "spec_request: [lindex $argv 1]: [expr {[llength $d] ? "[llength $d] difference(s)" : "holds the request's rows"}]"
    exit [expr {[llength $d] > 0}]
}
if {[llength $argv]} { puts "usage: tclsh tests/spec_request.tcl ?-spec FILE?"; exit 2 }

set fails 0
proc check {ok line} {
    puts [format "%-4s %s" [expr {$ok ? "ok" : "FAIL"}] $line]
    if {!$ok} { incr ::fails }
}
set real $specfile
set d [compare $real]
check [expr {![llength $d]}] "the table holds the request's six binding rows[expr {[llength $d] ? ": [join $d {; }]" : ""}]"
foreach r [request_rows] { lassign $r id stat lim unit n; puts [format "       %-12s %-6s %-6s %-5s n %-4s" $id $stat $lim $unit $n] }

# planted tables: one field of one row changed in a copy of the real table (row field value)
set B build/tests/spec_request
file delete -force $B; file mkdir $B
set planted {
    adc_sndr    limit 55.99    adc_dnl     limit 0.5001   adc_inl     limit 1.001
    comp_offset limit 3.001    adc_power   limit 100.1    adc_spur    limit -59.99
    comp_offset n     39       adc_sndr    n     127      adc_sndr    stat  max
    comp_offset stat  max      adc_dnl     stat  max      adc_power   unit  mW
    adc_spur    class stretch  adc_sndr    limit 56.01
}
set fields {id block bench figure stat limit unit n class origin}
set fh [open $real]; set text [read $fh]; close $fh
foreach {id field value} $planted {
    set out {}
    foreach l [split $text \n] {
        if {[string index [string trim $l] 0] eq "\{" && [lindex $l 0 0] eq $id} {
            set r [lindex $l 0]; lset r [lsearch $fields $field] $value; set l [list $r]
        }
        lappend out $l
    }
    set f $B/${id}_${field}_$value.spec
    set h [open $f w]; puts $h [join $out \n]; close $h
    set d [compare $f]
    check [expr {[llength $d] == 1 && [string match "$id: $field *" [lindex $d 0]]}] \
        [format "planted %-11s %-5s %-8s -> %s" $id $field $value [expr {[llength $d] ? [join $d {; }] : "accepted"}]]
}
# a request row missing from the table
set out [lmap l [split $text \n] {expr {[string match "\{adc_inl *" $l] ? "" : $l}}]
set h [open $B/no_inl.spec w]; puts $h [join $out \n]; close $h
set d [compare $B/no_inl.spec]
check [expr {[llength $d] == 1 && [string match "adc_inl: missing*" [lindex $d 0]]}] "planted adc_inl removed -> [join $d {; }]"
puts "spec_request: $fails failed"
exit [expr {$fails > 0}]
