# bioclockring datasheet

A self-biased ring PLL, the core clock IP of a many-core accelerator, on IHP SG13G2 with 1.2 V sg13_lv
devices: 0.6 to 1.0 GHz in 100 MHz steps from a 50 MHz reference, at 1.14 to 1.26 V and -40 to 125 C. The
analog part (spice/pll.spice, leaf cells in xschem/) is designed at transistor level on the kit; its vco
(replica bias, three-stage differential ring, 3-bit band bank) is drawn in Magic (layout/vco.tcl). The logic
(rtl/pll_ctrl.sv) starts the loop, searches the band, sets the pump codes from N and band, watches lock and
holds the register port.

What this datasheet rests on: every figure names its run and its source: **model** (the loop model fitted
at that corner from block simulations of that corner), **schematic** (transistor simulation; in every PLL bench
the vco in it is the drawn vco's extracted netlist, every other block its schematic), **extracted layout**
(the drawn vco alone, signoff/vco.toml), **logic** (the RTL around the behavioural model) or **flow** (the
logic through the kit's OpenROAD flow). Random jitter is an estimate from simulated device noise, never a
noiseless transient's jitter. Section "What was run and what was not" lists what is open.

## Features
- Output 0.6-1.0 GHz, N = 2 M = 12..20 (M = 6..10), 50 MHz reference; 8 bands, binary band search at start.
- Self-biased loop (Maneatis): both charge pumps take their currents from the replica bias as codes of the
  ring's tail current I_D; the proportional pump drives the bias's Vbp half-replica, whose ~1/g_m is the
  loop filter's resistor, so the bandwidth and damping track the ring over corners.
- Integral pump code from a table of (M, band) that holds the bandwidth over N and band; proportional code
  58 in bands 1..7 and 63 in band 0, where the ring locks at its lowest current (units of I_D/1024); both
  overridable from registers.
- Cold start from reset to the lock flag in ~10.7 us (model with the logic); loss-of-lock watch with restart.
- Differential ring output buffered to CMOS (d2s), 100 fF load.

## Block diagram

```
 ref ──┬──────────────► pfd ──► cp (integral, icode) ──► C1 ──┐ vctrl
       │                  ▲  └► cp (proportional, pcode) ─────┼──► vco: replica bias ─► 3 x delay_cell ─► d2s ─► clk_out
       │                  │                                   │          + 3-bit band bank (band)          │
       │                  └───── fb ◄── counter /M ◄── tspc_div2 /2 ◄────────────────────────────────────────┘
       │                              ▲ m, div_rst_n                     vc_preset (preset_n) on vctrl
       └──► pll_ctrl (ref_clk) : start-up, band search, pump codes, lock detector, registers ◄── fb
```

## Pins

### The IP's pins
| pin | dir | domain | description |
|---|---|---|---|
| ref | in | 50 MHz reference | reference clock, CMOS; feeds the PFD and the logic's ref_clk |
| clk_out | out | 0.6-1.0 GHz | output clock (d2s), drives 100 fF |
| rst_n | in | asynchronous | active low; the logic's reset (released synchronously inside) |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | in | ref | register port, synchronous to ref |
| reg_rdata[7:0] | out | ref | register read data (combinational from registered values) |
| lock, loss, error | out | ref | status: locked; lock lost since last clear (sticky); no band fits or no lock in time |
| vdd, vss | supply | | 1.14-1.26 V; one supply for analog and logic in the benches |

### Between the logic and the analog top (spice/pll.spice)
| signal | dir (at pll) | domain | description |
|---|---|---|---|
| band[2:0] | in | static while locked | ring band: 0 fastest .. 7 slowest |
| icode[5:0] | in | static | integral pump code, unit I_D/1024 (rtl/pump_code_table.svh) |
| pcode[5:0] | in | static | proportional pump code, unit I_D/1024 (58 in bands 1..7, 63 in band 0) |
| m[3:0] | in | static | counter ratio M = 6..10 |
| preset_n | in | ref | low: vctrl held at the preset level (a replica of the ring's load at a set current) |
| pfd_en | in | ref (falling edge) | low: PFD reset, both pumps to their dumps |
| div_rst_n | in | ref | low: /2 and counter held reset |
| fb | out | fb (5-250 MHz) | divided clock, into the PFD and the logic's fb counter |

## Operating conditions
| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply vdd | 1.14 | 1.2 | 1.26 | V | |
| junction temperature | -40 | 27 | 125 | C | |
| reference frequency | | 50 | | MHz | CMOS edges; the benches drive it through a kit buffer |
| output frequency | 0.6 | | 1.0 | GHz | N f_ref, N = 12, 14, .., 20 |
| output load | | 100 | | fF | |

Corners signed off (signoff/pll.limits.toml): tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, resistors and
capacitors wcs), fast (ff, 1.26 V, -40 C, bcs); the ring rows at both temperature ends of each corner; the
static phase error with 20 fixed-seed mismatch samples at tt. The logic's flow times its netlist on the kit's
liberty corners 1.08 V 125 C (slow) and 1.32 V -40 C (fast), the harsher side of 1.14 and 1.26 V, with a 5 %
derate. Crossed corners (ss at -40 C, ff at 125 C, passives against transistors) are long sweeps outside
sign-off (docs/runs/).

## Modes and registers
After reset the logic runs PRESET (vctrl held at the preset, 1.44 us) -> SEARCH (binary band search, counts
of fb against 32 reference cycles) -> ALIGN -> ACQUIRE (the loop released; an acquire slot of 0.68 us, then
lock windows of 64 cycles, two good in a row) -> WATCH (lock; windows of 256 cycles, 3 edges off is loss, which
restarts from PRESET). ERROR: no band fits or no lock within 12 acquire windows: vctrl preset, PFD off, `error`
high until a restart. A write of M or CTRL.start restarts from PRESET. With CTRL's override bits the band,
integral or proportional code come from the registers (no search for the band).

| addr | name | access | bits |
|---|---|---|---|
| 0 | CTRL | rw | [0] start (write 1: restart; reads 0); [1] band_ovr; [2] icode_ovr; [3] pcode_ovr |
| 1 | MDIV | rw | [3:0] M (reset 10, N = 20). 6..10 taken (lock clears, divider held reset while M changes, start-up again); other values refused, STATUS.m_refused set |
| 2 | BAND | rw | [2:0] band used with band_ovr |
| 3 | ICODE | rw | [5:0] integral code used with icode_ovr |
| 4 | PCODE | rw | [5:0] proportional code used with pcode_ovr |
| 5 | STATUS | r, w1c | [0] lock; [1] loss (sticky); [2] error; [3] m_refused (sticky); [6:4] state (0 preset, 1 search, 2 align, 3 acquire, 4 watch, 5 error) |
| 6 | RESULT | r | [2:0] band in use; [7] the last search found no band |
| 7 | CODES | r | [5:0] integral code in use |

The rules behind each state and count are in docs/logic.md.

## Figures

Every row of the specification and the project's own rows, each at every corner where it is judged, with its
limit and source. The table is generated from signoff's report (spec/values.csv) of the run it names by
`python3 scripts/results_table.py --corners REPORT_DIR LABEL docs/datasheet.md`; do not edit it by hand.
Rows ring_*, band_*, preset_bracket and drift give both temperature ends of a corner; spe gives the worst of
its 20 mismatch samples at tt.

<!-- datasheet figures: generated by scripts/results_table.py --corners from signoff's report; do not edit -->
Figures of the CI run of commit 3228122 on a clean clone (bash .ci/run, empty HOME), 2026-12-24, 43 minutes, pll and vco SIGNOFF PASS.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| ring_low | <= 0.6 GHz | 0.05943 (-40 C); 0.07437 (125 C) | 0.04497 (-40 C); 0.05327 (125 C) | 0.07173 (-40 C); 0.195 (125 C) | schematic | met on the schematic |
| ring_high | >= 1 GHz | 2.374 (-40 C); 2.171 (125 C) | 1.618 (-40 C); 1.53 (125 C) | 3.345 (-40 C); 2.974 (125 C) | schematic | met on the schematic |
| band_overlap | >= 5 % | 504.2 (-40 C); 415.6 (125 C) | 366.6 (-40 C); 330.3 (125 C) | 726.3 (-40 C); 236.8 (125 C) | schematic | met on the schematic |
| bw_n12 | >= 1.5 and <= 3.5 MHz | 3.166 | 2.995 | 3.25 | model (fitted at each corner) | met on the schematic |
| bw_n20 | >= 1.5 and <= 3.5 MHz | 3.251 | 2.874 | 3.225 | model (fitted at each corner) | met on the schematic |
| peak_n12 | <= 1.5 dB | 1.063 | 0.9686 | 1.1 | model (fitted at each corner) | met on the schematic |
| peak_n20 | <= 1.5 dB | 1.006 | 0.9596 | 1.093 | model (fitted at each corner) | met on the schematic |
| rj | <= 12 ps | 8.657 | 11.7 | 6.954 | model (fitted at each corner) | met on the schematic |
| rj_stretch | <= 9 ps | 8.657 | 11.7 | 6.954 | model (fitted at each corner) | stretch, gates nothing; missed on the schematic (stretch) |
| cold_start | <= 25 us | 10.64 | 10.7 | 10.62 | model (fitted at each corner) | met on the schematic |
| spur | <= -32 dBc | -60.95 | -61.27 | -61.34 | schematic | met on the schematic |
| spe | <= 80 ps | worst 52.11 of 20 samples (sample 11) | - | - | schematic | met on the schematic |
| spe_corners | <= 80 ps | 7.82 | 17.18 | 5.55 | schematic | met on the schematic |
| power | <= 14 mW | 7.093 | - | - | schematic | met on the schematic |
| lock_tt | >= 1 | 1 | - | - | schematic | met on the schematic |
| lock_corners | >= 1 | 1 | 1 | 1 | schematic | met on the schematic |
| model_agree | <= 20 % | 2.696 | 2.787 | 2.868 | schematic | met on the schematic |
| same_ratio | <= 10 % | 2.712 | 4.058 | 0.75 | model (fitted at each corner) | stretch, gates nothing; met on the schematic (stretch) |
| logic_bench | <= 0 | 0 | - | - | logic (RTL around the model) | met |
| reset_x | <= 0 | 0 | - | - | logic (RTL around the model) | met |
| route | <= 0 | 0 | - | - | the logic's OpenROAD flow | met |
| setup_slow | >= 0 ns | 0.2862 | - | - | the logic's OpenROAD flow | met |
| hold_slow | >= 0 ns | 0.2352 | - | - | the logic's OpenROAD flow | met |
| setup_fast | >= 0 ns | 1.65 | - | - | the logic's OpenROAD flow | met |
| hold_fast | >= 0 ns | 0.0712 | - | - | the logic's OpenROAD flow | met |
| divider_top | <= 0 | 0 | 0 | 0 | schematic | met on the schematic |
| bank_dnl | <= 0.25 LSB | 0.06886 | 0.06417 | 0.07624 | schematic | met on the schematic |
| drift | <= 10 ppm/us | 0.8922 (-40 C); 1.642 (125 C) | 1.673 (-40 C); 0.8938 (125 C) | 2.227 (-40 C); 3.116 (125 C) | schematic | met on the schematic |
| preset_bracket | >= 0 % | 36.51 (-40 C); 34.63 (125 C) | 4.267 (-40 C); 14.72 (125 C) | 20.17 (-40 C); 6.633 (125 C) | schematic | met on the schematic |
| band_hold | >= 0 mV | 136.4 (-40 C); 98.92 (125 C) | 86.17 (-40 C); 42.75 (125 C) | 179 (-40 C); 148.7 (125 C) | schematic | met on the schematic |
<!-- end of generated datasheet figures -->

Notes on the table. "schematic" is signoff's word for a transistor simulation: in every PLL bench the vco is
the drawn vco's extracted netlist (Magic's, parallel fingers merged) and the band bank bench runs the drawn bank;
the pfd, pumps, bias fixtures, d2s, divider and preset are schematics with estimated wire loads. The model rows
come from the loop model fitted at each corner from that corner's block simulations (bench model). rj is an
estimate from simulated device noise (ngspice .noise of each block at the 1.0 GHz lock point, shaped by the
fitted loop), never a noiseless transient's jitter. lock_tt, lock_corners, spur, power and model_agree come
from bench loop's split: the settling run (behavioural ring and dividers fitted at that corner, the other blocks
transistors) for lock and model_agree, and two runs of ten reference cycles on transistors alone started in
lock for the count, the correction's sign, spur and power. The flow's rows are reported at tt by signoff and
measured at the kit's slow (1.08 V 125 C) and fast (1.32 V -40 C) liberty corners. The drawn vco's own row
(vco_high, signoff/vco.toml, extracted layout) stands in the README's second results table.
Bandwidth and peaking at every N = 12..20 (bench model's printed figures, the same run): tt bw 3.08-3.35 MHz,
slow 2.87-3.23 MHz, fast 3.21-3.42 MHz; peaking at most 1.12 dB.

## Power and area by block

Power at 1.0 GHz in lock (N = 20), each block's supply current over the last 8 reference cycles of bench
loop's lag run started in lock, the same window as row power; the CI run of commit a675708, 2026-12-23; the
vco extracted (bias, ring and bank together), the other blocks schematic. The 100 fF output load is in d2s.

| block | tt (mW) | slow (mW) | fast (mW) |
|---|---|---|---|
| vco (replica bias, ring, band bank) | 6.063 | 3.870 | 7.914 |
| d2s (with the 100 fF load) | 0.628 | 0.481 | 0.794 |
| integral pump | 0.113 | 0.073 | 0.148 |
| proportional pump | 0.132 | 0.084 | 0.175 |
| pfd | 0.019 | 0.017 | 0.021 |
| tspc /2 | 0.033 | 0.029 | 0.036 |
| counter /M | 0.106 | 0.094 | 0.120 |
| vc_preset (off in lock) | 0.000 | 0.000 | 0.000 |
| total (row power, judged at tt) | 7.093 | 4.649 | 9.208 |

The logic is not in these figures (no power analysis of the routed logic was run). Inside the vco the bias
draws ~9.2 I_D against the ring's 3 I_D (benches/bias.sp, schematic; docs/notes/bias.md): about two thirds of
the vco's power.

| block | area (um2) | source |
|---|---|---|
| vco (drawn: bias 88 x 45 um, three 29 x 59 um slices) | 11,977 | signoff's vco.area_um2, the same CI run (signoff/vco.toml) |
| logic (pll_ctrl, 2899 cells) | 37,558 of cells in a 104,564 core | bench flow, the CI run of commit 3228122 (the figures table's run) |
| C1 (48 pF MIM, two 126.5 um squares) | ~32,000 | its device size in spice/pll.spice; not drawn |
| pfd, pumps, d2s, divider, preset, C2 | not drawn | no area figure |

## Plots
- Tuning curves: docs/plots/tuning_tt.png, every band's frequency over the control window at tt 27 C, 7 points a
  band (the ring bench's deck, the drawn vco extracted, other cells schematic; `signoff sim signoff/pll.toml ring
  --corner tt --at temp=-40`, then scripts/tuning_run.sh at 27 C, 2026-12-23, commit 2b8926e).
- Lock transient: docs/plots/lock_tt.png, the edge error and vctrl from the 1 ns phase step at N = 20, tt: the
  settling run of bench loop (behavioural ring and dividers fitted at tt, every other block on transistors) with
  the model's settling beside it (`make lock` on a fresh clone of commit 9720979 with an empty HOME, 2026-12-24,
  10 minutes, row lock_tt met; the settling run ends where its verdict holds at two successive pauses).
- Phase noise by source: docs/plots/phase_noise_tt.png and docs/plots/phase_noise_slow.png (slow, the worst
  corner for rj), closed loop and free-running by source at 1.0 GHz, an estimate from simulated device noise:
  bench model's noise result in the CI run of commit a675708 (`python3 scripts/plot_phase_noise.py
  build/signoff/pll/spec/model/<corner>/noise/noise_result.npz ...`). At slow: bias 8.68 ps, ring thermal
  6.77, ring flicker 3.45, proportional pump 1.72, integral pump 0.91, d2s 0.06; 11.70 ps in all.
- Cold start (the logic with the model): docs/plots/cold_start_tt_125.png, the drawn vco's tt 125 C band table
  at N = 20 (`python3 scripts/plot_cold_start.py tests/cases/band_table_drawn2_tt_125.txt 10
  docs/plots/cold_start_tt_125.png`, 2026-12-23; model).
- Layout: docs/plots/vco_layout.png, the drawn vco (`make layout-plot` on the GDS of `make layout`).

## What was run and what was not

Run, in CI on every landing (`bash .ci/run` on a clean clone: build from source, pytest, then `signoff run` on
signoff/pll.toml and signoff/vco.toml):
- the ring bench (window, coverage, band overlap, preset bracket, band hold) at tt, slow and fast, each at -40
  and 125 C; drift at fixed vctrl at the same six points; the divider at the ring's top speed; the band bank's
  steps; the detector and pump's static phase error over the lock range at every corner and with 20 mismatch
  samples at tt; the loop (a settling run with a behavioural ring and dividers fitted at that corner, every other
  block on transistors, and two runs of ten reference cycles on transistors alone started in lock) at every
  corner, with spur, power (total and by block) and the model's agreement; bench model (the fitted loop:
  bandwidth and peaking at N = 12..20, random jitter as an estimate from simulated device noise, cold start
  with the logic); the logic's self-checking bench and reset test; the logic's OpenROAD flow; the drawn vco's
  DRC, LVS and extracted ring (signoff/vco.toml);
- five planted faults, each caught by its row: the band search stepping the wrong way (logic), the bank's
  4-unit capacitor short and its keepers missing (circuit and drawing), the bias's RH a tenth long (circuit
  and drawing; moves the model's bw_n20), the vco's crossover swapped (layout, caught by LVS).

Run outside CI, recorded in docs/runs/ (docs/runs/README.md): the ring bench at every corner on the drawn and
the schematic vco; the four crossed corners (ss -40 C, ff 125 C, ff with passives wcs, ss with bcs), the benches
ring, ring_hold, pfdcp, divider and model at each; the model's cold start at every N and corner; spe's 20
mismatch samples at tt, slow and fast, and their spread with mismatch on one block at a time (tt).

The last CI (clean clone of commit 3228122, 2026-12-24) ended pll SIGNOFF PASS and vco SIGNOFF PASS in 43
minutes on 8 cores (45 allowed, 30 the aim; 38 in the CI of 0564598 before it); four runs took over 10 minutes
in it (bench loop at tt 11.7, slow 13.0 and fast 11.4, bench flow 10.4; signoff/pending: ci_time). The power-by-block table above is of the CI run of a675708
(bench loop's power row is 7.0935 mW at tt in both runs).

Not met or open (signoff/pending):
- spe in steady state with mismatch: every one of 20 samples within 80 ps at tt, slow and fast (worst 52.1, 66.8
  and 36.7 ps, seed 11 each; row spe judges tt), short of the design aim of 40 ps at tt and slow; the integral
  pump's steering switches set the spread (docs/notes/cp.md, docs/runs/spe_split_tt.txt).
- the integral pump's current sources at slow's low lock points: +9.1 mV nominal, -8.3 mV in the worst slow
  sample, against the aim of >= 50 mV.
- crossed corners: bench model misses bw_n12 / bw_n20 at ss -40 C (5.08 / 5.09 MHz) and at ff with wcs passives
  (3.62 / 3.63 MHz), and gives no figure at ff 1.14 V 125 C (its window below the preset); every other bench
  meets its rows at the four crossings (docs/runs/crossings_*).
- rj_stretch (9 ps) is missed at slow, 11.70 ps (a stretch row; it gates nothing).

Not run: a transistor-level closed loop from reset (cold start and band search run on the model with the logic;
the spec allows this); phase noise or jitter from a transient (ngspice's devices are silent in transient: rj is
an estimate from .noise); drawn layouts of the pfd, pumps, divider, d2s, preset, C1 and C2 (only the vco is
drawn; their wire loads are estimates); extraction of the logic's layout beyond the flow's own RC; the kit's
DRC and LVS of the logic's GDS; a gate-level simulation of the routed logic; mismatch at slow and fast in CI;
supply noise and an on-chip regulator (a later part of the IP).
