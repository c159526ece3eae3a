#!/bin/bash
# Netlist a block's xschem schematic in batch.
# usage: flow/netlist.sh BLOCK lvs|sim OUTDIR [SIZING.tcl]
# The sizing file (default build/sizing/BLOCK.tcl) sets ::comp(...) etc.; the schematic reads it by tcleval.
set -e
here=$(cd "$(dirname "$0")" && pwd); . "$here/kit.sh"; kit_check "netlist $1"
block=$1; mode=$2; out=$3; sizing=${4:-build/sizing/$block.tcl}
sch=blocks/$block/$block.sch
[ -f "$sch" ] || { echo "netlist: no $sch"; exit 2; }
mkdir -p "$out"
tcl="set top_is_subckt 1;"
[ "$mode" = lvs ] && tcl="set lvs_netlist 1;"
if [ -f "$sizing" ]; then tcl="$tcl source [file normalize $sizing];"; fi
xschem -n -s -q -x --rcfile "$KIT/libs.tech/xschem/xschemrc" --tcl "$tcl" -o "$out" "$sch" >"$out/xschem_$mode.log" 2>&1 || true
if grep -q "IS MISSING\|ERROR\|can't read" "$out/xschem_$mode.log" || [ ! -s "$out/$block.spice" ]; then
  cat "$out/xschem_$mode.log"; echo "netlist: FAIL $block ($mode)"; exit 1
fi
mv "$out/$block.spice" "$out/${block}_$mode.spice"
echo "netlist: $out/${block}_$mode.spice"
