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

Rows 9 and 13-15 are sites tried beyond the eleven named. Three old assertions compared values under pytest's
default absolute tolerance of 1e-12 and so checked nothing at picosecond scale; they now compare with abs=0
(tests/test_noise.py: one of them expected 1e-16 where the formula gives 1e-14; tests/test_lock.py). Not
reached by pytest: the worst-picks written inside the ngspice decks (signoff/pending, deck_picks_untested).
