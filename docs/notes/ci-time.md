# Verification time: what CI spends, bench by bench

CI (`bash .ci/run`: build, pytest, then `signoff run` whole on signoff/pll.toml and signoff/vco.toml) has to end
within 45 minutes on 8 cores (aim 30). signoff runs one simulation a core, eight at once, the specification's
benches first and the planted faults after them (a fault reruns its row at every corner), then the next
configuration; each planted fault reruns its row with 8 / (the number of faults) cores (pll.toml has four:
two cores each). A deck is one ngspice thread, so its wall minutes on a free core are its CPU minutes; the
commands of benches model and loop run up to four ngspice at once (benches/charz.py, benches/noise.py,
PARALLEL = 4; two before the second CI run below) in one core's slot.

`.ci/run` prints its own time and, from scripts/run_times.py, the wall minutes of every run signoff made.

## Before: the clean-clone CI of commit c0e18ce (schematic vco in every PLL bench)
47.5 minutes on 8 cores (the three CI runs before it 84-104 minutes, on a shared machine): spec 31 minutes,
~234 CPU-minutes; faults 11 minutes (~36); the vco's configuration 6.
| bench | runs | CPU-minutes | note |
|---|---|---|---|
| ring | 6 (3 corners x 2 temperatures) | ~104 | 15-19 minutes a run: the critical path |
| pfdcp | 23 (3 corners, 20 samples at tt) | ~42 | |
| loop | 3 | ~34 | |
| drift | 6 | ~25 | |
| model | 3 | ~23 | two ngspice at once |
| fault bank_keeper_missing (drift at every corner) | 6 | ~20 | |
| fault bias_rh_decimal (model at every corner) | 3 | ~16 | |

