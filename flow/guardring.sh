#!/bin/bash
# Guard-ring rule check of a block's GDS (flow/guardring.py).  Also called by flow/drc.sh
# for blocks that have a blocks/BLOCK/guardring marker file.
# usage: flow/guardring.sh BLOCK [LAYDIR]
here=$(cd "$(dirname "$0")" && pwd); . "$here/kit.sh"; kit_check "guardring $1"
block=$1; root=$(cd "$here/.." && pwd)
gds=${2:-$root/build/$block/layout}/$block.gds
[ -f "$gds" ] || { echo "guardring $block: FAIL (no $gds)"; exit 2; }
"${PYTHON_EXE:-python3}" "$here/guardring.py" "$gds" "$block"
