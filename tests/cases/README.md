# Test inputs written by this project

- buf_wrdata.csv: generated, not hand-written: the unedited `wrdata` output of buf_wrdata.sp (a kit buffer at
  tt in ngspice), the fixture of tests/test_wave.py, test_edges.py and test_power.py. Its generator and the
  command that remakes it are in the deck's first lines.
- `report_small/`: a two-row sign-off report (spec/table.md, spec/values.csv in signoff's column layout),
  its configuration and an empty pending list, written for tests/test_results_table.py; the figures are
  made up for the test, not taken from a run.
