# ==== pll_ctrl: the logic in the kit's stock OpenROAD flow (ihp-sg13g2) ====
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG (flow/flow.py). DESIGN_DIR is this folder.

export DESIGN_NAME = pll_ctrl
export PLATFORM    = ihp-sg13g2

# the logic: model/run_model.py's RTL_FILES, in its order; pump_code includes rtl/pump_code_table.svh
RTL_DIR = $(DESIGN_DIR)/../rtl
export VERILOG_FILES = $(addprefix $(RTL_DIR)/, \
  sync2.sv reset_sync.sv cdc_capture.sv fb_window_counter.sv fb_count.sv \
  band_search.sv lock_detect.sv pump_code.sv regs.sv startup.sv pll_ctrl.sv)
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(DESIGN_DIR)/constraint.sdc

# corners: repair at both liberty ends, slow 1.08 V 125 C and fast 1.32 V -40 C
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan: ~2.9k cells after synthesis (212 flops); rows of 3.78 um, tracks on the cells' grid
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(DESIGN_DIR)/fastroute.tcl

# pins: top and bottom edges only. The Metal1 rails end on the left and right ring, 1.26 um from the die's
# edge, on a via stack with a pad on each of Metal2-5: a side pin beside a rail's stack had no room to jog
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:*

# clock tree: liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# repair after the tree with the SDC read again, clocks propagated (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export PLL_CTRL_SDC           = $(SDC_FILE)

# fill: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
