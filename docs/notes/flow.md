# The logic's flow: pll_ctrl through the kit's stock OpenROAD flow

Files: `flow/config.mk` (the design's ORFS configuration), `flow/constraint.sdc`, `flow/make_tracks.tcl`,
`flow/fastroute.tcl`, `flow/post_cts.tcl`, `flow/flow.py` (the one script), `flow/timing.tcl` (slack at one
corner), `flow/figures.py` (reads the figures; tests/test_flow_figures.py). Bench `flow` in signoff/pll.toml
runs `python3 flow/flow.py` once (no_corners); `make flow` runs it by hand into build/flow.

## What runs
1. ORFS (OpenROAD 26Q2, Yosys 0.69, `$FLOW_HOME=/opt/orfs/flow`, platform ihp-sg13g2), from the project's
   root: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder> NUM_CORES=1` (one thread, so that the flow takes one core beside the sign-off runs). The
   run folder is `$SIGNOFF_DIR` under signoff, build/flow by hand; the flow's own log goes to flow.log
   there, never to stdout. Steps: synthesis (Yosys with the slang front end on the eleven files of
   model/run_model.py's RTL_FILES, ABC at the SDC's first period, 20 ns), floorplan, placement, clock tree,
   global and detailed routing, filler cells, final report with OpenRCX extraction (6_final.spef). The
   GDS (6_final.gds) stays in the run folder. The kit's `make lvs` and `make drc` are not run (lvs fails
   as installed; no row needs either).
2. Timing, one liberty corner at a time (`flow/timing.tcl` in `openroad -threads 1`): the final odb, sdc
   and spef, only the slow (1.08 V 125 C) or only the fast (1.32 V -40 C) stdcell liberty, clocks
   propagated, `set_timing_derate -early 0.95` and `-late 1.05`; `report_checks` max and min, ten paths a
   path group (setup/recovery and hold/removal), `check_setup -verbose`, slew/cap/fanout violators.
3. Figures (`flow/figures.py`): route_violations = detailedroute__route__drc_errors of the route log's
   json; route_iterations = the detailed router's iterations up to its last (the highest N of its
   drc_errors__iter:N keys, plus one); each slack = the smallest slack of its report; antenna_nets beside it; core and cell area and
   cell count from the final report's json; flow_minutes = the make's wall time. A missing file, key or
   path, or a number that does not read, stops the script with exit 1 and no figure.

The liberty corners are the harsher side of the specification's slow (1.14 V 125 C) and fast (1.26 V
-40 C) corners: 60 mV lower and higher supply.

## Settings (flow/config.mk) and why
| setting | value | why |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast | the stock flow repairs one corner unless given both |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns | repair past zero, so the one-corner timing keeps a margin |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | after the tree: the SDC read again with `::clock_tree_built` set (clocks propagated), repair, detailed placement; ORFS unsets SDC_FILE by then, so the path comes as PLL_CTRL_SDC |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | liberty's fanout limit of 8 binds the tree's leaves; the root needs a buffer distance |
| MAKE_TRACKS | flow/make_tracks.tcl | Metal1-5 at 0.48 um in x (the site) and 0.42 um in y (a ninth of the 3.78 um row); the platform's own tracks miss the cells' grid. The core's corner snaps to (17.76, 18.90) um, on both pitches |
| PLACE_PINS_ARGS | -exclude left:* -exclude right:* | the 48 pins on the top and bottom edges (744 slots), off the edges where the Metal1 rails end on a via stack (below) |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2-5, in place of the platform's 0.05 (with the tracks, a third of the route time in an earlier trial on this machine; not compared here) |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 | 36.9k um2 of cells in a 102k um2 core; 28 % and 0.50 routed no faster (below) |
| FILL_CELLS | fill_1 fill_2 | no decap cells |
| SYNTH_HDL_FRONTEND | slang | the SystemVerilog (typedef enums, always_ff, an included function) |

## Pins and the power ring
The platform's grid (platforms/ihp-sg13g2/pdn.tcl) puts the ring on TopMetal1/TopMetal2, 5 um wide, 2 um
apart, 4.5 um off the core: with the core's corner at 17.76 um, the outer ring runs 1.26-6.26 um from the
die's edge and the inner one 8.26-13.26 um. The Metal1 rails extend to their ring and meet it through a via
stack with a pad on each of Metal2-5 (Metal5's 1.36-6.16 um by 0.62 um on VDD's rail at y 317.3 um), on the
left and right edges only: the rails run in x, and on the top and bottom edges only TopMetal1 meets
TopMetal2. With pins on all four edges the IO placer put ref_clk on Metal3 at x 0-0.72 um, y 317.00-317.20
um, 0.01 um below VDD's stack: the wire leaving the pin had neither a straight way (the pad) nor room to
jog before it, and the detailed router's iterations 4-19 (16 of 20, 1.9 minutes of CPU) worked on that one
Metal3 spacing violation (x 1.06-1.36 um); with the side pins on Metal5 it moved to Metal5's pad. Kept off
the left and right edges (PLACE_PINS_ARGS), no pin is within reach of a stack, and the router ends at
iteration 3 with none left.

## The SDC's budget (flow/constraint.sdc)
| item | constraint | why |
|---|---|---|
| ref | 20 ns on ref_clk | the 50 MHz reference |
| fb | 2.70 ns on fb | the fastest fb the logic can see: the ring's top speed (band 0, vctrl at the integral pump's floor, below the control window) over the smallest N = 12: bench divider at fast -40 C on the drawn vco extracted, 4.367 GHz (`signoff sim signoff/pll.toml divider --corner fast`, 2026-12-23), fb 364 MHz = 2.75 ns, with 2 % margin. Inside the window band 0 reaches 3.345 GHz (docs/runs/ring_fast.txt): 3.58 ns, the first SDC's period |
| uncertainty | 0.10 ns setup, 0.05 ns hold, both clocks | ref's edge jitter and the ring's, with margin |
| derate | 0.95 early, 1.05 late | the specification's 5 %; in the SDC, so the flow repairs with it too |
| ref <-> fb | set_max_delay 2.70 -ignore_clock_latency both ways, set_false_path -hold | asynchronous clocks; the crossings are sync2 (window flag ref -> fb, busy flag fb -> ref) and cdc_capture (count bus fb -> ref, loaded only when the count is still); a bound of one fb period on the data path leaves each first synchroniser flop nearly a whole cycle to resolve |
| rst_n | input delay 0 on ref, set_max_delay 5 -ignore_clock_latency, set_false_path -hold | asynchronous assertion into the four reset_sync flops (ref and fb domains), release synchronised; the bound keeps both domains' assertion together |
| reg_we, reg_addr, reg_wdata | input -max 8 ns, -min 0.5 ns on ref rise | the host's registers on ref: 40 % of the period for its clock-to-output and wire; 0.5 ns its clock-to-output at the fast corner |
| reg_rdata, lock, loss, error | output -max 8 ns, -min 0 on ref rise; 10 fF | the host samples at ref's next rise with 40 % of the period for wire and setup; the combinational reg_addr -> reg_rdata read keeps 4 ns |
| band, icode, pcode, m, preset_n, div_rst_n | output -max 15 ns, -min 0 on ref rise; 20 fF | levels into the analog top with no register behind them: each settles within a quarter period (5 ns) of its launching edge |
| pfd_en | output -max 15 ns, -min 0 on ref's falling edge; 20 fF | launched from the negedge flop (pll_ctrl retimes it half a cycle after the divider's release): settles within 5 ns of that falling edge |
| drivers | sg13g2_buf_4 on every input, clocks too | a host buffer; fb's real driver is the divider's output buffer |

Budgets count from ref's ideal edge: the host and the analog top are not clocked through this block's
tree, so the tree's latency (0.2-0.3 ns) is margin for setup and a hold that the input ports must cover.
Two flops run on ref's falling edge (pfd_en and fb_count's window flag `win`): their half-cycle paths from
and to rising-edge flops are timed as such (10 ns).

## Figures
Pins on the top and bottom edges, one OpenROAD thread: `SIGNOFF_DIR=build/h7/run1 FLOW_HOME=/opt/orfs/flow
/usr/bin/time -v python3 flow/flow.py`, 2026-12-24, the tree of commit 9d27133 with flow/config.mk as in
af9efb4 (route_iterations read afterwards from the run's route json by flow/figures.py as in af9efb4); the
routed design with OpenRCX parasitics, machine load 4-8 on 8 cores. route 0 after 4 iterations (998, 433,
332, 0 violations), setup 0.2862 / 1.6502 ns and hold 0.2352 / 0.0712 ns (slow / fast; worst setup
fb_count's cnt[3] -> cnt[7], worst hold u_rst_fb stage -> rst_out_n), check_setup_warnings 0, antenna_nets 0,
2899 cells, 37,558 um2 of cells in a 104,564 um2 core. flow_minutes 9.13; the whole script 9:10 wall, 533 s
user + 13 s system CPU. Detailed routing 7.1 minutes wall (router CPU 6 min 21 s: iterations 0-3 2:07,
1:59, 1:33, 0:42, with pin access 36 s before them), global routing 47 s (38 s of it pin access), the rest
~40 s. Before (all four edges; `signoff sim signoff/pll.toml flow --out build/h3/flow`, tree 77d6359-dirty,
2026-12-23, load 9-19, docs/notes/loop-time.md): 20 iterations, router CPU 7 min 40 s, flow_minutes 12.68,
about 9 CPU-minutes in all; setup 0.2534 / 1.6397, hold 0.2350 / 0.0711 ns, 2887 cells. The iterations
0-2 each route the whole block (about 2 minutes of CPU each on one thread) and are now most of the flow;
their time moves by 30 s from one placement to the next (run2 below), so the flow's CPU is 9-10.5 minutes.

In CI (clean clone of commit a675708, `bash .ci/run`, 2026-12-23, with the band-0 proportional code in the
logic): route 0, setup 0.2534 / 1.6397 ns and hold 0.2350 / 0.0711 ns (slow / fast), 2887 cells, 37,652 um2 of
cells in a 104,564 um2 core, flow_minutes 11.98 (beside the other benches' eight ngspice runs).

Development run: `signoff sim signoff/pll.toml flow --out /tmp/me/flow` (bench flow, no_corners, reported at tt),
2026-12-23, the tree of commit 308f748 plus this SDC with fb at 2.70 ns; the routed design with OpenRCX
parasitics. 6.21 minutes of flow on 2 cores with the machine loaded ~11.

| row | figure | limit | value |
|---|---|---|---|
| route | flow.route_violations | max 0 | 0 |
| setup_slow | flow.setup_slack_slow_ns | min 0 | 0.1697 ns |
| hold_slow | flow.hold_slack_slow_ns | min 0 | 0.2352 ns |
| setup_fast | flow.setup_slack_fast_ns | min 0 | 1.5935 ns |
| hold_fast | flow.hold_slack_fast_ns | min 0 | 0.0712 ns |

Extra figures: check_setup_warnings 0; antenna_nets 0; flow_minutes 6.21; core_area_um2 101960; design_area_um2
37054 (36 % of the core); cell_count 2903.

The first SDC (fb 3.58 ns, the band-0 top of the control window; `signoff sim ... flow --out
/tmp/s3/flow/run/sim3`, commit e726ccd, three runs alike to the last digit): route 0, setup 0.6582 / 2.3160 ns
and hold 0.2350 / 0.0710 ns (slow / fast), 2880 cells, core 101962 um2 (321.1 x 317.5 um, 84 rows; die 356.8 um
square), wire 75.8 mm, the flow's own two-corner final figures setup 0.658 ns, hold 0.0705 ns. The figures below
are of that run.

Worst path of each group (slack in ns, slow / fast):
| group | setup | hold | path |
|---|---|---|---|
| fb | 0.658 / 2.316 | 0.235 / 0.071 | setup: fb_window_counter's cnt[0] -> cnt[6] (the 11-bit increment); hold: u_win_sync meta -> q |
| ref | 2.343 / 3.258 | 0.236 / 0.071 | setup: reg_addr[2] -> reg_rdata[3] (the read mux, 4 ns budget); hold: u_rst_ref stage -> rst_out_n |
| path delay (crossings) | 2.742 / 3.240 | none (false) | fb_count's cnt[0] -> cdc_capture q[0] |
| asynchronous (recovery/removal) | 2.293 / 2.989 | 0.593 / 0.209 | u_rst_fb's rst_out_n -> the fb counter's clears |

check_setup is clean (no unclocked register, no unconstrained endpoint, no missing port delay) and no
slew, capacitance or fanout violator is left, at both corners. rst_n reaches the four reset_sync clears in
0.19 ns of its 4.75 ns at slow (STA on the same layout, not a row).

fb at the ring's top speed: the first SDC took fb's period from the control window's top (3.58 ns), but
the ring runs faster below the window, where vctrl goes when the integral pump holds its sink (the divider
bench's case). On the drawn vco the divider bench gives 4.367 GHz at fast -40 C, so fb's period is now 2.70 ns
(the run above). The schematic ring's record of 5.18 GHz (docs/notes/div.md, before the drawn vco) would give
2.32 ns; timed on the first layout (STA only) the fb setup slack was 1.06 ns at fast, 1.66 ns at slow.

## Cells
Synthesis gives 2927 cells (212 flops, 36.2k um2). band_search's decision terms (the 8 x 8 product
c_r * c_next, the cube c_r^3 and W^2 times the neighbour's count, 24 bits) are about two thirds of the
combinational cells: a generic Yosys synthesis with the hierarchy kept counts 1211 of 1834 gates in
band_search, 158 in startup, 125 in fb_count, 111 in pump_code. No row asks for less area; a change there
(one product a cycle in B_DECIDE, which has many reference cycles to spare) would be the place to save it.

## Variants tried
| change | route violations | setup / hold slow, fast (ns) | minutes | kept |
|---|---|---|---|---|
| rst_n bounded by set_max_delay alone (first run) | 0 | 0.613 / 0.235, 2.299 / 0.071 | 6.5 | no: rst_n was not timed (docs/design-notes.md, Flow 1) |
| CORE_UTILIZATION 28, PLACE_DENSITY 0.50 | 0 | 0.560 / 0.182, 2.277 / 0.065 | 6.55 (load ~11) | no: 25 % more core, routed no faster |
| left and right pins on Metal5 (IO_PLACER_H; build/h3/flow_m5) | 0 after 20 iterations | 0.2562 / 0.235, 1.6408 / 0.071 | 17 (heavier load) | no: the violation moved to the stack's Metal5 pad |
| pins on top and bottom, HOLD_SLACK_MARGIN 0.10 (build/h7/run2, a scratch copy of flow/, 2026-12-24, load 2.5-4) | 0 after 5 iterations | 0.2809 / 0.2953, 1.6481 / 0.1066 | 10.46 (617 + 18 s CPU, router 7 min 14 s) | not yet: hold at fast +35 ps for 5 hold buffers (2904 cells), but its one run took 10.5 minutes; whether the buffers or the placement's spread cost the router's extra 53 s is not known from one run each |
| pins on top and bottom, CORE_UTILIZATION 45, PLACE_DENSITY 0.70 (build/h7/run3, scratch copy, 2026-12-24, load 4.5-6) | 0 after 5 iterations | 0.2253 / 0.2236, 1.6307 / 0.0656 | 9.93 (router 6 min 54 s; iteration 0 2 min 38 s) | no: 22 % less core, no faster, every slack smaller |

## Not run
The kit's LVS (`make lvs` fails as installed) and KLayout DRC of the GDS; metal density fill (USE_FILL off);
a gate-level simulation of the routed netlist; the typical liberty corner; IR drop (the flow analyses it,
nothing reads it). The antenna figure is the detailed router's own check. No layout plot of the logic is
committed yet. No clean-clone CI run with the pins on the top and bottom edges; no run of the flow on an idle machine.
