#!/usr/bin/env bash
# usage: layout/magic.sh CELL [SIZING_JSON]
set -euo pipefail
cell=$1
sizing=${2:-build/sizing/bandgap.json}
root=$(pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$rc" ] || { echo "magic.sh: no magicrc at $rc" >&2; exit 1; }
mkdir -p build/layout/$cell build/gds build/lef build/mag
# magic exits 0 after a script error, so a view left from an earlier run must not pass for a new one
rm -f build/gds/$cell.gds build/lef/$cell.lef

# magic writes .ext files beside the cells it reads, so it runs inside build/
cd build/layout/$cell
export KAYGAP_ROOT=$root KAYGAP_SIZING=$root/$sizing KAYGAP_CELL=$cell
magic -dnull -noconsole -rcfile "$rc" "$root/layout/$cell.tcl" </dev/null > magic.log 2>&1 || {
  tail -30 magic.log >&2; echo "magic.sh: magic failed on $cell" >&2; exit 1; }
for f in "$root/build/gds/$cell.gds" "$root/build/lef/$cell.lef"; do
  [ -s "$f" ] || { tail -30 magic.log >&2; echo "magic.sh: $f was not written" >&2; exit 1; }
done
