#!/bin/sh
# layout.sh SCRIPT.tcl OUTDIR: runs a cell's Magic script and writes OUTDIR/CELL.gds
set -eu
[ -n "${PDK_ROOT:-}" ] || { echo "layout.sh: PDK_ROOT is not set" >&2; exit 2; }
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$rc" ] || { echo "layout.sh: no magicrc at $rc" >&2; exit 2; }
mkdir -p "$2"
cell=$(basename "$1" .tcl)
out=$(cd "$2" && pwd)
script=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
log=$out/$cell.log
rm -f "$out/$cell.gds"
# Magic reports a script error and still exits 0, so the log and the GDS are checked
(cd "$out" && LAYOUT_OUT=$out magic -dnull -noconsole -rcfile "$rc" "$script" </dev/null >"$log" 2>&1) || true
if grep -q "^Error" "$log" || [ ! -s "$out/$cell.gds" ]; then
    grep "^Error\|rror" "$log" >&2 || true
    echo "layout.sh: no layout of $cell, see $log" >&2
    rm -f "$out/$cell.gds"
    exit 1
fi