## Why the extracted vco was slow
Magic writes each finger of a drawn transistor as a device of its own: the drawn vco's extraction holds 252 PSP
devices and 337 capacitors, against the schematic's 75 devices (bias 18, delay_cell 3 x 7, cap_bank 3 x 12).
A PSP device costs the same to evaluate whatever its width, so the extracted ring paid ~3.4x in devices. Fingers
that share gate, bulk, model and size and join the same two nets carry the same voltages: k of them are one
device with m = k. scripts/merge_parallel.py writes that netlist (`make extract`: `signoff extract`, then the
merge; 74 devices), and signoff/vco.toml signs off on it (key extracted; signoff checks that it matches the
schematic and holds Magic's capacitance: "682.8 fF and 2 resistors of wiring", all of it).

Scratch decks, 2026-12-23, started together on the loaded machine (load 12-15 on 8 cores, so the seconds are
long, the ratios fair): a 30 ns run of the vco with its d2s and /2 load at tt -40 C, band 0, vctrl 0.50 V.
| vco netlist | MOS devices | CPU s | wall s | f (GHz) |
|---|---|---|---|---|
| schematic with estimated wire loads | 75 | 16.2 | 25.1 | 1.5697 |
| Magic's extraction | 252 | 52.4 | 107.7 | 1.0440265473 |
| Magic's extraction, fingers merged | 74 | 17.4 | 33.4 | 1.0440265473 |

The same frequency to ten digits: merging changes no figure. The whole ring bench (tt -40 C, one run, both
started together, a development version of the deck): in 14 minutes the merged extraction had measured 11
points, the schematic 13 (the drawn ring's points run at 0.66-0.8 of the schematic's frequency, and a slower
point takes more steps at the step's 100 ps cap).

## The cuts (every row, corner, temperature end and the 20 mismatch samples kept)
- ring (benches/ring.sp): each point's frequency from 4 periods after 4 of start-up (was 8 after 4); the pfd's
  reset pulse 2.6 ns at 4 ps (was 3 ns at 2 ps). With only 2 periods of start-up the ring still ran 0.1-0.7 %
  slow (tt -40 C, bands 0-1, most at the window's top), so the start-up stays at 4. The second pass already
  runs only the bands picked at the first (their three points each, from which each target's lock vctrl at the
  other end is interpolated).
- vcoring (benches/vcoring.sp): the same 4 after 4 periods.
- drift (benches/drift.sp): the step 60 a cycle of the ring's own frequency, read from a 25 ns run (was 6 ps at
  every corner, set for fast's 2.9 GHz): at slow 125 C 70,021 time points and 181 s of CPU against 175,020 and
  373 s (both started together). The figure moves within its numerical wobble of a few ppm/us: slow -40 /
  125 C 1.34 / 4.02 ppm/us with the new step, 4.03 (CI of c0e18ce) / 1.12 (the A/B run) with 6 ps; the row's
  limit is 10, the planted fault's drift thousands. The fault bank_keeper_missing reruns this bench, so it
  falls with it.
- the drawn vco's configuration: the merged extraction (above).

## The extracted vco in the PLL's benches (development configurations, 2026-12-23)
A copy of the project whose signoff/pll.toml lists the vco as a [[cell]] with its layout (and, in the second,
the merged netlist as its extracted view; the benches model and loop with "vco" in their cells), so that
every bench that instantiates the vco runs the extracted one. Wall minutes by scripts/run_times.py; the load
is the number of ngspice processes on the 8 cores while they ran.
| bench, corner | Magic's extraction (252 devices), old deck | merged (74 devices), this deck | schematic, this deck |
|---|---|---|---|
| ring tt -40 C | 54.6 (load 13-15) | 16.9 (load 7-8) | 25.8 (load 12-15) |
| ring tt 125 C | 51.2 | 16.0 | CI |
| ring slow -40 C | 38.1, then no figures: band 0's transient at the preset found no operating point (design-notes, layout 6) | 18.6 | 13.6 (load 6-10) |
| ring slow 125 C | 62.7, no figures (the same point) | 14.9 | 11.2 |
| ring fast -40 C | 48.4 | 16.2 | 11.4 |
| ring fast 125 C | 51.4 | 16.1 | 11.6 |
| model tt | past 45 (the first re-fit, as recorded) | 13.6 wall, 11.9 CPU | 13.7 wall, 11.0 CPU (the two runs overlapping) |
| loop tt | not run | 18.8 (settle 112,905 steps, each in-lock run 13,759) | 21.3 (62,911; 13,756), an earlier hour's load |
| vcoring slow (vco.toml) | 6 runs in 6 minutes of CI before | 2.0-2.2 a run | - |
The merged extraction costs the ring and model benches about what the schematic does (1.07x CPU in the
30 ns A/B, 1.08x for bench model at tt, the ring bench's points 0.85x as many in the same time because the
drawn ring runs slower); Magic's unmerged netlist ~3x, and at slow it does not converge.

## After: clean-clone CI runs of this landing (schematic vco in every PLL bench)
First run, commit 1560169, `bash .ci/run` in a fresh clone with an empty HOME, the machine otherwise idle,
2026-12-23: green (pll SIGNOFF OPEN with only pending rows failing, 22 of 28 spec items; vco SIGNOFF PASS),
44 min 53 s from `make clean` to the end: pll's spec 1686 s, its faults 835 s, the vco's configuration
~2.5 minutes, build and pytest ~1.5. Wall minutes of each run (scripts/run_times.py, printed by the run):
| bench | runs | run-minutes | longest | before (CI of c0e18ce) |
|---|---|---|---|---|
| ring | 6 | 70.2 | 13.4 (slow -40 C) | ~104, 15-19 a run |
| pfdcp | 23 | 47.1 | 4.0 (slow; samples 1.4-2.3) | ~42 (at a superseded code and levels) |
| loop | 3 | 34.8 | 13.7 (fast) | ~34 |
| drift | 6 | 21.3 | 5.2 (fast) | ~25 |
| model (two ngspice at once) | 3 | 21.2 | 7.4 | ~23 |
| divider | 3 | 6.1 | 2.1 | |
| logic, bank | 1, 3 | 1.9 | 1.8 | |
| fault bias_rh_decimal (model at every corner, two cores) | 3 | 20.8 | 7.1 | ~16 |
| fault bank_keeper_missing (drift at every corner, two cores) | 6 | 19.2 | 4.8 | ~20 |
| faults band_search_wrong_way, bank_4x_cap_short | 1, 3 | 1.5 | 1.5 | |
| vcoring (vco.toml, merged extraction) | 6 | 10.2 | 2.0 | |
The faults took 13.9 minutes because the model fault's three corners ran two at a time, 7 minutes each, the
model bench's characterisation running its 59 ring runs one after another and its two 60-kick transients
(~2.5 minutes) beside each other only. So the charz ring runs that do not depend on each other now go side by
side (a band's five points, each estimated from the two bands before; the K_V and K_VP pairs), the kicks are
split over three transients of a third the length beside the reference (noise.py, ISF_RUNS), and PARALLEL is 4.

Second run, commit 43676c3 (the same with those changes), the same way, 2026-12-23: green (pll SIGNOFF OPEN,
22 of 28 spec items, only pending rows failing; vco SIGNOFF PASS), 41 min 1 s: pll's spec 1800 s, its faults
517 s, the vco's configuration ~1.7 minutes.
| bench | runs | run-minutes | longest |
|---|---|---|---|
| ring | 6 | 78.4 | 14.8 |
| pfdcp | 23 | 51.1 | 4.8 |
| loop | 3 | 36.2 | 14.6 |
| drift | 6 | 24.6 | 5.7 (fast, the last runs of the spec phase) |
| model (up to four ngspice at once) | 3 | 14.8 | 5.3 |
| divider, logic, bank | 7 | 9.3 | 2.5 |
| fault bias_rh_decimal | 3 | 10.5 | 3.8 |
| fault bank_keeper_missing | 6 | 16.5 | 4.0 (the faults' last) |
| vcoring (vco.toml) | 6 | 7.5 | 1.5 |
The faults fell from 13.9 to 8.6 minutes; the spec phase rose from 28.1 to 30.0, the model bench's side-by-side
runs sharing the cores with the others (the decks ran ~10 % longer), and its tail is the drift bench's two
fast runs (5.7 minutes each), which signoff starts last: the project's rows come after the specification's,
and drift after divider and bank.

## Budget (wall minutes of the whole CI on 8 cores, schematic vco)
| part | first run | second run | budget | with the extracted vco (merged; factors from the tables above) |
|---|---|---|---|---|
| build, pytest | 1.5 | 1.5 | 2 | 2 |
| pll spec (~200-230 run-minutes on 8 cores, then its tail) | 28.1 | 30.0 | 28 | ~31 (ring, model x1.1; the vco is in ring, drift, divider, loop, model) |
| pll faults | 13.9 | 8.6 | 9 | ~10 |
| vco configuration | 2.5 | 1.7 | 3 | 3 |
| total | 44.9 | 41.0 | 42 | ~46: the next step (the extracted vco in pll.toml) needs the cuts below first |
Cuts not made yet, in order of their worth: the drift row before divider and bank in signoff/pll.toml, so that
its fast runs do not start last (~3 minutes of tail); the ring bench's transient points without the pumps'
60 % of a time step (they are static there, but they load vbn and vbp as at the top level, so a deck of its own
would need their gate load); the ring's second pass (its window at the other temperature, ~1 minute a run, is
the other run's first pass); pfdcp's samples seeded from the nominal run's dt at each level.

## The drawn vco in every PLL bench: clean-clone CI of commit 554275b
`bash .ci/run` in a fresh clone with an empty HOME, 2026-12-23: 33 min 55 s from `make clean` to the end, with
every PLL bench on the drawn vco's merged extraction. pll's spec phase 1542 s (22 of 28 items, only the pending
rows failing), its faults 458 s; the run ended SIGNOFF FAIL on pll's faults (bias_rh_decimal: bench model exited
with its cold start's failure and so gave no bw_n20; the bench now keeps its other figures, next commit) and
`make signoff` stopped before signoff/vco.toml. Wall minutes (scripts/run_times.py): ring 6 runs 72.2 (longest
13.7), pfdcp 23 runs 40.8 (2.4), loop 3 runs 32.0 (12.4), model 3 runs 12.0 (4.1), divider 2.8; the fault
bank_keeper_missing (drift at every corner) 7.5. signoff/vco.toml alone, the same tree (`signoff run
signoff/vco.toml`, 2026-12-23): SIGNOFF PASS, its spec phase 303 s on a loaded machine. So the extracted vco
fits the budget: ~34 minutes with it in every bench, against 39-41 with the schematic.

After the fix (bench model keeps its figures when the cold start fails), `signoff run signoff/pll.toml --only
faults` on the tree of the commit after it, 2026-12-23: the planted bias_rh_decimal's model runs gave bw_n20
1.47 (tt), 1.24, 1.41 MHz (the other two corners), each under the row's 1.5 MHz, with the cold start's figure
left out and its reason printed (edge error at the lock flag, -173 to -453 ps); the run was still rerunning
the clean ring bench when this was written, so signoff's verdict of that run is not recorded here, and no
clean-clone CI of the fixed tree has run yet.

## Clean-clone CI of commit a675708 (the flow, the band-0 code, the metered loop)
`bash .ci/run` in a fresh clone with an empty HOME, 2026-12-23, the machine otherwise idle: green, pll SIGNOFF
PASS (every row met, every planted fault caught), vco SIGNOFF PASS, **51 min 0 s** from `make clean` to the end:
over the 45 minutes allowed (30 the aim). Wall minutes (scripts/run_times.py, printed by CI):
| bench | runs | run-minutes | longest | CI of 554275b |
|---|---|---|---|---|
| ring | 6 | 100.1 | 18.9 | 72.2 (13.7) |
| pfdcp | 23 | 56.2 | 5.3 | 40.8 (2.4) |
| loop | 3 | 45.2 | 15.7 | 32.0 (12.4) |
| drift | 6 | 25.3 | 5.6 | |
| model | 3 | 17.5 | 6.3 | 12.0 (4.1) |
| flow (new; two threads) | 1 | 12.0 | 12.0 | - |
| divider | 3 | 8.8 | 3.1 | 2.8 |
| logic | 1 | 2.8 | 2.8 | |
| fault bank_keeper_missing (drift) | 6 | 18.5 | 4.2 | 7.5 |
| fault bias_rh_decimal (model) | 3 | 12.9 | 4.6 | |
| fault band_search_wrong_way (logic) | 1 | 2.6 | 2.6 | |
| the faults' builds | 21 | 21.1 | 9.8 | |
| vcoring (vco.toml) | 6 | 11.4 | 2.5 | |
Every bench's runs took 1.3-1.4x their time in the CI of 554275b, the decks unchanged but for the pfdcp picks'
restructuring (its tt run 76 -> 82 s alone) and the loop's supply meters (no measurable CPU in a side-by-side
run). New work: bench flow, 12 minutes with two OpenROAD threads, started after the long benches by its place in
signoff/pll.toml, so it ran beside eight ngspice runs and into the tail. The cause of the general slow-down is
not isolated (the flow's threads on eight cores, or the host's speed that day). Tried: bench flow first in
signoff/pll.toml (commit 5399f8e, reverted after): its clean-clone CI (2026-12-23) was green, pll and vco SIGNOFF PASS, in 49
min 10 s; in it the ring and loop runs still started
first and the flow after them, so signoff orders the runs by the limits' rows, not by the benches' order in the
configuration, and that cut does nothing. Cuts not made: the flow on one core or its runs started early by
other means; drift's runs earlier; the ring bench's second pass. The item stays on signoff/pending (ci_time).

## The ring bench split by row family (benches/ring.sp, benches/ring_hold.sp, benches/ring_window.inc)
Before: bench ring, 6 runs (tt, slow, fast x -40 / 125 C), 117.6 run-minutes and 17.6-22.5 a run in the
clean-clone CI of 5399f8e (48 min 49 s; spec phase 2231 s), the spec phase's critical path. A run at tt -40 C
was 53 transients of 43,104 time points in ~19 minutes (~26 ms a point), each with both pumps, the pfd and
vc_preset in the deck (~60 % of a step, "The bench" in docs/notes/ring.md) though only their load on vbn
reaches the ring, and every run did a second temperature pass (band_hold).
What moved where (docs/notes/ring.md, "The ring benches split by row family"):
| bench | rows | a run does |
|---|---|---|
| ring | ring_low, ring_high, band_overlap (figures unchanged) | window at T (dc with the pumps), 24 transients at T with the pumps' load on vbn in their place |
| ring_hold (new) | preset_bracket, band_hold (ring_hold.preset_bracket_pct, ring_hold.band_hold_margin_mv) | window at T2 (dc with the pumps), preset at T (op), 8 transients at T (the bands at the preset), 6-9 at T2 (the picked bands, each from a fresh op) |
Both run at every corner and both temperatures: 12 runs in place of 6; no run does a second window and 24
more transients, and no transient carries the pumps, pfd and preset.
Runs: signoff sim of each bench at tt, slow, fast, one bench and corner at a time (two runs at once), tree
d380e2d, 2026-12-24, the machine loaded 10-14 on 8 cores by other work; wall minutes by scripts/run_times.py:
| bench | runs | run-minutes | a run | CI of 5399f8e |
|---|---|---|---|---|
| ring | 6 | 15.7 | 2.28-3.08 | 117.6 (17.6-22.5) |
| ring_hold | 6 | 14.9 | 2.11-2.73 | (in ring's runs) |
Not yet run in a clean-clone CI (eight runs on eight cores). The figures of both benches equal the committed
records within numerical noise but for two window-top points (docs/notes/ring.md). scripts/tuning_run.sh
(make plots) still checks for the ring deck's `set passes = 2` line, gone with the split, and stops there
until its checks change.

## Clean-clone CI of commit 0564598 (ring split, loop to its verdict, steady-state pfdcp, flow on one thread)
`bash .ci/run` in a fresh clone with an empty HOME (/work/ci1, HOME a new empty folder), 2026-12-24, the machine
otherwise idle: green, pll SIGNOFF PASS (28 of 28 spec items, 4 of 4 faults), vco SIGNOFF PASS, **38 min 6 s**
from `make clean` to the end (45 allowed, 30 the aim). pll's spec phase 1545 s (was 2231 in the CI of 08a2bb6),
its faults 532 s (was 497). Wall minutes (scripts/run_times.py, printed by the run):
| bench | runs | run-minutes | longest | CI of 08a2bb6 |
|---|---|---|---|---|
| ring | 6 | 16.8 | 3.4 | 117.6 (17.6-22.5 each; ring and ring_hold together then) |
| ring_hold | 6 | 13.6 | 2.5 | - |
| pfdcp | 23 | 64.0 | 4.5 | 55.5 |
| loop | 3 | 31.2 | 11.1 (slow; tt 10.1, fast 10.0) | 54.5 (15.5-19.9) |
| drift | 6 | 18.4 | 4.6 | 19.8 |
| model | 3 | 15.9 | 6.2 | 16.5 |
| flow (one thread) | 1 | 10.8 | 10.8 | 8.4 (two threads) |
| divider | 3 | 5.8 | 2.1 | 6.6 |
| logic, bank | 4 | 0.9 | 0.9 | |
| spec phase in all | 55 | 177.4 | | ~281 |
| fault bank_keeper_missing (drift) | 6 | 16.9 | 3.7 | |
| fault bias_rh_decimal (model) | 3 | 12.3 | 4.5 | |
| vcoring (vco.toml) | 6 | 10.1 | 2.3 | |
The spec phase is under its ~180 run-minute budget. Over the 10-minute bound in this run: bench loop at slow
(11.1) and tt (10.1; fast 9.96) and bench flow (10.8). Bench loop runs its settling run and the two runs in lock
side by side in one slot: in CI each is stretched by the load (settling run at tt 411.8 s of wall for 254.5 s of
CPU; the runs in lock 317-353 s), and its characterisation before them takes ~3.5 minutes. Bench flow on one
thread ran 10.7 minutes of its own clock here (9.13 in a run at load 4-8). pfdcp's three-cycle runs cost more in
CI than the estimate from iterations (64.0 against ~46 run-minutes; 55.5 for the two-cycle deck before). Not
tried yet: the characterisation of bench loop shared with the in-lock runs' start, the flow's first router
iterations, pfdcp's secant steps from the nominal run's dt. These stay on signoff/pending (ci_time).

Second clean-clone CI, commit 3228122 (the same benches; bench loop's runs side by side through one helper, the
lock plot), 2026-12-24: green, pll and vco SIGNOFF PASS, **43 min 10 s**; pll's spec phase 1717 s, its faults 613
s. Run-minutes: ring 25.3 (longest 5.2), ring_hold 13.8, pfdcp 68.3 (5.2), loop 36.2 (tt 11.7, slow 13.0, fast
11.4), flow 10.4; 257.8 run-minutes in all under build/signoff/pll (spec and faults). The same decks ran 10-50 %
longer than in the run before; the cause (the host's speed that hour, or the load) is not isolated. Runs over 10
minutes: bench loop at every corner and bench flow (pending ci_time).
