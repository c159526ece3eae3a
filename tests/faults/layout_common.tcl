# Shared by the layout fault scripts: open the copied layout, and save it back (mag + GDS).
# env: AVESAR_LAYDIR (the copy in build/faults/NAME/layout), AVESAR_CELL
crashbackups stop
units microns
set lay $env(AVESAR_LAYDIR); set cell $env(AVESAR_CELL)
cd $lay
load $cell
select top cell
proc labelbox {name} { findlabel $name; return [box values] }
proc save_fault {} {
  writeall force $::cell
  gds write $::lay/$::cell.gds
  quit -noprompt
}
