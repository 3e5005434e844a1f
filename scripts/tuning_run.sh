#!/usr/bin/env bash
# Tuning curves at tt, 27 C, for docs/plots/tuning_tt.png: the ring bench's own deck as signoff wrote it for
# tt (-40 C), run again at 27 C, with 4 more points a band over the usable window (7 in all: the window's
# ends, the preset level and 4 between the ends), in build/plots/ring_tuning/.
# Needs a finished `signoff sim signoff/pll.toml ring --corner tt` (make plots runs it first).
set -euo pipefail
# the -40 C run's folder: tt_temp_-40 from `--corner tt`, tt_temp_-40.0 from `--corner tt --at temp=-40`
src=build/signoff/pll.sim.ring/spec/ring/tt_temp_-40
[ -d "$src" ] || src=build/signoff/pll.sim.ring/spec/ring/tt_temp_-40.0
init=build/signoff/pll.sim.ring/spice
[ -f "$src/run.sp" ] && [ -f "$src/cells.spice" ] && [ -f "$init/.spiceinit" ] \
  || { echo "tuning_run: no tt ring run under build/signoff; run the ring bench at tt first" >&2; exit 1; }
out=build/plots/ring_tuning
rm -rf "$out"; mkdir -p "$out"
cp "$src/cells.spice" "$out/"
grep -Eq '^\.temp -40(\.0)?$' "$src/run.sp" && grep -q '^set nplot = 0$' "$src/run.sp" \
  || { echo "tuning_run: $src/run.sp is not the ring deck this script knows" >&2; exit 1; }
# the run's own temperature only (the ring deck has one temperature pass; the other end is bench ring_hold's)
sed -E -e 's/^\.temp -40(\.0)?$/.temp 27/' -e 's/^set nplot = 0$/set nplot = 4/' \
  "$src/run.sp" > "$out/run.sp"
(cd "$out" && SPICE_USERINIT_DIR="$PWD/../../../$init" ngspice -b run.sp > run.log 2>&1) \
  || { echo "tuning_run: ngspice failed, see $out/run.log" >&2; exit 1; }
[ -s "$out/ring_tuning.dat" ] || { echo "tuning_run: no ring_tuning.dat, see $out/run.log" >&2; exit 1; }
grep -E '^window_(lo|hi)_v' "$out/run.log"
