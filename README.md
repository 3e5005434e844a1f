# bioclockring

bioclockring is the core clock IP of a many-core accelerator: a self-biased ring PLL on IHP SG13G2
(1.2 V sg13_lv devices) that makes 0.6 to 1.0 GHz in 100 MHz steps from a 50 MHz reference, at 1.14 to
1.26 V and -40 to 125 C. It follows Maneatis's self-biased technique ("Low-Jitter Process-Independent DLL
and PLL Based on Self-Biased Techniques"): a replica bias sets the ring's tail current I_D and swing, both
charge pumps take their currents from that bias as ratios of I_D, and the proportional pump drives the
bias generator's Vbp half-replica, whose ~1/g_m stands in for the loop filter's resistor. Every analog
block is designed at transistor level on the kit; leaf cells are xschem schematics, the levels above are
hand-written SPICE.

This is the first loop: every block is a first-cut transistor design, and the whole loop locks at the
typical corner. The logic (band search, pump code, lock detector, registers), the SystemVerilog model,
the jitter budget by source, the layout and the datasheet are not built yet (signoff/pending).

## Block diagram

```
              +-----+  up/dn   +---------+ vctrl  +-------------------------------------+
  ref ------->|     |--------->| cp (I1) |---+--->| vco: bias (replica, Vbp half-replica)|
              | pfd |          +---------+   |    |      3 x delay_cell + 3 x cap_bank  |--outp/outn--+
  fb  +------>|     |--------->| cp (I2) |---|--->| iprop (enters the Vbp half-replica) |             |
      |       +-----+  up/dn   +---------+   |    +-------------------------------------+             |
      |        pfd_en            (code 12)  C1 66 pF   vbn, vbp to both pumps   C2 1.2 pF on vbp      |
      |                                      |  vc_preset (preset_n)                                  |
      |                                                                                               v
      |   +---------------+    q2     +-------------------+                    +-----+
      +---| counter /M    |<----------| tspc_div2 (/2)    |<------ clk_out ----| d2s |---> clk_out (100 fF)
      fb  | M = 6..10     |           +-------------------+                    +-----+
          +---------------+   div_rst_n resets both; N = 2 M = 12..20
```

## Results

Every row of the specification (limits: signoff/pll.limits.toml). Source says whether a figure comes from
the model, the schematic or an extracted layout; no layout is drawn yet, so every transistor figure is
schematic. "Run" names the bench and corner that made the figure.

| row | figure | limit | source | run | status |
|---|---|---|---|---|---|
| ring_low | 0.532 GHz (worst: fast, 125 C) | <= 0.6 GHz, every corner, -40 and 125 C | schematic | ring bench, every corner and both temperatures (docs/runs/ring_tt.txt, ring_slow.txt, ring_fast.txt) | met |
| ring_high | 1.098 GHz (worst: slow, 125 C) | >= 1.0 GHz | schematic | ring bench, as above | met |
| band_overlap | 18.5 % (worst: fast, 125 C) | >= 5 % | schematic | ring bench, as above | met |
| bw_n12, bw_n20 | not measured | 1.5-3.5 MHz | model | bench `model` not built | pending |
| peak_n12, peak_n20 | not measured | <= 1.5 dB | model | bench `model` not built | pending |
| rj | not measured | <= 12 ps rms (estimate from device noise) | model | bench `model` not built | pending |
| rj_stretch | not measured | <= 9 ps rms | model | bench `model` not built | stretch, gates nothing |
| cold_start | not measured | <= 25 us | model with the logic | not built | pending |
| spur | -45.1 dBc at tt; -46.3 dBc at fast | <= -32 dBc at 1.0 GHz | schematic | loop bench at every corner (`signoff run`, CI) | pending: no figure at slow, where the loop does not lock |
| spe, spe_corners | not measured | <= 80 ps | schematic | bench `pfdcp` not built | pending |
| power | 2.39 mW | <= 14 mW at 1.0 GHz, tt | schematic | loop bench tt (last 20 reference cycles in lock) | met |
| lock_tt | locked in 0.34 us; last 20 cycles within 78 ps, moving 0.6 ps a cycle | locked | schematic | loop bench tt (signoff sim) | met |
| lock_corners | tt and fast lock (fast: 0.34 us, 53 ps); slow does not: the error drifts to -273 ps by 1.2 us | locked at every corner | schematic | loop bench at every corner (`signoff run`, CI) | pending |
| model_agree | not measured | <= 20 % | model vs schematic | needs the model | pending |
| same_ratio | not measured | <= 10 % (stretch) | model | bench `model` not built | stretch, gates nothing |
| logic_bench, reset_x | not measured | 0 | logic | not built | pending |
| route, setup/hold slow/fast | not measured | 0 violations, slack >= 0 | flow | not built | pending |

