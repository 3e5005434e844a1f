# pll_ctrl: the logic

`rtl/` holds the logic of bioclockring in synthesisable SystemVerilog, one module a file: the reference
domain (`ref_clk`, the top's `ref`, 50 MHz) and a small `fb` domain inside the fb counter. Every flop has an
asynchronous active-low reset; there are no latches; states are named enums. `model/pll_model.sv` is the
single behavioural model that closes the logic's loops; bench `logic` (`benches/logic.py`) runs both in
Icarus Verilog. Figures below are from that bench on the model (no transistor run is involved).

## Modules

| file | what |
|---|---|
| pll_ctrl.sv | top: wires the blocks below, retimes `pfd_en` to ref's falling edge |
| startup.sv | the sequencer: PRESET -> SEARCH -> ALIGN -> ACQUIRE -> WATCH, ERROR |
| band_search.sv | binary band search MSB first, the fourth count, nearest band and the end-band check |
| fb_count.sv | counts fb edges over a window of ref cycles (ref-side FSM) |
| fb_window_counter.sv | the fb domain of the counter, clocked by fb itself |
| lock_detect.sv | lock after two good windows of 64, loss at 3 off in a window of 256 |
| pump_code.sv, pump_code_table.svh | icode from (M, band) by the generated table; pcode by band; both overridable |
| regs.sv | the register port |
| sync2.sv, reset_sync.sv, cdc_capture.sv | the synchronisers, one for each kind of crossing |

Ports of `pll_ctrl`: in `ref_clk fb rst_n reg_we reg_addr[2:0] reg_wdata[7:0]`; out `reg_rdata[7:0]`,
to the analog top `band[2:0] icode[5:0] pcode[5:0] m[3:0] preset_n pfd_en div_rst_n`, and the status pins
`lock loss error`. All outputs come from flops (`pfd_en` from a falling-edge flop, the rest rising).

## Start-up (startup.sv)
- reset -> **PRESET** for `T_PRESET` = 72 reference cycles (1.44 us): `preset_n`, `pfd_en` and `div_rst_n`
  low; M moves to the divider in the slot's second cycle, while it is held; band 4 (the first trial). The
  preset cell pulls vctrl in within 5 mV in 0.94-1.35 us (R-7), so 1.44 us leaves margin.
- **SEARCH**: divider released, vctrl still preset; band_search runs (skipped with `band_ovr`).
- **ALIGN**: 2 cycles with the divider reset at the chosen band.
- **ACQUIRE**: `preset_n` and `div_rst_n` released on a reference rising edge, so the first fb edge comes
  about one ring cycle after ref (DR-9); `pfd_en` rises on the next falling edge, half a cycle later, so
  the PFD never meets a reference or fb edge at the moment it is enabled. For the first `T_ACQ` = 34
  cycles (0.68 us, the acquire slot) the loop settles with lock_detect held off; then lock_detect runs
  (see "The acquire slot" below).
- **WATCH**: locked. A loss of lock goes back to PRESET (preset, then search again).
- **ERROR**: no band fits, or no lock within `ACQ_WINDOWS` = 12 acquire windows (~16.5 us) after the slot: vctrl preset,
  PFD off, divider reset, `error` high, until a restart.
- A restart (CTRL.start, or a valid M write) goes to PRESET from any state at once: `div_rst_n`,
  `preset_n`, `pfd_en` fall on the next edge, `lock` with them.

## fb_count (DR-2, C-1)
- The count is made by fb itself: `fb_window_counter` counts fb rising edges while the window flag,
  synchronised into fb by `sync2`, is high. `fb` is never sampled by `ref`.
- The window flag is launched from a flop on ref's falling edge and is high for exactly `len` reference
  cycles (32 in the search, 64 and 256 in the lock detector). In lock, fb's edges are near ref's rising
  edges, half a cycle away from the flag's.
- The fb domain's `busy` (high from the window's first counted edge to one fb edge after its last) comes
  back through `sync2`; the reference side reads the count (`cdc_capture`) only when it has seen `busy`
  high and then low: the count has then been still for at least one fb cycle and two reference cycles.
- Before it opens a window the reference side waits for `busy` low, so a window of a stopped fb never runs
  into the next. If `busy` does not answer within `T_OUT` = 48 reference cycles (0.96 us) after the window
  (or before it), the count is zero and `timed_out` is set; a count is never reused.
