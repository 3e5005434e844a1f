# Mutations of the bench code no test reached, and the tests that catch them

Each mutation was applied once by hand to a scratch copy of the project (2026-12-23, the working tree committed as 82ff428,
with the new tests), and the whole pytest run there; no mutation is in the product. "Old tests" are the
tests before the new ones. Line numbers are those of that copy.

| # | mutation | file:line | new test that fails | old tests |
|---|---|---|---|---|
| 1 | pump duty halved | benches/noise.py:293 | test_rj_assembly::test_pump_terms_known_numbers | pass (miss) |
| 2 | C2 used where C1 belongs | benches/noise.py:283 | test_filter_impedances_known_numbers, test_pump_terms_known_numbers | pass (miss) |
| 3 | C1 used where C2 belongs | benches/noise.py:284 | the same two | pass (miss) |
| 4 | h_dc's sign flipped | benches/noise.py:276 | test_steady_sensitivity_sign_and_scale | pass (miss) |
| 5 | d2s folded term v^2/f0 for 2 v^2/f0 | benches/noise.py:614 | test_d2s_folded_term | pass (miss) |
| 6 | K_VP's sign flipped | benches/charz.py:679 | test_model_fit: gain_kvp, lock_point, the loop bench's and the model bench's fits | pass (miss) |
| 7 | the fit uses K_V for K_VP | benches/model.py:202 | test_model_bench_fit_kvp_and_sampling_delay | pass (miss) |
| 8 | the fit's T_d = T_ref / 4 | benches/model.py:203 | the same | pass (miss) |
| 9 | the stand-alone loop's T_d = 1 / f_ref | benches/noise.py:937 | test_standalone_loop_from_arguments | pass (miss) |
| 10 | the in-lock correction's sign check reversed | benches/loop.py:301 | test_loop_bench::test_correction_sign | pass (miss) |
| 11 | model_error_pct normalised by the model's largest error | benches/loop.py:282 | three model_error tests | pass (miss) |
| 12 | the lock window starts one edge short | pllmeas/lock.py:87 | test_lock_window: window_span, output_period | pass (miss) |
| 13 | the error bound one edge short | pllmeas/lock.py:104 | test_error_at_the_windows_first_or_last_edge | pass (miss) |
| 14 | the step bound one step short | pllmeas/lock.py:105 | test_step_at_the_windows_first_or_last_step | pass (miss) |
| 15 | the model's verdict time one cycle short | benches/loop.py:267 | two verdict_time tests | pass (miss) |
| 16 | results_table lets a NaN through | scripts/results_table.py:73 | eight tests in test_results_table_figures | pass (miss) |
| 17 | spe_ps: the largest-magnitude test reversed (sa < spm); also abs dropped | benches/pfdcp.sp:536 | test_deck_picks: test_spe_ps_largest_magnitude, test_spe_ps_only_the_run_levels | pass (miss) |
| 18 | lock_cover_mv: the smallest-reach test reversed (c1 > cover); also c2's, the levels' lowest and highest tests, the own end swapped | benches/pfdcp.sp:576 | the five known-answer test_lock_cover_* tests (the own-end swap: four of them) | pass (miss) |
| 19 | the level's margins over the legs on: mps > mg; also mns, mnc for mg and for mgc, the off legs read | benches/pfdcp.sp:463 | test_level_margins_over_the_legs_on (the off legs: and test_level_margins_no_leg_on) | pass (miss) |
| 20 | isrc_margin_mv: a6 > mgall | benches/pfdcp.sp:592 | test_isrc_margin_smallest_over_levels, test_margins_only_the_run_levels | pass (miss) |
| 21 | cascode_margin_mv: a7 > mgcall; also marg_all read for cmarg_all | benches/pfdcp.sp:605 | test_cascode_margin_smallest_over_levels, test_margins_only_the_run_levels | pass (miss) |
| 22 | the window's widest run: run < best; also ok[k] < 0.5, run >= best, the run's first index one short, the ends swapped | benches/ring.sp:352 | test_window_widest_run and the other window tests (run >= best: test_window_widest_run's equal runs alone) | pass (miss) |
| 23 | f_lowest_ghz, f_highest_ghz: fpt[7 * 3] > flo; fpt[2] < fhi | benches/ring.sp:631, 635 | test_band_ends | pass (miss) |
| 24 | overlap_min_pct: ov > ovm; also the overlap taken over the faster end | benches/ring.sp:647 | test_overlap_min, test_overlap_is_relative_to_the_slower_end | pass (miss) |
| 25 | preset_bracket_pct: fpt[k * 3 + 1] < fmaxp; also fminp's and br2's tests | benches/ring.sp:667 | test_preset_bracket | pass (miss) |
| 26 | lock_margin_mv: mg > lmin; also the nearer end's test (mh > mg), the band pick (d > bestd), the points' sort and the segment test reversed | benches/ring.sp:752 | test_lock_margin_worst_distance, test_lock_margin_nearer_end_and_sign, test_lock_segments_and_unsorted_points (the sort and the segment: this one alone) | pass (miss) |
| 27 | band_hold_margin_mv: the same line at the second pass; also the first pass's window (whi[0]) or points (fpt) read there | benches/ring.sp:752 | test_band_hold_uses_the_picks_and_the_other_ends_points, test_band_hold_worst_first_middle_last_negative | pass (miss) |

Rows 9 and 13-15 are sites tried beyond the eleven named. Three old assertions compared values under pytest's
default absolute tolerance of 1e-12 and so checked nothing at picosecond scale; they now compare with abs=0
(tests/test_noise.py: one of them expected 1e-16 where the formula gives 1e-14; tests/test_lock.py).

Rows 17-27 are the worst-picks written in ngspice control language inside benches/pfdcp.sp and benches/ring.sp,
reached by tests/test_deck_picks.py, which runs each marked block of the real deck on planted values. Their 34
mutations (each pick's comparison swapped, and the others named in its row) were applied one at a time by a
script to a scratch copy (2026-12-23, the tree of e726ccd with the blocks marked and the new tests, not
committed), and the whole pytest run each time: every one failed a new test and passed all the old ones. Line
numbers are those of that copy.

## Code that sets gating figures (rj's integration, the pump table, budget's units, band_search, bench logic)

Each mutation was applied once to a scratch worktree of the project (`git worktree add`, 2026-12-23: rows 28-47
on the tree of 0bd5620 with the new tests, 741 tests; row 37 and row 46's second try on 77c4fa3, 838 tests), the
whole pytest run there, and the file restored; none is in the product. The bench logic figures of rows 41 and 43
are `signoff sim signoff/pll.toml logic` on the worktree at 77c4fa3 with the mutation. "New tests" are tests/test_rj_integration.py,
test_budget_units.py, test_pump_code_table.py, test_band_search.py (with model/tb_band_search.sv); "old" are the
rest. Before these, rj's band and error transfer were written inline in rj_estimate, out of every test's
reach; benches/noise.py now has them in closed_loop_by_source, with the band from budget.RJ_BAND.

| # | mutation | file | new test that fails | old tests |
|---|---|---|---|---|
| 28 | rj band's top 25 -> 2.5 MHz | model/budget.py (RJ_BAND) | test_rj_integration: hand-worked answer, the band, through the loop model; test_budget_units::test_rj_band_is_the_rows | test_budget::test_rj_integrates_10khz_to_25mhz (budget's default band) |
| 29 | rj band's bottom 10 -> 100 kHz | model/budget.py (RJ_BAND) | the same four | the same one |
| 30 | noise.py's own band (10 kHz, 2.5 MHz) | benches/noise.py (F_BAND) | test_rj_integration: the three | pass (miss) |
| 31 | H in place of 1 - H (loop.closed_loop for loop.error_transfer) | benches/noise.py (closed_loop_by_source) | test_rj_integration: hand-worked answer, through the loop model | pass (miss) |
| 32 | error_transfer returns G / (1 + G) | model/loop.py | test_rj_integration::test_through_the_loop_model_against_budgets_own_integral | pass (miss) |
| 33 | a factor 2 in the integral (trapezoid without its 0.5) | benches/noise.py (closed_loop_jitter) | test_rj_integration: the two | test_noise: two closed-loop tests; test_rj_assembly::test_rj_is_root_sum_square_of_sources |
| 34 | S_phi = f0^2 kappa^2 / f^2 (a factor 2 dropped) | model/budget.py (s_phi) | test_rj_integration: hand-worked answer | test_budget: four; test_noise: three; test_rj_assembly: one |
| 35 | \|1 - H\| for \|1 - H\|^2 | benches/noise.py (closed_loop_jitter) | test_rj_integration: the two | test_noise: two closed-loop tests |
| 36 | one entry hand-edited, M 8 band 3: 12 -> 13 | rtl/pump_code_table.svh | test_pump_code_table::test_table_is_the_generators_output_byte_for_byte | test_pfdcp_levels::test_deck_block_is_the_generators (that entry is a pfdcp lock point's) |
| 37 | one entry hand-edited, M 6 band 7: 9 -> 10 | rtl/pump_code_table.svh | the same | pass (miss) |
| 38 | kappa range back to 1e-12..1e-5 (100x, 1e-8 units, 1.01e-6 taken) | model/budget.py (KAPPA_RANGE) | test_budget_units::test_kappa_in_a_wrong_unit_raises (3 cases) | pass (miss) |
| 39 | f_L range back to 1..1e10 Hz (MHz, kHz, 330 MHz taken) | model/budget.py (F_LOOP_RANGE) | test_budget_units::test_loop_bandwidth_in_a_wrong_unit_raises (4 cases) | pass (miss) |
| 40 | h_first_order takes f_L as rad/s (f_L / (j 2 pi f + f_L)) | model/budget.py | test_rj_integration: hand-worked answer | test_budget: three; test_noise: two |
| 41 | band_search's fast-end cube test reversed (W^2 c_1 < c_0^3) | rtl/band_search.sv | test_band_search: 6 end cases and the wrong-expectation test | pass (miss); bench logic (new) failures = 12, both fast-end cases among them |
| 42 | fast end at the equality (>=) | rtl/band_search.sv | test_band_search: fast end cube equal fits | pass (miss) |
| 43 | fast end one count short (c_0 < W - 1) | rtl/band_search.sv | test_band_search: fast end 31 / 30 no fit | pass (miss); bench logic (new) failures = 0 (miss: no table reads c_0 = 31) |
| 44 | fast end on band 1 (result == 1) | rtl/band_search.sv | test_band_search: 4 end cases and the wrong-expectation test | pass (miss) |
| 45 | slow end at the equality (<=) | rtl/band_search.sv | test_band_search: slow end cube equal fits | pass (miss) |
| 46 | slow end one count short (c_7 > W + 1) | rtl/band_search.sv | first try: none (miss); with the cases c_7 33, c_6 35 / 36 added: slow end 35 / 33 no fit | pass (miss) |
| 47 | the nearest-band product at the equality (>=) | rtl/band_search.sv | test_band_search: product exactly W^2 keeps band 0 | pass (miss) |

f_L given in rad/s (2 pi 330 kHz = 2.07e6) lies inside 1e4..1e8 Hz and is not refused: a range can't tell it from
a 2.07 MHz loop. test_budget_units::test_loop_bandwidth_in_rad_per_s_is_off_by_root_2pi records what such a caller
gets (5.35 ps for the 13.4 ps acceptance case); the acceptance tests with their known answers are what catch it.
Equivalent mutants left out: band_search's `c_r <= W` for `c_r < W` at band 0 (with c_r = W the cube test can't
pass, since c_1 < W), and its `c_next >= c_r` and `!c_next_valid` terms (implied by the cube test at band 0).

The planted fault tests/faults/band_search_wrong_way.patch on the same worktree (0bd5620): bench logic
(`signoff sim signoff/pll.toml logic`, 44 runs on the present loop's tables) `failures = 70`, row logic_bench
missed; test_band_search: 23 of its 24 tests fail.
