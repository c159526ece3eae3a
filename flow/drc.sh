#!/bin/bash
# DRC of a block: Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid).
# Density/fill rules are not run: a block is not a finished tile.
# usage: flow/drc.sh BLOCK [LAYDIR]   (LAYDIR default build/BLOCK/layout; must hold BLOCK.mag/.gds)
# Exit 0 only when both counts are zero (and, if blocks/BLOCK/guardring exists, the ring check passes).
here=$(cd "$(dirname "$0")" && pwd); . "$here/kit.sh"; kit_check "drc $1"
block=$1; root=$(cd "$here/.." && pwd)
lay=$(cd "${2:-$root/build/$block/layout}" 2>/dev/null && pwd) || { echo "drc: no layout folder ${2:-build/$block/layout}"; exit 2; }
[ -f "$lay/$block.mag" ] && [ -f "$lay/$block.gds" ] || { echo "drc: $lay lacks $block.mag/$block.gds"; exit 2; }
out=$lay/../drc; [ -z "$2" ] && out=$root/build/$block/drc
mkdir -p "$out"; out=$(cd "$out" && pwd)
rc=0

t0=$(date +%s)
AVESAR_LAYDIR=$lay AVESAR_CELL=$block magic -dnull -noconsole -rcfile "$KIT/libs.tech/magic/$PDK.magicrc" \
  "$here/drc_magic.tcl" </dev/null >"$out/magic_drc.log" 2>&1
nm=$(sed -n 's/^MAGICDRC //p' "$out/magic_drc.log")
[ -n "$nm" ] || { tail -5 "$out/magic_drc.log"; nm=ERROR; }
echo "DRC magic $block: $nm ($(( $(date +%s) - t0 )) s)"
[ "$nm" = 0 ] || { rc=1; grep '^RULE' "$out/magic_drc.log" | sort -rn -k2 | head -5 | sed 's/^RULE/  /'; }

t0=$(date +%s)
klayout -b -r "$KIT/libs.tech/klayout/drc/${PDK}_mr.drc" -rd input="$lay/$block.gds" -rd top_cell="$block" \
  -rd report="$out/klayout.xml" -rd feol=true -rd beol=true -rd offgrid=true -rd thr=2 >"$out/klayout.log" 2>&1
if [ -f "$out/klayout.xml" ]; then nk=$(grep -c '<item>' "$out/klayout.xml"); else nk=ERROR; tail -5 "$out/klayout.log"; fi
echo "DRC klayout $block: $nk ($(( $(date +%s) - t0 )) s)"
if [ "$nk" != 0 ]; then
  rc=1
  # rule name of each item, most frequent first
  grep -o "<category>[^<]*</category>" "$out/klayout.xml" | sed 's/<[^>]*>//g;s/^ *//' | sort | uniq -c | sort -rn | head -5
fi

if [ -f "$root/blocks/$block/guardring" ]; then
  "$here/guardring.sh" "$block" "$lay" || rc=1
fi
exit $rc
