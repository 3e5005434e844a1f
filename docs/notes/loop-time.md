# Bench loop and bench flow: their CI time

CI must end within 45 minutes on 8 cores (aim 30), no simulation run over 10 minutes. In the last clean-clone
CI before this change (48 min 49 s) bench loop's three runs took 15.5-19.9 minutes each (54.5 run-minutes), the
settling run the largest part (98,430 time steps at tt in the run before the change below, each run started in
lock ~13,760), and bench flow 8.4 minutes on two OpenROAD threads. This note says what changed in
benches/loop.py and flow/flow.py and what the runs gave.

## Bench loop (benches/loop.py)
1. The settling run ends at its own lock verdict. It ran to 1.3 x the model's own time to its lock verdict.
   Now ngspice runs it through its pipe (`ngspice -p`, class PausedRun): `stop when time > t` pauses the
   transient at each reference source's falling edge (half a cycle from the rising edges the verdict pairs)
   every 2 reference cycles (SETTLE_CHUNK_CYCLES), from the model's lock time on (the first edge of the model's
   locked tail); at each pause the record so far (v(ref), v(fb)) is written and judged by the same code as the
   final verdict (settle_verdict: pllmeas.lock.judge, 80 ps, under 1 ps a cycle, 100 ppm over the last 20
   reference cycles, unchanged); the run ends at the first pause where the verdict holds, or at 1.3 x the
   model's verdict time, where an unlocked record fails the bench as before. The whole record is then written
   and judged again. model_agree still compares the model's edge errors with the run's over the cycles both
   hold, which are now every cycle of the model's settling (to its lock time) and of the run's (through its
   verdict); the run's cycles past its verdict, which the old run held, are not simulated. A `stop when` puts
   a time point at the pause; the pauses sit on the reference source's own breakpoints. Each pause prints
   settle_pause_K_us and settle_pause_K_locked; the run prints settle_time_steps, settle_run_wall_s and
   settle_run_cpu_s (ngspice's CPU from /proc just before it quits).
2. The two runs started in lock run beside the settling run. They read nothing from it (only the preset
   voltage, the phase run's first fb edge and the reference buffer's delay), so they start when the model's
   characterisation ends and are joined after the settling run; their lines print after its lines. Each is
   still ten reference cycles on transistors (the specification's split), each measures what the rows read:
   count and correction sign (both), spur and power over the last 8 cycles (the lag run). Their pre-roll (the
   ring's start from the kick to the first reference edge, ~61 ns of each ~271 ns run, ~23 % of its steps)
   stays: the phase run that places the first fb edge has the same start.
3. The first two open-loop points of the whole deck (50 ns each) run side by side; the second's side (V_STEP
   up or down) is taken from the band's ring-only run at the preset level (deck_to_ring_ratio 1.0001 at tt),
   where it was taken from the first point's result. The same decks as before at tt, slow and fast.
4. The PFD's reset-pulse runs (charz.pfd_timing; only the model's characterisation reads them) run beside
   the preset and band runs, where they ran before them.

Unit tests: tests/test_lock_chunks.py (pause times on the reference's falls; the verdict of a planted record
served chunk by chunk through loop.read_chunk: a ring-down whose verdict would first hold at edge 74 but with a
2 ps step at edge 70 ends at edge 90 and at no earlier pause, with the step up or down; not before t_min;
never locked runs to the cap; a truncated, missing, non-numeric, short or shrunk chunk fails; PausedRun on a
small ngspice deck of PWL edges: ends at edge 90 with the planted errors read back, runs to its end, fails on
an ngspice error between pauses).

## Runs
Each `signoff sim signoff/pll.toml loop --corner C --out build/h3/RUN` on a machine shared with other work
(load 7-19 on 8 cores while they ran), 2026-12-23/24; schematic blocks with the drawn vco's merged extraction.
Run-minutes by scripts/run_times.py. The trees carried other work, committed and not (the ring bench, the
pfdcp deck and scripts), none of it in this bench's netlist: xschem/cp.sch is the same file (blob f53f48a) in
every run's commit. The rows at 18a21ff and e85ddea ran the settling run to the model's verdict time at
least (the first rule, replaced in 6fe34f0 by the model's lock time).
| run | tree (git describe; benches/loop.py of commit) | run-minutes | settle: end (us from the step) | time steps | wall / CPU s | runs in lock: steps, wall s |
|---|---|---|---|---|---|---|
| tt before (tt_before) | 85ac692 | 12.4 | 1.846 (1.3 x model verdict 1.420) | 98,430 | 350 / - | 13,754 / 13,764; 247 / 258, after the settling run |
| tt (tt) | 18a21ff-dirty | 11.1 | 1.430 (model verdict) | 77,372 | 411 / 274 | the same steps; 309 / 305, beside it (load up to 19) |
| slow (slow) | e85ddea-dirty | 10.2 | 1.490 (model verdict) | 80,412 | 334 / 270 | 13,777 / 13,787; 240 / 251 |
| fast (fast_fail) | ed0951c-dirty | failed at its first pause (below) | - | - | - | - |
| tt (tt2) | 0b53ac3-dirty | 8.7 | 1.270 (own verdict, 7 pauses) | 69,300 | 370 / 257 | 13,754 / 13,764; 304 / 302 |
| slow (slow2) | 1bd1499-dirty; 0b53ac3 | 10.9 | 1.410 (own verdict, 9 pauses) | 76,391 | 411 / 275 | 13,777 / 13,787; 342 / 333 |
| fast (fast2) | eb56367-dirty; 0b53ac3 | 6.6 | 1.290 (own verdict, 8 pauses) | 70,314 | 278 / 214 | 13,878 / 13,887; 217 / 199 |
| tt (tt3) | e621b4e-dirty; 3317fff | 5.2 (load 5-7) | 1.270 (own verdict, 7 pauses) | 69,300 | 216 / 213 | 13,754 / 13,764; 139 / 141 |
| slow (slow3) | 8931099-dirty; 3317fff | 8.3 (load 6-7) | 1.410 (own verdict, 9 pauses) | 76,391 | 289 / 286 | 13,777 / 13,787; 161 / 156 |

Figures (rows: locked lock_tt/lock_corners, spur_dbc, power_mw at tt, model_error_pct; lock_us):
| run | locked | lock_us | spur_dbc | power_mw | model_error_pct | model cycles compared |
|---|---|---|---|---|---|---|
| tt before | 1 | 0.8400 | -60.95 | 7.0935 | 2.696 | 93 |
| tt (tt2, tt3) | 1 | 0.8400 | -60.95 | 7.0935 | 2.696 | 64 |
| slow (slow, model verdict) | 1 | 0.9800 | -61.27 | 4.6492 | 2.787 | 75 |
| slow (slow2, slow3) | 1 | 0.9800 | -61.27 | 4.6492 | 2.787 | 71 |
| fast (fast2) | 1 | 0.8600 | -61.34 | 9.2084 | 2.868 | 65 |
The largest model-to-transistor difference lies in the first cycles after the step (edge 5 at tt, 6 at slow:
27-28 ps of the 1 ns peak), so the shorter record leaves model_error_pct as it was. lock_us is the first edge
of the locked tail; no cycle past the verdict moved it at tt. The last window's figures move with the window
(tt: largest error 6.7 ps and step 0.21 ps over edges 72-92 of the old run, 21.6 ps and 0.84 ps over edges
43-63 of the new one, both within 80 ps and 1 ps).
Ending at the first pause where the verdict holds judges the first window that passes, which holds the end of
the loop's settling: its largest step is 0.84 (tt), 0.95 (slow) and 0.80 ps (fast) against the bound of 1 ps
(errors 21.6, 24.2, 19.6 ps against 80 ps; output period 30, 28, 18 ppm against 100), where the old run's
later window at tt had 0.21 ps, 6.7 ps and 7 ppm. The verdict is the one the rows define, reached; these runs
do not show it with margin on the step.

Where a run's wall time goes (tt3, the final bench on a lightly loaded machine): the PFD's runs (14 s) beside
the preset and the band runs (9 s); the two open-loop points 29 s side by side (88 + 42 s one after the other
in the tt run at load ~10); the phase run 40 s; the model and settle_phase 21 s; the settling run 216 s (213 s
of CPU), the runs in lock beside it (140 s each). The settling run is the critical path: 69,300 steps at the
20 ps step cap, ~3.1 ms of CPU a step. The same bench took 8.7 minutes at load ~10 (tt2); slow, with two phase runs and
3.7 ms of CPU a settling step, 8.3 minutes at load 6-7 (slow3) and 10.9 at load 9-11 (slow2): on a loaded
machine a run is still near 10 minutes. The next cut is the
settling run's step: the cap (20 ps, set where 50 ps gave 3-5 ps a cycle of edge noise) binds almost
everywhere, ~1000 steps a reference cycle for a behavioural ring at 50 MHz; not tried here.

The fast run on ed0951c failed: "settle_chunk.txt: the record ends at 1.509014e-06 s, before the pause at
1.509014e-06 s". The pause went to ngspice with 13 digits, and ngspice's last point lay 3e-19 s past that
number but under the float the bench compared with. Fix (0b53ac3): the pause sent with 17 digits, the record
read as reaching its pause within 1 fs (PAUSE_TOL_S; test test_read_chunk_at_the_pause_itself).

## Bench flow on one OpenROAD thread (flow/flow.py)
CORES = "1" (NUM_CORES of the stock flow; the timing runs were already one thread); flow_threads is printed.
Run: `signoff sim signoff/pll.toml flow --out build/h3/flow`, tree 77d6359-dirty (flow/flow.py as committed in
18a21ff), 2026-12-23,
beside the loop run and other work (load 9-19). The figures are the same as the CI of a675708's on two
threads, to the last digit: route_violations 0, setup slack 0.2534 / 1.6397 ns and hold slack 0.235 / 0.0711
ns (slow / fast), check_setup_warnings 0, antenna_nets 0, 2887 cells, 37,652 um2 of cells in a 104,564 um2
core. flow_minutes 12.68 (run_times 12.7): detailed routing 632 s of it (20 iterations, DRT CPU 7 min 40 s),
global routing 44 s, the rest ~40 s. The router's first four iterations took 5.7 minutes of CPU (1074, 455,
403, 18 violations after them); iterations 4-19 (1.9 minutes of CPU, 3.2 of wall) clear a single Metal3
spacing violation between VDD and the ref_clk pin at the die's left edge (x 1.06-1.36 um, y 317.2 um).
A trial with the left and right pins on Metal5 (IO_PLACER_H, a scratch copy of flow/, not kept) moved the
same violation to Metal5 and took as many iterations (setup slack 0.2562 / 1.6408 ns, hold unchanged; 17
minutes under a heavier load). So the flow on one thread is about 9 minutes of CPU; on two threads it took
8.4 minutes of wall in CI. With the pins off the left and right edges (PLACE_PINS_ARGS -exclude left:* -exclude
right:*, flow/config.mk, commit af9efb4) the router ends at iteration 3 with 0 violations: flow_minutes 9.13
(build/h7/run1, 2026-12-24, load 4-8; docs/notes/flow.md).

The settling run's stop, later: it ends where the verdict holds at two successive pauses (SETTLE_HOLD_PAUSES),
not at the first that passes, so that the verdict's window is shown to hold: at tt 8 pauses, run 1.3099 us, the
last window's largest step 0.741 ps against the 1 ps bound (0.84 at the first passing pause), 71,324 steps, 5.7
run-minutes (`signoff sim signoff/pll.toml loop --corner tt --out build/me/loop_tt`, tree 2876b3f-dirty (benches/loop.py and its test as committed in 917c1cb),
2026-12-24, load ~3-6); figures unchanged (power 7.0935 mW, model_agree 2.696 %).

## Not run
A clean-clone CI with these changes; the loop at slow and fast before the change (CI's figures stand for it);
the flow on one thread on an idle machine.
