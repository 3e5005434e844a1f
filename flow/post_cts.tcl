# ==== after the clock tree: the SDC again, then repair at both corners ====
# ORFS unsets SDC_FILE by this step: the path comes as PLL_CTRL_SDC (flow/config.mk)
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
