# ==== pll_ctrl: slack at one liberty corner, the routed layout ====
# env: FLOW_LIB (one liberty), FLOW_ODB, FLOW_SDC, FLOW_SPEF (the flow's final files), FLOW_RPT (prefix)
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 10 -digits 4 -fields {slew cap fanout} \
  > $::env(FLOW_RPT)_setup.rpt
report_checks -path_delay min -group_path_count 10 -digits 4 -fields {slew cap fanout} \
  > $::env(FLOW_RPT)_hold.rpt
check_setup -verbose > $::env(FLOW_RPT)_check.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(FLOW_RPT)_drv.rpt
puts "timing done: $::env(FLOW_LIB)"
