#!/bin/bash
# The one set-up step: checks the tools this project runs and installs what the registries serve.
# Tools of the kind of machine (ngspice, xschem, magic, netgen, klayout, the sky130A kit) are
# expected in place; numpy comes from PyPI and gnuplot (the mismatch plots) from Debian if missing.
missing=0
for t in tclsh ngspice xschem magic netgen klayout python3 make; do
  command -v $t >/dev/null || { echo "deps: missing $t"; missing=1; }
done
python3 -c 'import numpy' 2>/dev/null || python3 -m pip install -q numpy || missing=1
if ! command -v gnuplot >/dev/null; then
  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; } >/dev/null 2>&1
  command -v gnuplot >/dev/null || { echo "deps: gnuplot-nox did not install"; missing=1; }
fi
[ $missing = 0 ] || { echo "deps: FAIL"; exit 1; }
