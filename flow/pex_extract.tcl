# Parasitic extraction of one cell.  env: AVESAR_LAYDIR AVESAR_CELL AVESAR_OUT AVESAR_MODE (c|rc)
# c : devices + all parasitic caps (cthresh 0)      -> CELL_c.spice
# rc: the same plus extresist resistor networks     -> CELL_rc.spice
crashbackups stop
set out $env(AVESAR_OUT); set cell $env(AVESAR_CELL); set mode $env(AVESAR_MODE)
cd $out
path search [concat $env(AVESAR_LAYDIR) [path search]]
load $cell
select top cell
extract path $out
extract do local
extract do capacitance
extract do coupling
extract do resistance
extract all
if {$mode eq "rc"} {
  ext2sim labels on
  ext2sim
  extresist tolerance 10
  extresist all
}
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
if {$mode eq "rc"} { ext2spice extresist on }
ext2spice -o $out/${cell}_$mode.spice
quit -noprompt
