#!/usr/bin/env bash
# Netlist one xschem leaf cell to build/netlist/CELL.spice as a .subckt with its ports.
# Usage: scripts/netlist.sh xschem/CELL.sch
set -euo pipefail
sch=$1
cell=$(basename "$sch" .sch)
: "${PDK_ROOT:?PDK_ROOT is not set: the IHP SG13G2 kit is needed to netlist $sch}"
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
[ -f "$rc" ] || { echo "netlist: kit xschemrc not found at $rc" >&2; exit 1; }
command -v xschem >/dev/null || { echo "netlist: xschem is not installed" >&2; exit 1; }
mkdir -p build/netlist "${HOME:-/tmp}/.xschem"
out=build/netlist/$cell.spice
rm -f "$out"
PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile "$rc" --tcl 'set top_is_subckt 1; set undo_type memory' \
  -o "$PWD/build/netlist" -N "$cell.spice" "$sch" >/dev/null 2>build/netlist/$cell.log || true
# xschem exits 0 on some failures: judge the file itself
grep -q "^\.subckt $cell " "$out" 2>/dev/null || { echo "netlist: no .subckt $cell in $out (see build/netlist/$cell.log)" >&2; exit 1; }
grep -q "^\.ends" "$out" || { echo "netlist: $out is cut off" >&2; exit 1; }
echo "netlist: $out"
