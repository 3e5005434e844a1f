# Test inputs written by this project

- buf_wrdata.csv: generated, not hand-written: the unedited `wrdata` output of buf_wrdata.sp (a kit buffer at
  tt in ngspice), the fixture of tests/test_wave.py, test_edges.py and test_power.py. Its generator and the
  command that remakes it are in the deck's first lines.
- `report_small/`: a two-row sign-off report (spec/table.md, spec/values.csv in signoff's column layout),
  its configuration and an empty pending list, written for tests/test_results_table.py; the figures are
  made up for the test, not taken from a run.
- The six band tables `band_table_{tt,slow,fast}_{m40,125}.txt`: typed in, not generated. Each is a model
  parameter file (the items model/pll_model.sv reads) for one corner and temperature end; its header names
  the record of each item. The ring points (two a band, the control window's ends) are copied from the line
  `ring CORNER temp=T` of the recorded ring run docs/runs/ring_CORNER.txt (`make ring-corners`, schematic);
  the loop constants (c1, c2, kvp_ratio, t_reset, v_preset, tau_preset, reff, iunit) from the documents its
  header names (c1 and c2 retyped to spice/pll.spice's 160 pF and 0.6 pF on 2026-12-22; the ring points and
  preset levels are still those of the ring runs of 2026-12-21). Used by bench `logic` (cold starts at N = 12 and 20, and the derived no-fit and late-count
  tables), tests/test_run_model.py and scripts/acq_slot.py (the acquire slot, `make pump-code`).

  | file | ring points from | preset level |
  |---|---|---|
  | band_table_tt_m40.txt | docs/runs/ring_tt.txt, `ring tt temp=-40` | 0.55 V (vc_preset at tt) |
  | band_table_tt_125.txt | docs/runs/ring_tt.txt, `ring tt temp=125` | 0.55 V |
  | band_table_slow_m40.txt | docs/runs/ring_slow.txt, `ring slow temp=-40` | 0.52 V (follows vdd, R-7) |
  | band_table_slow_125.txt | docs/runs/ring_slow.txt, `ring slow temp=125` | 0.52 V |
  | band_table_fast_m40.txt | docs/runs/ring_fast.txt, `ring fast temp=-40` | 0.58 V (follows vdd, R-7) |
  | band_table_fast_125.txt | docs/runs/ring_fast.txt, `ring fast temp=125` | 0.58 V |
- `model_params_base.txt`: the scalar part of a model parameter file (corner, f_ref, C1, C2, t_reset, kvp_ratio,
  preset, window, one R_eff and one pump-unit point), written for tests/test_run_model.py and
  tests/test_acq_slot.py, which add ring tables of their own; typed, not taken from a run.
