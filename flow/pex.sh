#!/bin/bash
# Parasitic extraction of a block: build/BLOCK/pex/BLOCK_c.spice (C) and BLOCK_rc.spice (RC),
# each a .subckt BLOCK with the schematic's port order, then a smoke test in ngspice.
# usage: flow/pex.sh BLOCK     (layout from build/BLOCK/layout, run folder build/BLOCK/pex)
# Smoke test: where the block has a bench named smoke (blocks/BLOCK/bench/smoke.spice), it runs
# through flow/sim.tcl at tt on each extracted netlist and must print "FIG smoke 1".
here=$(cd "$(dirname "$0")" && pwd); . "$here/kit.sh"; kit_check "pex $1"
block=$1; root=$(cd "$here/.." && pwd)
lay=$(cd "$root/build/$block/layout" 2>/dev/null && pwd) || { echo "PEX $block: FAIL (no layout folder)"; exit 2; }
out=$root/build/$block/pex
rm -rf "$out"; mkdir -p "$out"; out=$(cd "$out" && pwd)
fail() { echo "PEX $block: FAIL ($1)"; exit 1; }
[ -f "$lay/$block.mag" ] || fail "no $block.mag in $lay"
sch=$(cd "$root" && "$here/netlist.sh" "$block" lvs "$out" ${AVESAR_SIZING:-} >/dev/null && grep -i "^\.subckt $block " "$out/${block}_lvs.spice") \
  || fail "schematic netlist"
export OMP_NUM_THREADS=1   # keep ngspice to one core
rc=0
for mode in c rc; do
  t0=$(date +%s)
  mkdir -p "$out/$mode"
  AVESAR_LAYDIR=$lay AVESAR_CELL=$block AVESAR_OUT=$out/$mode AVESAR_MODE=$mode magic -dnull -noconsole \
    -rcfile "$KIT/libs.tech/magic/$PDK.magicrc" "$here/pex_extract.tcl" </dev/null >"$out/extract_$mode.log" 2>&1
  net=$out/${block}_$mode.spice
  mv "$out/$mode/${block}_$mode.spice" "$net" 2>/dev/null || fail "$mode extraction, see $out/extract_$mode.log"
  hdr=$(grep -i "^\.subckt $block " "$net")
  [ "$hdr" = "$sch" ] || fail "$mode ports: '$hdr' vs schematic '$sch'"
  # W/L must be plain um (the kit models are scaled by 1u); metres would show as e-06
  grep -i "^x.*sky130_fd_pr__" "$net" | grep -qi " [wl]=[0-9.]*e-0[5-9]" && fail "$mode W/L not in um"
  nc=$(grep -ci "^c" "$net"); nr=$(grep -ci "^r" "$net"); nd=$(grep -ci "^x" "$net")
  smoke=""
  if [ -f "$root/blocks/$block/bench/smoke.spice" ]; then
    view=$([ $mode = c ] && echo pexc || echo pex)
    (cd "$root" && tclsh flow/sim.tcl "$block" smoke $view tt 1 1 0 >/dev/null)
    fig=$root/build/results/$block/$view/smoke_tt.fig
    smoke="; smoke $(awk '$1 ~ /^split/ {printf "%s=%.3f V ", $1, $2}' "$fig" 2>/dev/null)"
    grep -q '^smoke 1$' "$fig" 2>/dev/null || { echo "PEX $block: FAIL ($mode netlist does not decide correctly, see build/$block/sim/$view/smoke_tt)"; rc=1; }
  fi
  echo "PEX $block $mode: $nd devices, $nc C, $nr R$smoke($(( $(date +%s) - t0 )) s)"
done
[ $rc = 0 ] && echo "PEX $block: PASS"
exit $rc
