# Magic full-deck DRC of one cell; prints "MAGICDRC N" and one "RULE count why" per rule.
# env: AVESAR_LAYDIR (folder with the .mag), AVESAR_CELL
crashbackups stop
cd $env(AVESAR_LAYDIR)
load $env(AVESAR_CELL)
select top cell
expand
drc style drc(full)
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {
  set k [llength $boxes]; incr n $k
  puts "RULE $k $why"
}
puts "MAGICDRC $n"
quit -noprompt
