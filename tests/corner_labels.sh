#!/bin/bash
# The corner names in flow/corners.tcl follow the kit's sections; check what they mean.
# the kit through the one kit check (flow/kit.tcl): its folder, or its nokit line and exit 3
KIT=$(echo 'source flow/kit.tcl; kit::need corner_labels; puts $kit::dir' | tclsh) || { echo "$KIT"; exit 3; }
d=build/tests/corners; mkdir -p $d; cp $KIT/libs.tech/combined/spinit $d/.spiceinit
for c in tt sf fs; do
  sed "s#@LIB@#$KIT/libs.tech/combined/sky130.lib.spice#; s#@SECTION@#$c#" tests/cases/corner_check.spice > $d/$c.spice
  (cd $d && ngspice -b $c.spice 2>&1 | awk '/^FIG/ {printf "%s ", $3}'); echo
done > $d/currents.txt
cat $d/currents.txt
awk 'NR==1 {n0=$1; p0=$2} NR==2 {sfn=$1>n0; sfp=$2<p0} NR==3 {fsn=$1<n0; fsp=$2>p0}
     END {ok = sfn && sfp && fsn && fsp; print (ok ? "corners: sf = fast nfet / slow pfet, fs the reverse" : "corners: labels do not hold"); exit !ok}' $d/currents.txt
