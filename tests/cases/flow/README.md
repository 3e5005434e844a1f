# Inputs of tests/test_flow_figures.py

Written for the tests, not copied from a run: short excerpts in the formats of the files that flow/flow.py
reads, with figures chosen for the test.

- `route_*.json`: the detailed route's metrics json (ORFS logs/.../5_2_route.json). `route_3.json` holds 3
  violations after 863 in iteration 0 and 1 antenna net; `route_no_count.json` lacks the final count,
  `route_garbled.json` has "3x", `route_fraction.json` 2.5, `route_truncated.json` is cut off mid-object.
- `route_iter_19.json`: iterations 0, 19 and 6, in that order (20 iterations up to the last);
  `route_iter_garbled.json` has a key "iter:x", `route_iter_not_count.json` an iteration's count "n/a".
- `final_report.json`: the final report's metrics json (ORFS logs/.../6_report.json): core area 101962 um2,
  cell area 36868.6 um2, 2881 cells.
- `setup_worst_{first,last}.rpt`: OpenSTA `report_checks -path_delay max` with two paths, -0.1234 ns
  (VIOLATED) and 2.2919 ns (MET), in both orders. `hold_worst_{first,last}.rpt`: two hold paths, 0.0715 and
  0.2350 ns, in both orders.
- `no_paths.rpt`: OpenSTA's answer when nothing is constrained. `garbled_slack.rpt`: a slack of "2.29.19".
  `sign_disagrees.rpt`: -2.2919 ns marked MET. `violated_below_digits.rpt`: -0.0000 ns marked VIOLATED,
  read as -0.0001 ns (one unit of the last printed digit).
- `check_two_warnings.rpt`: OpenSTA `check_setup -verbose` with two warnings, each followed by the object
  it names; `check_clean.rpt`: empty, what a clean check_setup writes.
