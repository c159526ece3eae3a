#!/bin/bash
# Plant one layout fault in a copy of the comparator layout and check that the right check
# catches it.  usage: tests/faults/run_layout_fault.sh noring|short|open|missize|spacing
# Exit 0 only when the check failed for the fault's own reason.
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
. "$root/flow/kit.sh"; kit_check "layout fault $1"
name=$1; block=comparator
src=$root/build/$block/layout; dir=$root/build/faults/$name
[ -f "$here/layout_$name.tcl" ] || { echo "fault $name: unknown fault"; exit 2; }
[ -f "$src/$block.mag" ] || { echo "fault $name: no layout in $src (run flow/layout.sh $block)"; exit 2; }
rm -rf "$dir"; mkdir -p "$dir/layout"; cp "$src"/* "$dir/layout/"
t0=$(date +%s)
AVESAR_LAYDIR=$dir/layout AVESAR_CELL=$block magic -dnull -noconsole -rcfile "$KIT/libs.tech/magic/$PDK.magicrc" \
  "$here/layout_$name.tcl" </dev/null >"$dir/fault.log" 2>&1
cmp -s "$src/$block.gds" "$dir/layout/$block.gds" && { echo "fault $name: NOT PLANTED (layout unchanged)"; exit 1; }
# the schematic is netlisted with the sizes the layout was drawn with
export AVESAR_SIZING=$dir/layout/sizing.tcl
case $name in
  noring)  out=$("$root/flow/guardring.sh" $block "$dir/layout"); rc=$?; by="guard-ring check"
           want="unenclosed: [1-9]" ;;
  short|open) out=$("$root/flow/lvs.sh" $block "$dir/layout"); rc=$?; by=LVS; want="FAIL (mismatch" ;;
  missize) out=$("$root/flow/lvs.sh" $block "$dir/layout"); rc=$?; by=LVS; want="FAIL (property errors" ;;
  spacing) out=$("$root/flow/drc.sh" $block "$dir/layout"); rc=$?; by=DRC; want="spacing\|'m1.2'" ;;
esac
echo "$out" >"$dir/check.log"
secs=$(( $(date +%s) - t0 ))
if [ $rc != 0 ] && echo "$out" | grep -q "$want"; then
  echo "fault $name: caught by $by ($(echo "$out" | grep -m1 "FAIL\|: [1-9]" | sed 's/^ *//'); ${secs} s)"
  exit 0
fi
echo "fault $name: NOT caught by $by (rc=$rc)"; echo "$out" | sed 's/^/  /'
exit 1
