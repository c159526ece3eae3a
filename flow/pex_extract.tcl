# Parasitic extraction of one cell.  env: AVESAR_LAYDIR AVESAR_CELL AVESAR_OUT AVESAR_MODE (c|rc)
# c : devices + all parasitic caps (cthresh 0)      -> CELL_c.spice
# rc: the same plus extresist resistor networks     -> CELL_rc.spice
# All extraction files (.ext, .sim, .nodes, .res.ext) go to AVESAR_OUT, never the layout folder.
#
# RC capacitance: extresist gives every node of a net's resistor network a share of the net's
# *total* capacitance as a grounded cap (the substrate cap plus every coupling cap, each
# coupling counted on both of its nets: resis/ResReadExt.c "Coupling capacitors are added
# twice, moving the capacitance to the substrate"; magic issue #550).  ext2spice then still
# writes the original lumped substrate cap and every coupling cap on the net's main node (no
# killnode, as one subnode keeps the net's name), so the substrate cap is counted twice and each
# coupling cap three times.  Fix, between extresist and ext2spice: scale each net's rnode caps so
# they sum to the net's substrate cap alone (the distribution along the wires is kept) and zero
# the lumped substrate cap in the .ext; coupling caps stay as extracted, on the main node.
# Total C then equals the C netlist's, with the resistors unchanged.
crashbackups stop
set out $env(AVESAR_OUT); set cell $env(AVESAR_CELL); set mode $env(AVESAR_MODE)
cd $out
path search [concat $env(AVESAR_LAYDIR) [path search]]
load $cell
# the cell's home becomes the run folder (nothing is saved): ext2sim, extresist and ext2spice
# then read this run's CELL.ext, not a stale one next to the layout (lvs.tcl leaves one there)
cellname filepath $cell $out
select top cell
extract path $out
extract do capacitance
extract do coupling
extract do resistance
extract all

# rescale the rnode caps of CELL.res.ext to the substrate caps of CELL.ext (see above)
proc fix_rc_caps {dir cell} {
  set ext [file join $dir $cell.ext]; set res [file join $dir $cell.res.ext]
  # node "name" R C x y type ...   (C in aF: the node's capacitance to the substrate)
  set f [open $ext]; set elines [split [read $f] \n]; close $f
  foreach l $elines {
    if {[regexp {^node "([^"]+)" (\S+) (\S+) } $l -> n r c]} { set csub($n) $c }
  }
  # rnode "name" R C x y type      (name: the net's name, or net.tN / net.nN)
  set f [open $res]; set rlines [split [read $f] \n]; close $f
  proc netof {n arr} {
    upvar $arr a
    while {![info exists a($n)] && [string first . $n] >= 0} { set n [string range $n 0 [expr {[string last . $n]-1}]] }
    return $n
  }
  foreach l $rlines {
    if {[regexp {^rnode "([^"]+)" (\S+) (\S+) } $l -> n r c]} {
      set net [netof $n csub]
      if {[info exists csub($net)]} { set sum($net) [expr {[info exists sum($net)] ? $sum($net)+$c : $c}] }
    }
  }
  set newr {}
  foreach l $rlines {
    if {[regexp {^(rnode "([^"]+)" \S+ )(\S+)( .*)$} $l -> a n c b]} {
      set net [netof $n csub]
      if {[info exists sum($net)] && $sum($net) > 0} {
        set l "$a[format %.4f [expr {$c * $csub($net) / $sum($net)}]]$b"
      }
    }
    lappend newr $l
  }
  set newe {}
  foreach l $elines {
    if {[regexp {^(node "([^"]+)" \S+ )(\S+)( .*)$} $l -> a n c b] && [info exists sum($n)] && $sum($n) > 0} {
      set l "${a}0$b"
    }
    lappend newe $l
  }
  foreach {fn ls} [list $res $newr $ext $newe] { set f [open $fn w]; puts -nonewline $f [join $ls \n]; close $f }
  set tot 0; foreach n [array names sum] { set tot [expr {$tot + $sum($n)}] }
  set ts 0; foreach n [array names sum] { set ts [expr {$ts + $csub($n)}] }
  puts [format "PEXRC rnode caps of %d nets rescaled: %.2f fF -> %.2f fF (substrate caps)" [array size sum] [expr {$tot/1000.0}] [expr {$ts/1000.0}]]
}

if {$mode eq "rc"} {
  ext2sim labels on
  ext2sim
  extresist tolerance 10
  extresist all
  fix_rc_caps $out $cell
}
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
if {$mode eq "rc"} { ext2spice extresist on }
ext2spice -o $out/${cell}_$mode.spice
quit -noprompt
