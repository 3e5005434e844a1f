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
<!-- end of generated datasheet figures -->

FIGURES_NOTES

## Power and area by block

POWER_AREA

## Plots
- Tuning curves: docs/plots/tuning_tt.png. TUNING_RUN
- Lock transient: docs/plots/lock_tt.png. LOCK_RUN
- Phase noise by source: docs/plots/phase_noise_tt.png. PN_RUN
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
the schematic vco; the four crossed corners (ss -40 C, ff 125 C, ff with passives wcs, ss with bcs); the model's
cold start at every N and corner; spe's 20 mismatch samples at slow and fast.

Not met or open (signoff/pending):
- spe with mismatch at slow and fast: the long sweep's worst samples are 90.7 ps (slow) and 105.6 ps (fast),
  one of 20 each over 80 ps; row spe judges its samples at tt only (its worst in the table). Cause not isolated.
- three benches give no figure at crossed corners (ring at ss with bcs passives, divider and pfdcp at ss -40 C):
  bench-side causes, recorded in docs/design-notes.md (Long sweeps), not fixed.
- rj_stretch (9 ps) is missed at slow, 11.70 ps (a stretch row; it gates nothing).

Not run: a transistor-level closed loop from reset (cold start and band search run on the model with the logic;
the spec allows this); phase noise or jitter from a transient (ngspice's devices are silent in transient: rj is
an estimate from .noise); drawn layouts of the pfd, pumps, divider, d2s, preset, C1 and C2 (only the vco is
drawn; their wire loads are estimates); extraction of the logic's layout beyond the flow's own RC; the kit's
DRC and LVS of the logic's GDS; a gate-level simulation of the routed logic; mismatch at slow and fast in CI;
supply noise and an on-chip regulator (a later part of the IP).
