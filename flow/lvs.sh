#!/bin/bash
# LVS of a block: Magic extraction vs the xschem schematic, compared by netgen with the kit setup.
# usage: flow/lvs.sh BLOCK [LAYDIR]   (LAYDIR default build/BLOCK/layout; run folder build/BLOCK/lvs
# or LAYDIR/../lvs).  AVESAR_SIZING overrides the sizing file the schematic is netlisted with.  netgen always exits 0, so the verdict is read from its report.
here=$(cd "$(dirname "$0")" && pwd); . "$here/kit.sh"; kit_check "lvs $1"
block=$1; root=$(cd "$here/.." && pwd)
lay=$(cd "${2:-$root/build/$block/layout}" 2>/dev/null && pwd) || { echo "LVS $block: FAIL (no layout folder)"; exit 2; }
out=$root/build/$block/lvs; [ -n "$2" ] && out=$lay/../lvs
rm -rf "$out"; mkdir -p "$out"; out=$(cd "$out" && pwd)
fail() { echo "LVS $block: FAIL ($1)"; exit 1; }
[ -f "$lay/$block.mag" ] || fail "no $block.mag in $lay"
t0=$(date +%s)
AVESAR_LAYDIR=$lay AVESAR_CELL=$block AVESAR_OUT=$out magic -dnull -noconsole \
  -rcfile "$KIT/libs.tech/magic/$PDK.magicrc" "$here/lvs_extract.tcl" </dev/null >"$out/extract.log" 2>&1
lays=$out/${block}_lay.spice
[ -s "$lays" ] || { tail -5 "$out/extract.log"; fail "extraction"; }
(cd "$root" && "$here/netlist.sh" "$block" lvs "$out" ${AVESAR_SIZING:-} >/dev/null) || fail "schematic netlist"
schs=$out/${block}_lvs.spice
netgen -batch lvs "$lays $block" "$schs $block" "$KIT/libs.tech/netgen/${PDK}_setup.tcl" \
  "$out/netgen.out" </dev/null >"$out/netgen.log" 2>&1
rep=$out/netgen.out
[ -s "$rep" ] || fail "netgen did not run"
# ports must come out in the schematic's order (that order is what the benches instantiate)
pl=$(grep -i "^\.subckt $block " "$lays" | cut -d' ' -f3-); ps=$(grep -i "^\.subckt $block " "$schs" | cut -d' ' -f3-)
# a non-kit subcircuit in the extraction would be compared as a black box
bb=$(grep -i '^x' "$lays" | awk '{print $NF}' | grep -v '=' | grep -vc '^sky130_fd_pr__')
bb2=$(awk 'tolower($1)==".subckt" && tolower($2)!="'$block'"' "$lays" | wc -l)
secs=$(( $(date +%s) - t0 ))
grep -q "Property errors were found\|property error\|Property errors" "$rep" && fail "property errors, see $rep"
# kit primitives are reported as placeholders; any other black box is a failure
grep -i "black box" "$rep" | grep -vq "sky130_fd_pr__" && fail "black box in netgen report"
[ "$bb" = 0 ] && [ "$bb2" = 0 ] || fail "non-kit subcell in the extraction (black box)"
grep -q "Circuits match uniquely\." "$rep" || {
  why=$(grep -m1 "Netlists do not match\|Circuits match with\|Cells have no pins\|do not match" "$rep")
  nets=$(grep -m1 "^Number of nets:" "$rep"); devs=$(grep -m1 "^Number of devices:" "$rep")
  fail "$(echo "mismatch: ${why:-no unique match}; $devs; $nets" | tr -s ' ')"; }
grep -q "failed pin matching\|altered to match\|[Pp]in mismatch" "$rep" && fail "pin mismatch"
[ "$pl" = "$ps" ] || fail "port order: layout ($pl) vs schematic ($ps)"
echo "LVS $block: PASS (unique match, pins $pl, $secs s)"