Loop bench at tt, N = 20, 1.0 GHz (schematic; `signoff sim signoff/pll.toml loop --corner tt`): preset band 2
at vctrl 0.495 V (ring K_V -4.98 GHz/V there), first fb edge 0.9995 ns after its reference edge, lock after
0.34 us, last 20 cycles within 78 ps (a static offset, see docs/design-notes.md) and moving 0.6 ps a cycle,
output period within 0.0006% of 1 ns, reference spur -45.1 dBc, supply power 2.39 mW. The run is 557 MOS and
85 kit passives, 63,809 time steps for the 1.2 us closed loop, 968 s for that run and 1,150 s for the whole
bench on one core, 66 MB of memory (in CI, with the other corners beside it: 691 s and 887 s);
docs/plots/lock_tt.png. Noiseless transient: no jitter figure comes from it. The slow and fast figures come
from CI's `signoff run` of the same bench (the same figures as the development runs of the bench script).
The whole `signoff run` took 21 minutes on 8 cores.

## Signals of `pll` (spice/pll.spice)

| signal | direction | domain | description |
|---|---|---|---|
| ref | in | 50 MHz | reference clock (CMOS) |
| clk_out | out | 0.6-1.0 GHz | output clock, d2s output, drives 100 fF |
| fb | out | ref | divided clock at the PFD (observation) |
| band2..band0 | in | static | ring band: 0 fastest .. 7 slowest |
| icode3..icode0 | in | static | integral pump code, unit I_D/256 (in use: 2) |
| m3..m0 | in | static | counter ratio M = 6..10, N = 2 M |
| preset_n | in | static | low: vctrl held at the preset divider (~0.55 V at tt); high: vctrl free |
| pfd_en | in | ref | low: PFD held reset, both pumps steered to their dumps |
| div_rst_n | in | async | low: /2 and counter held reset; the first fb edge follows the first clock edge after release |
| vdd, vss | supply | | 1.14-1.26 V |

## Use

Tools this project needs, on the machine: the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice (45, with
the kit's OSDI models), python3 with numpy, and `signoff`, the sign-off command. `signoff` judges every row
of the specification; only its last line `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that all that
failed is on the pending list, signoff/pending, which CI prints).

The main job, the all-transistor lock at the typical corner (about 20 minutes on one core; writes
docs/plots/lock_tt.png):

    make lock

The tests: pytest, then `signoff run` whole on each configuration in signoff/ (CI runs this, `.ci/run`):

    make test

Both set up what they need (a Python venv with numpy, matplotlib and pytest; the xschem netlists).
Long sweeps are make targets whose results are recorded: `make ring-corners` (the ring bench at every
corner and both temperatures, into docs/runs/).

## Files

| path | what |
|---|---|
| xschem/*.sch | leaf cells: pfd, cp, bias, delay_cell, cap_bank, d2s, tspc_div2, counter, vc_preset |
| spice/vco.spice, spice/pll.spice | the levels above, hand-written SPICE |
| benches/ring.sp | ring bench (deck): window, band coverage and overlap, tuning data |
| benches/loop.py | loop bench (command): the whole transistor loop, lock, spur, power |
| benches/{bias,cp,pfd,vc_preset,divider}.sp | block development decks (run by hand, figures in docs/notes/) |
| pllmeas/ | measurement code of the loop bench (edges, lock, spur, power, device count), with tests |
| scripts/ | netlister (xschem to build/netlist), plots (lock transient; tuning curves from the ring deck rerun at 27 C by tuning_run.sh) |
| model/loop.py, model/budget.py | linear loop and kappa budget, with tests |
| dev/loop_behavioural.sp | development deck: the loop on behavioural blocks (not the IP) |
| docs/review.md, docs/design-notes.md, docs/logic.md | review table, design failures, the logic's rules |
| signoff/pll.toml, signoff/pending | sign-off configuration and the open items |
| tests/faults/ | planted faults (patches applied to a copy by signoff) |

## Changelog

| landing | what changed |
|---|---|
| first loop | every block as first-cut transistors; the loop locks at tt in ngspice; ring and loop benches; measurement code, loop model and kappa budget with tests; one planted circuit fault on the ring bench |
