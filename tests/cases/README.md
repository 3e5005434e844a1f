# Test inputs written by this project

- buf_wrdata.csv: generated, not hand-written: the unedited `wrdata` output of buf_wrdata.sp (a kit buffer at
  tt in ngspice), the fixture of tests/test_wave.py, test_edges.py and test_power.py. Its generator and the
  command that remakes it are in the deck's first lines.
- `report_small/`: a two-row sign-off report (spec/table.md, spec/values.csv in signoff's column layout),
  its configuration and an empty pending list, written for tests/test_results_table.py; the figures are
  made up for the test, not taken from a run.
- The six schematic band tables `band_table_{tt,slow,fast}_{m40,125}.txt`: typed in, not generated. Each is a
  model parameter file (the items model/pll_model.sv reads) for one corner and temperature end; its header
  names the record of each item. The ring points (two a band, the control window's ends) are copied from the
  line `ring CORNER temp=T` of the recorded ring run docs/runs/ring_CORNER.txt (`make ring-corners`,
  schematic); the loop constants (c1, c2, kvp_ratio, t_reset, v_preset, tau_preset, reff, iunit) from the
  documents its header names (c1 and c2 retyped to spice/pll.spice's 160 pF and 0.6 pF on 2026-12-22; the ring
  points and preset levels are still those of the ring runs of 2026-12-21, preset 0.52-0.58 V following vdd).
  They stay as the present sign-off ring's tables: the present schematic's runs (docs/runs/ring_hold_*.txt,
  preset following a load current) record 21 of each line's 48 values there ("and 27 more"), not band 7 nor
  every preset point, so the tables were not refreshed from them.
- The six drawn-vco band tables `band_table_drawn_{tt,slow,fast}_{m40,125}.txt`: copied from the run logs of
  the ring bench on the extracted vco (development configuration: the project with the drawn vco as a
  [[cell]] with its layout in signoff/pll.toml; `signoff sim signoff/pll.toml ring --corner tt,slow,fast`,
  2026-12-23), each from the run at its own temperature end, first pass: the window (window_lo_v,
  window_hi_v), the preset level (preset_v) and t_reset (t_reset_ps) of that run, and each band's three
  ring points `ring: T C band B vctrl V f_ghz F` (the window's low end, the preset, the high end), between
  which the model interpolates ln F. The header gives the run log's line of each. The other constants (vdd,
  f_ref, c1, c2, kvp_ratio, tau_preset, reff, iunit) are those of the schematic table of the same corner and
  end, not remeasured on the drawn vco.

  | file | ring points, window, preset from | preset level |
  |---|---|---|
  | band_table_tt_m40.txt | docs/runs/ring_tt.txt, `ring tt temp=-40` | 0.55 V (vc_preset at tt) |
  | band_table_tt_125.txt | docs/runs/ring_tt.txt, `ring tt temp=125` | 0.55 V |
  | band_table_slow_m40.txt | docs/runs/ring_slow.txt, `ring slow temp=-40` | 0.52 V (follows vdd, R-7) |
  | band_table_slow_125.txt | docs/runs/ring_slow.txt, `ring slow temp=125` | 0.52 V |
  | band_table_fast_m40.txt | docs/runs/ring_fast.txt, `ring fast temp=-40` | 0.58 V (follows vdd, R-7) |
  | band_table_fast_125.txt | docs/runs/ring_fast.txt, `ring fast temp=125` | 0.58 V |
  | band_table_drawn_tt_m40.txt | ring bench on the extracted vco, tt_temp_-40/run.log | 0.5053 V (preset_v of that run) |
  | band_table_drawn_tt_125.txt | the same, tt_temp_125/run.log | 0.5326 V |
  | band_table_drawn_slow_125.txt | the same, slow_temp_125/run.log | 0.4594 V (85 mV above the window's low end) |
  | band_table_drawn_fast_m40.txt | the same, fast_temp_-40/run.log | 0.5827 V |
  | band_table_drawn_fast_125.txt | the same, fast_temp_125/run.log | 0.6089 V |

  No band_table_drawn_slow_m40.txt: at slow -40 C band 0's point at the preset (0.431 V) did not run in
  either run that reached it (the slow -40 C run's first pass and the slow 125 C run's second pass, at
  -40 C with the same window 0.3336-0.5691 V and preset): the transient's operating point failed five
  times each ("timestep too small"), `no clock edges`. The band search's outcome there hangs on that
  point (band 0 against band 1, which runs 0.5209 GHz at the preset), and a band 0 of two points (the
  window's ends, 1.2250 and 0.2300 GHz) would put it at 0.61 GHz by ln-F interpolation, where the other
  drawn tables' bands 0 and 1, and this run's band 1, run 17-46 % above such a line at the preset; so no
  table was made. The slow -40 C run had also not reached bands 2-7 when these tables were made.
  All eleven are used by bench `logic` (cold starts at every N = 12..20; the derived no-fit and late-count
  tables from band_table_tt_m40.txt) and scripts/acq_slot.py (the acquire slot, `make pump-code`);
  band_table_tt_m40.txt also by tests/test_run_model.py.
- `model_params_base.txt`: the scalar part of a model parameter file (corner, f_ref, C1, C2, t_reset, kvp_ratio,
  preset, window, one R_eff and one pump-unit point), written for tests/test_run_model.py and
  tests/test_acq_slot.py, which add ring tables of their own; typed, not taken from a run.
