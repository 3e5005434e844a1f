# Test inputs written by this project

- buf_wrdata.csv: generated, not hand-written: the unedited `wrdata` output of buf_wrdata.sp (a kit buffer at
  tt in ngspice), the fixture of tests/test_wave.py, test_edges.py and test_power.py. Its generator and the
  command that remakes it are in the deck's first lines.
- `report_small/`: a two-row sign-off report (spec/table.md, spec/values.csv in signoff's column layout),
  its configuration and an empty pending list, written for tests/test_results_table.py; the figures are
  made up for the test, not taken from a run.
- `pfdcp_levels_cross_ring.txt`, `pfdcp_levels_cross_ring_hold.txt`: made-up crossed-corner ring records (two
  bands) in make crossing-BENCH-CORNER's form, for tests/test_pfdcp_levels.py (a hand-worked set of levels).
- `noise_closed_loop/`: made-up flat noise densities in ngspice's `wrdata` layout, written by its own
  `make_cases.py` (not taken from a run), for tests/test_rj_integration.py (a hand-worked rj answer).
- Band tables and bench logic: bench logic runs only `band_table_drawn2_*.txt` (the present loop, C1 48 pF);
  the twelve older tables below remain as inputs of tests/test_run_model.py, scripts/band_tables.py and
  tests/test_band_tables.py, and a table above 100 pF of C1 stops bench logic.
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
- The six drawn-vco band tables `band_table_drawn_{tt,slow,fast}_{m40,125}.txt`: generated, not typed, by
  scripts/band_tables.py (each header says so and names its run) from the run logs of the ring bench on the
  drawn vco's extraction with each transistor's parallel fingers merged (a development configuration: the
  project with the vco as a [[cell]] with its layout and `extracted = "build/extracted/vco.merged.spice"` in
  signoff/pll.toml, and the pump cp with its new sink-cascode bias; `signoff sim signoff/pll.toml ring
  --corner tt,slow,fast`, 2026-12-23), each from the run at its own temperature end, first pass: the window
  (window_lo_v, window_hi_v), the preset level (preset_v) and t_reset (t_reset_ps) of that run, and each
  band's three ring points `ring: T C band B vctrl V f_ghz F` (the window's low end, the preset, the high
  end), between which the model interpolates ln F. The other constants (vdd, f_ref, c1, c2, kvp_ratio,
  tau_preset, reff, iunit) are those of the schematic table of the same corner and end, not remeasured on
  the drawn vco. (A first set of five came from the same bench on Magic's unmerged extraction, where band 0's
  transient at the preset, slow -40 C, 0.431 V, found no operating point in five tries; on the merged
  netlist it runs: 0.7555 GHz.)

  | file | ring points, window, preset from | preset level |
  |---|---|---|
  | band_table_tt_m40.txt | docs/runs/ring_tt.txt, `ring tt temp=-40` | 0.55 V (vc_preset at tt) |
  | band_table_tt_125.txt | docs/runs/ring_tt.txt, `ring tt temp=125` | 0.55 V |
  | band_table_slow_m40.txt | docs/runs/ring_slow.txt, `ring slow temp=-40` | 0.52 V (follows vdd, R-7) |
  | band_table_slow_125.txt | docs/runs/ring_slow.txt, `ring slow temp=125` | 0.52 V |
  | band_table_fast_m40.txt | docs/runs/ring_fast.txt, `ring fast temp=-40` | 0.58 V (follows vdd, R-7) |
  | band_table_fast_125.txt | docs/runs/ring_fast.txt, `ring fast temp=125` | 0.58 V |
  | band_table_drawn_tt_m40.txt | ring bench on the extracted vco (merged), tt_temp_-40/run.log | 0.5053 V (preset_v of that run) |
  | band_table_drawn_tt_125.txt | the same, tt_temp_125/run.log | 0.5326 V |
  | band_table_drawn_slow_m40.txt | the same, slow_temp_-40/run.log | 0.4310 V (97 mV above the window's low end) |
  | band_table_drawn_slow_125.txt | the same, slow_temp_125/run.log | 0.4594 V (85 mV above the window's low end) |
  | band_table_drawn_fast_m40.txt | the same, fast_temp_-40/run.log | 0.5827 V |
  | band_table_drawn_fast_125.txt | the same, fast_temp_125/run.log | 0.6089 V |

  All twelve are used by bench `logic` (cold starts at every N = 12..20; the derived no-fit and late-count
  tables from band_table_tt_m40.txt) and scripts/acq_slot.py (the acquire slot, `make pump-code`);
  band_table_tt_m40.txt also by tests/test_run_model.py.
- `model_params_base.txt`: the scalar part of a model parameter file (corner, f_ref, C1, C2, t_reset, kvp_ratio,
  preset, window, one R_eff and one pump-unit point), written for tests/test_run_model.py and
  tests/test_acq_slot.py, which add ring tables of their own; typed, not taken from a run.
- `spe_split_cells.spice`: made up for tests/test_spe_split.py, not a design: the five subcircuits that
  scripts/spe_split.py reads (pfd, cp, bias, vc_preset, delay_cell), each with a few devices named as in
  the real cells, and two kit standard cells copied from the kit's library.
