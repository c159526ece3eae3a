# Sourced by every flow step. Fails with `nokit` when the process kit is absent.
: "${PDK_ROOT:=/opt/pdk}"
: "${PDK:=sky130A}"
export PDK_ROOT PDK
KIT="$PDK_ROOT/$PDK"
kit_check() {
  # $1: name of the test or step asking
  for f in "$KIT/libs.tech/combined/sky130.lib.spice" "$KIT/libs.tech/magic/$PDK.magicrc" \
           "$KIT/libs.tech/netgen/${PDK}_setup.tcl" "$KIT/libs.tech/xschem/xschemrc" \
           "$KIT/libs.tech/klayout/drc/${PDK}_mr.drc"; do
    if [ ! -f "$f" ]; then
      echo "nokit: $1 (missing $f)"
      exit 3
    fi
  done
}