- T_OUT (RR-5): the slowest fb the search can see is the slowest band at the preset with N = 20: slow
  corner, -40 C, band 7 at 0.52 V, ~0.10 GHz at the ring (ln F interpolated between the ring bench's two
  window ends, docs/runs/ring_slow.txt), fb ~5.1 MHz, 196 ns. Four such periods and the synchronisers:
  4 x 196 + 3 x 20 = 0.84 us < 0.96 us. The fb-count bench reads a 4.6 MHz fb 571 ns after its window.
- fb domain reset: `reset_sync` on fb (asynchronous assertion, release on fb's edges). While the divider
  is held reset, fb does not run and its domain stays reset; counts then time out and read zero.

## band_search (DR-10, C-2)
- Band 0 is the fastest. A count over W = 32 cycles reads 32 when the ring runs at N f_ref, whatever N is,
  so the target is W. Each trial waits `SETTLE` = 25 cycles (0.5 us, the plan's settle budget for the bank
  and bias; the model settles at once) after the band changes.
- Trials MSB first: trial = result | bit; a count >= W keeps the bit. The result r is the slowest band with
  a count >= W; r + 1 was always a failed trial, and its count is kept.
- The fourth count, at r, decides: r + 1 when c_r x c_(r+1) > W^2 (the target nearer r + 1 in ln F), else r.
  So the target sits within half a band step of the chosen band's preset frequency, and the lock point
  near the preset (C-2: the band's margin to the window's ends is the ring's, see docs/runs).
- `error` when an end band misses by more than half the step to its neighbour in ln F, the same nearest rule
  as between bands: r = 0 with c_0 < W and W^2 c_1 > c_0^3, or r = 7 with c_7 > W and W^2 c_6 < c_7^3
  (counts saturated at 255). Bench logic's expected rule (model/tb_logic.sv, `expected_band`) is the same
  half step in ln F, on the table's exact frequencies. The test was linear in counts until 2026-12-23,
  2 |c_r - W| > |c_neighbour - c_r|: at band 0 it allowed less than half the step in ln F, at band 7 more, and
  on the drawn slow -40 C table it raised error at N = 18, where band 0 at the preset runs 1/1.19 of the
  target, inside its half step (1.20). Near the edge one edge of a count moves the test by ~1.5 / c_0 +
  0.5 / c_1 in ln F (the cube): on the first drawing's slow 125 C table at N = 20 band 0 is 3.4 % inside its
  half step and the counts 27 and 20 raise error (a superseded table, no longer run by bench logic).
- Tests: tests/test_band_search.py runs band_search alone in Icarus (model/tb_band_search.sv, self-checking,
  W 32 and SETTLE 25 as in pll_ctrl) on set counts: the search ending at band 0 and at band 7, the product
  test at 1000 / 1040 / 1024 exactly, both end tests at their edges (band 0: c_0 28 with c_1 21 fits, 22
  errs; c_0 31 with 29 / 30; the cube equal, 16 and 4, fits; c_0 = W is no miss; band 7: c_7 40 with c_6 63
  fits, 62 errs; 48 and 108 equal fits, 107 errs; c_7 = W), the trials and the fourth count against the
  rule, and a wrong expectation or a missing count failing.
- Time: four counts of ~65 cycles each (25 settle, 32 window, the answer), ~5.4 us.

## pump_code (DR-3, R-5)
- `icode = icode_nom x (20 / N) x (r_band / r_nom)`, r_b = f(b) / f(0) at a fixed vctrl: holds
  x1 N C_B(band) constant. `rtl/pump_code_table.svh` is generated by `scripts/gen_pump_code.py` (its header
  gives the command). Inputs now (`make pump-code`): icode_nom 12 at N = 20 in band 2, ratios
  1 0.715 0.545 0.439 0.369 0.315 0.275 0.244 (the drawn vco's ring runs, geometric mean over the twelve
  window-end sets of docs/runs/ring_{tt,slow,fast}.txt, scripts/band_ratios.py). The codes run 5..37.
- `pcode` by band: 63 in band 0 (parameter `PCODE_B0`), 58 in bands 1..7 (parameter `PCODE`), registered
  with icode one reference cycle after the band. Band and N cancel in the crossover |K_VP| I2 R_eff / N, but
  band 0 locks only at the slow corner's top of the range (N = 20 at slow 125 C, N = 18 and 20 on the slow
  -40 C table), where the ring runs at the lowest I_D and the proportional current, a fixed code of I_D, is
  smallest: code 58 left bw_n20 at 2.65 MHz and rj at 12.19 ps there, and 63 everywhere took bw_n20 at tt and
  both bw rows at fast over 3.5 MHz (docs/notes/bias.md, row rj, fifth attempt). Both codes take the register
  values when their override bit is set; pcode_ovr sets the code in every band. Readers of the codes: bench
  model and bench loop (benches/model.py's `rtl_pcode` reads both parameters, `pcode_of` the band's code),
  scripts/acq_slot.py (`--pcode 58 --pcode-b0 63`, the Makefile's pump-code target), scripts/pfdcp_levels.py
  (each level at its nearest lock point's band's code).

## lock_detect
Acquire: windows of 64; within +-1 of 64 is good; two good in a row is lock. Locked: windows of 256; 3 or
more off (or a timed-out count, read as zero) is loss: `lock` falls, STATUS.loss is set (sticky) and the
sequencer restarts from PRESET.

The detector counts fb edges, so it sees frequency only: a window within +-1 of 64 means the ring within
1.6% of N f_ref on average over 1.28 us, and a phase error that drifts by less than a reference cycle over
a window changes no count. It can't see the loop's phase error; 150 ps is 0.0075 of an fb cycle. That is
why the lock flag waits for the acquire slot, whose length comes from the loop's settling, not from a count.

## The acquire slot (T_ACQ)
After the release the proportional path catches the frequency within a few crossover periods, but the loop
(overdamped) then holds a phase error theta while the integral pump walks vctrl from the preset to the lock
point, and that slow mode takes microseconds. Without a slot the flag came after two windows (~3 us) with
the model's edge error at -26 to +548 ps (docs/design-notes.md, Logic). `scripts/acq_slot.py` sets the slot
from the model parameter files (tests/cases/band_table_*.txt) and the pump code table:

    theta0 = |v_preset - v_lock| T_ref / (kvp_ratio I2 R_eff)      the proportional path's balance
    tau    = kvp_ratio C1 R_eff pcode / icode                       1 / (2 pi f_z), the filter's zero
    t      = tau ln(theta0 / 100 ps)                                100 ps: 2/3 of the figure's 150 ps
    T_ACQ  = ceil(max t f_ref) - 2 W_ACQ                            the flag comes >= two windows later

|v_preset - v_lock| is bounded by what band_search.sv's own rule lets through, not taken from the table's
own lock point. With x_b = F_b(v_preset) / (N f_ref), each count reads floor or ceil of W x_b; the script
runs the search's rule (trials, the fourth count's product test, the end-band test, the counts saturated
at 255) on every reading of the table's counts to find the bands it can end in, and for each such band the
farthest target on each side that still ends there, counts one edge off the way that lets it (s > 1 the
step to the neighbour on that side at the preset):

    target below F_b, vctrl rises:  b < 7: (W x - 1)(W x / s - 1) = W^2      b = 7: W^2 (W x s + 1) = (W x - 1)^3
    target above F_b, vctrl falls:  b > 0: (W x s + 1)(W x + 1) = W^2        b = 0: W^2 (W x / s - 1) = (W x + 1)^3

Between bands this is about half the step in ln F plus one count (the rule before this one: half the
larger step plus 1/32); at the end bands the same half step from their one neighbour, plus the counts'
edge (at a 1.2 step 0.168 in ln F at band 0 and 0.143 at band 7, tests/test_acq_slot.py). Each side's ln-F move is taken to vctrl along the band's own ln-F curve
on that side of the preset (the model's interpolation), and the worse side is used. A table and M where
every reading ends in error is printed `no fit` and left out. With the constants now in use (C1 48 pF in
spice/pll.spice, pcode 58 in bands 1..7 and 63 in band 0, the icode table above, the drawn vco's six band tables
tests/cases/band_table_drawn2_*.txt from its ring runs and bench model's fit) the worst over the six tables and
M = 6..10 is the slow 125 C table at N = 18 (band 1, target above the preset side, "up"): t = 3.22 us, so
T_ACQ = ceil(3.22 us x 50 MHz) - 128 = 34 cycles (`make pump-code`, rerun 2026-12-23 with the band-0 code: its
rows, slow N = 18 and 20, take at most 2.84 us, slow 125 C N = 20 "up", so the slot stays 34; a global 63 asked
45; the earlier loop with C1 160 pF and the schematic tables needed 692 cycles, 14.1 us).
The formula was checked against the model's traces (tb_logic +trace, tt 125 C N = 20, with the earlier
constants C1 66 pF, pcode 48, icode 8, no slot): the table's own 10.3 mV move gave 4.07 ns at the release
and 100 ps 5.32 us after it, a fitted tau of 1.36 us (formula at the lock point 1.45 us). With C1 160 pF the slot
cost 14.1 us of cold start, most of the 25 us limit; with 48 pF it costs 0.68 us. It grows with tau, so with C1, and falls as the integral
code rises against the proportional one or with the fitted kvp_ratio (0.38 at tt in bench model's fit,
against the typed 0.64). `make pump-code` reprints it; rerun it when the band tables or the pump codes
change, and set `T_ACQ` in rtl/pll_ctrl.sv to its answer. Tests: tests/test_acq_slot.py (the rule on set
counts: the product test at 1040 / 1014 and 1023, a count of exactly W, both end tests at their edge; every
reading of a near tie; the limits' known answers; the slot of a straight-line table, 24.61 mV, 8.984 us,
322 cycles; the worst in both orders; a no-fit set fails; garbled, missing or mixed-f_ref input fails; the
band-0 code: twice the code doubles tau and halves theta0 in band 0 and leaves band 4 alone, both ways round).

## Register port (regs.sv)
Synchronous to `ref_clk`; the host writes from the third reference edge after `rst_n` rises (the
reference domain leaves reset through `reset_sync`); reads are combinational from registered values.

| addr | name | access | bits |
|---|---|---|---|
| 0 | CTRL | rw | [0] start (write 1: restart; reads 0); [1] band_ovr; [2] icode_ovr; [3] pcode_ovr |
| 1 | MDIV | rw | [3:0] M (reset 10). 6..10: taken; lock clears, the divider is held reset while M changes, start-up runs again from PRESET (C-3). Other values: refused, nothing changes but STATUS.m_refused |
| 2 | BAND | rw | [2:0] band used with band_ovr (no search) |
| 3 | ICODE | rw | [5:0] integral code used with icode_ovr |
| 4 | PCODE | rw | [5:0] proportional code used with pcode_ovr |
| 5 | STATUS | r, w1c | [0] lock; [1] loss (sticky); [2] error; [3] m_refused (sticky); [6:4] state (0 preset, 1 search, 2 align, 3 acquire, 4 watch, 5 error). Write 1 to bit 1 or 3 to clear it |
| 6 | RESULT | r | [2:0] band in use; [7] the last search found no band |
| 7 | CODES | r | [5:0] icode in use |

## Clock-domain crossings
| from -> to | signal | scheme | module |
|---|---|---|---|
| rst_n -> ref | reset | asynchronous assertion, synchronous release | reset_sync |
| rst_n -> fb | reset | the same, on fb | reset_sync (in fb_count) |
| ref -> fb | window flag | two-flop level synchroniser (flag held >= 32 cycles) | sync2 |
| fb -> ref | busy | two-flop level synchroniser | sync2 |
| fb -> ref | count[10:0] | qualified capture on the synchronised busy's fall | cdc_capture |

## The model (model/pll_model.sv)
Event driven: an event is an input change, a PFD reset, an fb edge, or a 2 ns tick. Between events each
current is constant and every state moves by its closed form: vctrl (C1, with the preset's pull towards
v_preset with tau_preset), v_prop on R_eff || C2, and the ring's phase, the exact integral of
F(vctrl0) + K_V (vctrl - vctrl0) + K_VP v_prop, re-linearised at each event; fb edges are found by Newton
on that integral inside each interval (an edge beyond it is looked for in the next). The ring table is ln F interpolated in vctrl between a band's points. Tristate PFD: up on
ref, dn on fb, both cleared t_reset after the second; up sinks, dn sources, icode x iunit into C1 and
pcode x iunit into R_eff || C2. Divider: its release puts the first fb edge on the ring's next cycle; M is
latched at each fb rising edge. Assertions: vctrl inside 0..vdd, the ring's frequency positive, no fb edge
lost, M 6..10 at each reload, and band, codes, M and preset_n known while the PFD or divider runs.
It reads the model parameter file (+params=PATH); a missing, repeated, unknown or garbled item, a band
with fewer than two points or points out of order stop the run.

`model/run_model.py` runs the model for the other benches. Its `cold_start_us(params, m, workdir)` (bench
model's cold_start row, worst over M = 6..10) is the time from reset to the lock flag, given only when the
model's edge error at the flag (the first fb edge after it, against its reference edge) is within 150 ps
either way; over that, or with no edge error read, or with a failed check of the cold case, it raises with
the error and no figure is printed. tests/test_run_model.py: known good (tt -40 C, N = 20: within 50 ps),
known bad (the same table with C1 five times larger, so the slow mode is five times slower: -673 ps at the
flag, raises), and the bound at +-149 / +-151 ps, NaN and no edge.

## Bench `logic` and its figures
`python3 benches/logic.py` (signoff: `signoff sim signoff/pll.toml logic`, no corners; two runs at a time).
Band tables: the present loop's only, the drawn vco's six, band_table_drawn2_*.txt (its ring runs
docs/runs/ring_{tt,slow,fast}.txt and bench model's fit at each corner, C1 43-53 pF by corner;
tests/cases/README.md). Cold starts at every N = 12..20 on each, every check counted: the band, lock within
25 us, the edge error at the lock flag within 150 ps, lock held, the ring at N f_ref. A table whose C1 is above
100 pF (the superseded C1 160 pF loop) stops the bench with no figure. The no-fit, late-count and end-band
tables are made by the bench from the drawn vco's tables in its work folder: every band a quarter of tt -40 C
(no fit, N = 20 and 12); band 4 at 0.70 GHz at the preset (late count); slow -40 C scaled so that 1.0 GHz lies
beyond band 0 by half its step to band 1 plus 0.10 in ln F (N = 20: error) or by a quarter of the step (lock in
band 0); fast 125 C scaled likewise for 0.6 GHz beyond band 7 (N = 12). Until 2026-12-23 the bench also ran
the schematic ring's six tables and the first drawing's six, both with C1 160 pF, whose slow mode outlasts
the 0.68 us acquire slot: their lock flags came with edge errors up to 2.2 ns, and a run that locked and
failed only that check was listed, not counted, so lock quality was judged on 6 of 18 tables. Those twelve
are dropped from the bench (their files stay as inputs of tests/test_run_model.py and scripts/band_tables.py);
their no-fit presets, which exercised the end tests, are replaced by the end-band tables above.

Run of 2026-12-23 (`signoff sim signoff/pll.toml logic --out build/h4/logic2` on the tree at b090fb4, rtl/ and
model/ as committed; model with the logic; 1.7 minutes wall, 1.8 minutes CPU): `failures = 0` over 44 runs and
498 checks, 30 of 30 cold starts locked, 0 listed misses, `x_outputs = 0` of 178 bits sampled; the end-band runs: band 0 too slow and band 7 too fast
raise error (NOFIT, error=1), the quarter-step tables lock in band 0 (edge error 0.8 ps) and band 7 (-4.1 ps).
The drawn vco's tables give the figures below, unchanged at the table's digits from the run of the tree at
50c6b08 (which ran the twelve old tables as well):

| table (drawn vco) | band chosen at N = 12 / 14 / 16 / 18 / 20 | lock from reset (us) | max \|edge error\| at the flag (ps) | lock vctrl (V) |
|---|---|---|---|---|
| tt -40 C | 3 / 2 / 2 / 1 / 1 | 10.58-10.64 | 3.2 | 0.455-0.484 |
| tt 125 C | 4 / 3 / 2 / 2 / 1 | 10.58-10.62 | 4.2 | 0.481-0.513 |
| slow -40 C | 2 / 1 / 1 / 0 / 0 | 10.66-10.74 | 4.3 | 0.376-0.421 |
| slow 125 C | 2 / 2 / 1 / 1 / 0 | 10.64-10.70 | 11.9 | 0.394-0.449 |
| fast -40 C | 5 / 4 / 3 / 3 / 2 | 10.58-10.64 | 2.6 | 0.530-0.555 |
| fast 125 C | 6 / 5 / 4 / 3 / 3 | 10.54-10.62 | 3.4 | 0.558-0.584 |

- Lock: preset 1.44 us, search ~5.4 us with its 0.5 us settles, the acquire slot 0.68 us, two windows of 64
  and their counts ~3 us: 10.54-10.74 us from reset on the drawn vco's tables, every corner and N = 12..20,
  within the 25 us limit by 14 us. The cold case judges the edge error at the flag (within 150 ps). The 150 ps
  at the flag is not the transistor lock verdict (80 ps, R-4): that is bench `loop`'s.
- Listed misses: a cold start that a table says can't lock at its preset (no band fits) is listed with its
  reason when the logic raises error there, and counts otherwise (benches/logic.py, LISTED_MISSES and
  LISTED_ERRORS, tests/test_logic_listing.py). On the present loop's tables none is listed.
- docs/plots/cold_start_tt_125.png: the model's edge error from reset's release to lock on the drawn vco's tt
  125 C table at N = 20 (`python3 scripts/plot_cold_start.py tests/cases/band_table_drawn2_tt_125.txt 10
  docs/plots/cold_start_tt_125.png`, 2026-12-23, T_ACQ 34): the loop released at 6.94 us, about -5.4 ns just
  after it, inside +-150 ps before 9 us, the flag at 10.56 us (the bench's run: -4.0 ps there).
- Other cases, all passing: counts at 0.8, 1.0, 1.2 x f_ref and in phase (exactly W); 35 MHz and 4.6 MHz;
  fb stopped, back, and stopping inside a window; every count in the closed-loop runs against the fb edges
  its window held; M writes 20 -> 12 and 12 -> 20 while locked; M = 5, 11, 15, 0 refused; fb stopped while
  locked (zero count, loss, restart, lock again); band and codes from the registers (no search, lock at
  N = 12 in band 2, and at N = 20 in band 0 on the slow 125 C table, the register's pcode in place of
  PCODE_B0); the no-fit table (error, parked, then CTRL.start clears it); the late count (22).
- Planted fault `band_search_wrong_way` (tests/faults/): `patch -p1` applies (hunk at line 114, offset 7);
  on a scratch copy with it applied the bench reports `failures = 70` (`signoff sim signoff/pll.toml logic`
  on a worktree of commit 0bd5620 with the patch, 2026-12-23; row logic_bench missed, reset_x met; 190 with the
  twelve old tables, on a copy of 8c1fd6f). tests/test_band_search.py fails 23 of its 24 tests there.
- The model: on the drawn slow 125 C table (band 1 near the preset, |K_VP| I2 R_eff above F) the model's
  "fb edge predicted" assertion failed at every cycle of a down pulse at N = 12 and 16 (1572 and 106 times):
  its Newton search for the next fb edge extrapolated the pulse's proportional current past the interval's
  end, where the linear frequency falls below zero. It now looks for the edge inside the interval only
  (model/pll_model.sv, time_to_gain); the other tables' runs are unchanged to the printed digit
  (tests/test_run_model.py, test_cold_start_steep_ring_no_false_assertion).

Other tools: Verilator 5.046 (`verilator --binary --timing`, by hand, not in the bench) ran tb_logic's
cold case on the tt -40 C table at N = 20 before the acquire slot, with SETTLE then 8 cycles: lock at
8.597 us as in Icarus, edge error -161.8 ps (Icarus -162.7 ps); not rerun with the slot. `verilator --lint-only -Wall` on rtl/ warns only of the two output pins left open on purpose
(regs.m_refused, read through STATUS; fb_count.timed_out, a timed-out count reads zero). Yosys
(read_slang, synth) builds pll_ctrl with no latch and `check -assert` clean: 1541 generic cells, 212 flops
(with the slot's 10-bit counter and done flag; run of 2026-12-21, T_ACQ 293; not rerun at 677).

The logic's layout: pll_ctrl through the kit's OpenROAD flow, bench `flow` (flow/flow.py, docs/notes/flow.md).
The model against the transistors: bench `loop`'s row model_agree (README).
