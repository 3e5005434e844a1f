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
