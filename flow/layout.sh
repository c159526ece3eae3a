#!/bin/bash
# Draw a block's layout: runs blocks/BLOCK/layout.tcl in Magic inside build/BLOCK/layout.
# usage: flow/layout.sh BLOCK   -> build/BLOCK/layout/BLOCK.mag (+ subcells) and BLOCK.gds
# AVESAR_SIZING overrides build/sizing/BLOCK.tcl; a copy is kept as layout/sizing.tcl.
set -e
here=$(cd "$(dirname "$0")" && pwd); . "$here/kit.sh"; kit_check "layout $1"
block=$1; root=$(cd "$here/.." && pwd)
tcl=$root/blocks/$block/layout.tcl; sizing=${AVESAR_SIZING:-$root/build/sizing/$block.tcl}
[ -f "$tcl" ] || { echo "layout: no $tcl"; exit 2; }
[ -f "$sizing" ] || { echo "layout: missing $sizing (make the sizing first)"; exit 2; }
out=$root/build/$block/layout
rm -rf "$out"; mkdir -p "$out"
cp "$sizing" "$out/sizing.tcl"   # the sizes this layout was drawn with
t0=$(date +%s)
AVESAR_SIZING=$out/sizing.tcl AVESAR_OUT=$out magic -dnull -noconsole \
  -rcfile "$KIT/libs.tech/magic/$PDK.magicrc" "$tcl" </dev/null >"$out/layout.log" 2>&1 || true
if grep -qi "^error\|Error parsing\|can't read" "$out/layout.log" || [ ! -s "$out/$block.gds" ]; then
  tail -20 "$out/layout.log"; echo "layout $block: FAIL"; exit 1
fi
grep "^LAYOUT" "$out/layout.log" || true
echo "layout $block: $out/$block.gds ($(( $(date +%s) - t0 )) s)"
