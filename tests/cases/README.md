# Test inputs written by this project

- buf_wrdata.csv: generated, not hand-written: the unedited `wrdata` output of buf_wrdata.sp (a kit buffer at
  tt in ngspice), the fixture of tests/test_wave.py, test_edges.py and test_power.py. Its generator and the
  command that remakes it are in the deck's first lines.
