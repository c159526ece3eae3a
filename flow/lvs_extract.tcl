# Extract a flat LVS netlist of one cell.  env: AVESAR_LAYDIR AVESAR_CELL AVESAR_OUT
# .ext files go to AVESAR_OUT, never next to the layout or into the kit.
crashbackups stop
set out $env(AVESAR_OUT); set cell $env(AVESAR_CELL)
cd $out
path search [concat $env(AVESAR_LAYDIR) [path search]]
load $cell
select top cell
extract path $out
extract do local
extract all
ext2spice lvs
ext2spice -o $out/${cell}_lay.spice
quit -noprompt
