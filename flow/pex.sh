#!/bin/bash
# Parasitic extraction of a block: build/BLOCK/pex/BLOCK_c.spice (C) and BLOCK_rc.spice (RC),
# each a .subckt BLOCK with the schematic's port order, then a smoke test in ngspice.
# usage: flow/pex.sh BLOCK [LAYDIR]     (run folder build/BLOCK/pex, or LAYDIR/../pex)
# The smoke test is the comparator's: 1.8 V, clk 100 MHz, +/-10 mV at 0.9 V common mode.
here=$(cd "$(dirname "$0")" && pwd); . "$here/kit.sh"; kit_check "pex $1"
block=$1; root=$(cd "$here/.." && pwd)
lay=$(cd "${2:-$root/build/$block/layout}" 2>/dev/null && pwd) || { echo "PEX $block: FAIL (no layout folder)"; exit 2; }
out=$root/build/$block/pex; [ -n "$2" ] && out=$lay/../pex
rm -rf "$out"; mkdir -p "$out"; out=$(cd "$out" && pwd)
fail() { echo "PEX $block: FAIL ($1)"; exit 1; }
[ -f "$lay/$block.mag" ] || fail "no $block.mag in $lay"
sch=$(cd "$root" && "$here/netlist.sh" "$block" lvs "$out" ${AVESAR_SIZING:-} >/dev/null && grep -i "^\.subckt $block " "$out/${block}_lvs.spice") \
  || fail "schematic netlist"
tb() { cat <<TB
* Smoke test of an extracted comparator: one decision each way, clk high = evaluate.
.lib $1 tt
.include $2
Vdd avdd 0 1.8
Vss avss 0 0
Vclk clk 0 pulse(0 1.8 1n 50p 50p 4n 10n)
* +10 mV during the first clock period, -10 mV during the second
Vp vinp 0 pwl(0 0.905 10n 0.905 10.1n 0.895)
Vn vinn 0 pwl(0 0.895 10n 0.895 10.1n 0.905)
X1 vinp vinn clk outp outn avdd avss comparator
Cl1 outp 0 5f
Cl2 outn 0 5f
.tran 10p 16n
.meas tran p1 find v(outp) at=4.5n
.meas tran n1 find v(outn) at=4.5n
.meas tran p2 find v(outp) at=14.5n
.meas tran n2 find v(outn) at=14.5n
.end
TB
}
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
  [ "$block" = comparator ] || { echo "PEX $block $mode: $nd devices, $nc C, $nr R (no smoke test)"; continue; }
  tb "$KIT/libs.tech/combined/sky130.lib.spice" "$net" >"$out/tb_$mode.spice"
  cp "$KIT/libs.tech/combined/spinit" "$out/.spiceinit"
  (cd "$out" && ngspice -b "tb_$mode.spice" >"tb_$mode.log" 2>&1)
  m() { awk -v k="$1" '$1==k && $2=="=" {print $3}' "$out/tb_$mode.log"; }
  d1=$(awk -v a="$(m p1)" -v b="$(m n1)" 'BEGIN{if (a!="" && b!="") printf "%.3f", a-b}')
  d2=$(awk -v a="$(m p2)" -v b="$(m n2)" 'BEGIN{if (a!="" && b!="") printf "%.3f", a-b}')
  ok=$(awk -v a="$d1" -v b="$d2" 'BEGIN{print (a!="" && b!="" && a>1.2 && b<-1.2) ? 1 : 0}')
  echo "PEX $block $mode: $nd devices, $nc C, $nr R; +10mV -> outp-outn=${d1:-?} V, -10mV -> ${d2:-?} V ($(( $(date +%s) - t0 )) s)"
  [ "$ok" = 1 ] || { echo "PEX $block: FAIL ($mode netlist does not decide correctly, see $out/tb_$mode.log)"; rc=1; }
done
[ $rc = 0 ] && echo "PEX $block: PASS"
exit $rc
