# Layout: the drawn vco (layout/vco.tcl)

The vco (ring, band bank, replica bias) is the IP's one layout, drawn by layout/vco.tcl in Magic on the kit's
device generators (magic::gencell with sg13g2::sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd), every wire at
explicit coordinates. `make layout` writes build/layout/vco.gds (Magic's GDS, then layout/gds_fix.py adds the
rppd resistors' EXTBlock layer, which Magic's generator leaves out and without which the kit's extraction finds
no resistor). `make layout-plot` draws docs/plots/vco_layout.png from that GDS (scripts/plot_layout.py).

## Floorplan (um)
One row 254 x 45 (area 11,430 um2 by signoff's figure vco.area_um2):
- x 0..46: bias, 46 x 45. The 41 um compensation MIM (XCC) covers it; under it the replica (MR1..MR4) at the
  left, the amplifier and start-up, the two rppd resistors upright, and the half-replica (MP1..MP4) at the right
  edge next to slice 1, the stage it copies. Ports vctrl, iprop on metal3 at the left edge.
- x 46..60: routing gap: the crossover's two metal4 risers onto stage 1's inputs, vbn's and vbp's risers from the
  bias's right edge onto the row's tracks, the vss strap from the bias's rail to the row's middle rail.
- x 60..240: three alike slices in the same orientation, 60 um each: cap_bank (y 0..14.4) under its delay_cell
  (y 14.4..44.4). Stage k's outputs leave its right edge on metal3 at the heights of stage k+1's inputs, so the
  stages abut; each output also drops on a metal4 strap (x 26 and 33 in the slice) onto its bank. vbn, vbp and
  the band bits b0..b2 run the row's length on metal3; vss is the rail between bank and stage, vdd the rails at
  the top and bottom.
- Crossover: stage 3's outp and outn run back over the delay cells on metal5 (two ~195 um returns 2 um apart) and
  come down in the gap, outn onto stage 1's inp and outp onto its inn.
- x 240..254: the outputs' run to the block edge (ports outp, outn; d2s attaches there) and the vdd strap that
  joins the banks' bottom rail to the stages' top rail.

Matching: the three slices are one cell each (delay_cell, cap_bank) placed alike; inside a delay_cell everything
on outp is the mirror image of what is on outn about the slice's centre line (pair, loads, straps); inside a
bank the outn half mirrors the outp half and all 14 units are one generated cap in one orientation.
Dummies at the row's ends: a column of two dummy MIM units (the bank's unit, same generator call) one pitch
beyond slice 1's first and slice 3's last unit (plates x 53.1..59.7 and 240.3..246.9), with the Metal5 tabs of a
unit, both plates on vss, so that the outer units of the outer banks see the same neighbour at the same spacing
as the units between slices (MIM edges 1.8 um apart at both ends, as between slices). LVS drops them as shorted
dummies. The delay cells' devices sit 20 um in from each slice's edges with their own wells and taps, so each
stage's devices see alike surroundings at both ends of the row; no MOS dummies are drawn.

## Checks (signoff, this layout)
- `signoff run signoff/vco.toml` whole on the first build (before the dummies), 2026-12-22: SIGNOFF PASS (lvs, drc,
  pex, spec: vco_high at every corner and both ends, faults: the layout fault caught). With the dummies:
  `--only drc,lvs` passed (LVS match, DRC 0); CI on a clean clone of commit 849f2ce (with the dummies), 2026-12-22:
  SIGNOFF PASS, vco_high worst 1.189 GHz at slow 125 C, the layout fault caught (README results).
- `signoff run signoff/vco.toml --only drc,lvs` on the first build of the assembled row: LVS 1 of 1 passed (Magic
  extraction, netgen against build/netlist/vco.spice, the vco with its leaves and no estimated wire loads), DRC 0
  errors in the kit's KLayout deck. Density and antenna rules are not run by signoff (its notes say so).
- Each leaf alone (scratch configurations, not kept): delay_cell, cap_bank and bias each LVS-matched and DRC clean.
- Planted fault vco_crossover_swapped (tests/faults/vco_crossover_swapped.patch: the two returns swapped at stage
  1's inputs, so the ring has an even inversion): on a scratch copy, `make layout` then `signoff extract` gave
  "the layout does not match the schematic: devices wired differently" (stage 2's pair on stage 1's outputs).

## Extracted capacitance (Magic, capacitance only, tt; read from the leaves' extracted netlists)
| net | extracted wiring | schematic's estimate (removed from the drawn block) |
|---|---|---|
| stage output (delay_cell alone) | 12.9 fF total, 3.1 fF to vss; outp-outn 1.3 fF | 7.6 fF a node (17.7 fF on stage 3's) |
| bank, code 0, each output | 35.0 fF (the bank at 1 GHz, outputs at 0.85 V; schematic 14.9 fF) | - |
| vbn (bias alone) | 20.7 fF | 16.9 fF in the bias + 22 fF along the row |
| vrep / ax / am / vh (bias) | 22.1 / 22.2 / 10.5 / 14.7 fF | 8.5 / 7.6 / 1.7 / 3.4 fF |
The bank's code-0 excess is ~8.6 fF of direct wiring on the output plus the bottom nodes' wiring (22.5 fF on
sp2, 13.0 on sp1, 7.3 on sp0) in series with the off units; the bottom nodes couple to each other (sp1-sp2
5.5 fF), so b0's step is 42.0 fF with b2 off and 38.2 fF with b2 on: the bank's DNL from that scratch ac deck
is 0.078 LSB extracted against 0.043 schematic (row bank_dnl, max 0.25, is still run on the schematic bank).

## The extracted ring (bench vcoring, signoff/vco.toml)
Development run `signoff sim signoff/vco.toml vcoring --corner tt --at temp=-40` on the extracted vco (the
first build): window 0.36-0.68 V (the ring's own dc tests, as the ring bench's), band 0 at 0.36 V 1.876 GHz,
band 0 at 0.68 V 0.248 GHz; bands 1..5 at 0.36 V 1.399, 1.097, 0.900, 0.765, 0.667 GHz. The same deck on the
schematic without wire loads (`--schematic`): band 0 3.196 GHz at 0.36 V, bands 1..6 2.095, 1.489, 1.146, 0.927,
0.777, 0.669 GHz. Band 0 runs at 0.59 of the bare schematic, band 5 at 0.86: the fixed parasitics weigh most
where the bank adds least. Against the ring bench's schematic with estimated wire loads (2.768 GHz, band 0 at
tt -40 C, docs/notes/ring.md) the drawn ring's band 0 is 0.68.

Bench vcoring at every corner and both ends, from that whole sign-off run (extracted vco, before the dummies,
which add only vss-to-vbn coupling under the left column); window from the ring's own dc tests; f in GHz:
| corner, temp | window (V) | f_highest (band 0 at the low end) | band 0 at the high end | band 7 at the low / high end |
|---|---|---|---|---|
| tt -40 C | 0.36-0.68 | 1.876 | 0.248 | 0.532 / 0.0566 |
| tt 125 C | 0.41-0.77 | 1.739 | 0.284 | 0.515 / 0.0714 |
| slow -40 C | 0.33-0.57 | 1.245 | 0.229 | 0.319 / 0.0489 |
| slow 125 C | 0.38-0.67 | 1.193 | 0.223 | 0.315 / 0.0509 |
| fast -40 C | 0.38-0.78 | 2.757 | 0.307 | 0.885 / 0.0777 |
| fast 125 C | 0.44-0.88 | 2.423 | 0.335 | 0.815 / 0.0931 |
vco_high (min 1.0 GHz) is met everywhere, by 19 % at slow 125 C. What it means for the loop: at slow -40 C band 0
falls from 1.245 GHz at 0.33 V to 0.229 GHz at 0.57 V (ln f slope -7.1 /V), so at the present preset level
(0.431 V, 98 mV above the window's low end, docs/notes/ring.md) band 0 makes ~0.61 GHz (interpolated in ln f,
not run), against 1.143 GHz on the schematic with wire loads: the preset's bracket of 1.0 GHz (row
preset_bracket) is lost at slow on the drawn vco. Band 0 would make 1.0 GHz at the preset only if the preset
sat within ~30 mV of the window's low end at slow. The re-fit (more ring current for the same window, i.e. wider
loads with the replica and pump units scaled, or less parasitic load on the stage outputs) is open
(pending vco_in_loop).

## The PLL's ring bench on the extracted vco (a study on a scratch copy, not the committed configuration)
A scratch copy of the project with one entry added to signoff/pll.toml (`[[cell]] name = "vco"`, layout
build/layout/vco.gds, schematic build/netlist/vco.spice; bias, delay_cell and cap_bank still listed for the
benches that use them alone) ran `signoff sim signoff/pll.toml ring` at slow and tt (one temperature pass,
2026-12-22, before the dummies). signoff accepted it: each run's netlist is the extracted flat vco, and a deck's
own `.include` of spice/vco.spice is dropped. The dc figures (window, t_reset, preset) equal the schematic's.
| run | f_highest (GHz) | f_lowest (GHz) | band_overlap (%) | preset_bracket (%) | lock_margin (mV) |
|---|---|---|---|---|---|
| slow -40 C, extracted (schematic) | 1.229 (1.827) | 0.0495 (0.0524) | 278.4 (221.9) | -24.1 (+14.3) | 41.6 (70.0) |
| slow 125 C | 1.216 (1.792) | 0.0513 (0.0543) | 297.0 (243.7) | -12.4 (+30.4) | 50.9 (41.4) |
| tt -40 C | 1.875 (2.756) | 0.0572 (0.0610) | 459.2 (375.3) | +1.5 (+52.1) | 123.8 (116.2) |
| tt 125 C | 1.732 (2.528) | 0.0720 (0.0767) | 365.3 (305.8) | +15.5 (+42.1) | 98.5 (103.3) |
Extracted over schematic, per band: 0.66-0.68 in band 0, 0.75 in band 1, 0.80 in band 2, 0.94 in band 7 (a
fixed extra load of 35-42 fF a node, 0.8-1.0 bank unit; the unit's step within 4 %). Band span at the preset
f0/f7 falls from 5.9 to 4.15 (slow -40 C). Fast was not run.

Re-fit estimates from those runs (arithmetic on the figures, nothing simulated): the preset's frequency must rise
~1.32 x (1 + margin), set by slow -40 C band 0: ~1.5x the preset cell's load current (preset ~66 mV lower at slow
-40 C, ~31 mV above the window's low end); with that alone fast 125 C band 7 would leave 0.6 GHz, so the bank
unit grows with it (5.70 um for 3 % margin each side, 5.85 um for 5 %, 6.24 um for 10 %), or the layout's fixed
load falls (the crossover returns give stage 3's outputs 49 fF against 27 fF on the inner nodes; the bank's
bottom-node wiring 22.5 / 13 / 7.3 fF). The pump-code table follows the extracted band ratios (geometric mean of
the twelve window-end sets: 1, 0.707, 0.543, 0.439, 0.373, 0.322, 0.285, 0.255); with the preset higher the
crossover rises ~1.15x, so pcode 58 -> ~50; C1 and C2 can stay (zeta >= 1.2 where lowest, vbp's extracted 35 fF
~3 % of its node). The python benches need small edits to take the drawn vco (charz.py and loop.py: no include
of spice/vco.spice, ports from the netlist; noise.py: the tail probe by its flat name x1_tail).

## The loop on the drawn vco: re-fit, attempt 1 (a development configuration, not signoff/pll.toml)
What changed in that configuration: signoff/pll.toml listed the vco, the band bank and the replica bias with their
layouts (so every bench got the extracted netlists; delay_cell stayed the schematic, a measurement fixture alone);
the benches took the vco from signoff's netlist; the bank's unit grew from 5.4 x 5.4 to 5.9 x 5.9 um (the bank
15.4 um tall, the row 254 x 45.4 um, 11,532 um2; DRC 0 and LVS match by `signoff run signoff/vco.toml --only
drc,lvs`, and each leaf alone); Rset 13 -> 7.2 um (I_pre ~1.8x); the pump-code table from the drawn ring's band
ratios (1, 0.690, 0.523, 0.419, 0.354, 0.303, 0.266, 0.237; icode 12 at N = 20 in band 2, pcode 58); the planted
faults of the bank and the bias planted in both views (schematic and drawing), each caught on a copy.

How the unit and Rset were chosen (scratch decks: the extracted vco with its d2s and /2 load, vc_preset on its own
node, the ring run at the preset level; fast 125 C band 7, slow 125 C band 0; the unit scaled in the extracted
netlist): Rset 13, 10, 9, 8 um gave band 7 at fast 125 C 0.469, 0.546 (5.4 um unit), 0.511, 0.542, 0.578
(5.9 x 5.4 um), 0.478, 0.507, 0.541 GHz (5.9 x 5.9 um) and band 0 at slow 125 C 0.877 (13 um), 1.005-1.009,
1.059-1.061, 1.120-1.122 GHz; slow -40 C found no operating point in those decks and was taken from the ring bench
(0.759 GHz at 13 um) and the vcoring run's curve.

Ring bench on that configuration (`signoff sim signoff/pll.toml ring --corner slow,fast,tt`, 2026-12-22; signoff
marked the six runs failed for an ngspice message from a first form of the window records' length test, later
mended, so these are the deck's own printed figures, not a sign-off):
| corner, temp | window (V) | preset (V), above the low end (mV) | band 0 / band 7 at the preset (GHz) | f_highest (GHz) | preset_bracket (%) | band_hold (mV, picked here) |
|---|---|---|---|---|---|---|
| slow -40 C | 0.334-0.569 | 0.368, 34 | 1.035 / 0.230 | 1.197 | 3.5 | 10.1 |
| slow 125 C | 0.374-0.669 | 0.384, 9 | 1.148 / 0.269 | 1.185 | 14.8 | -22.2 |
| tt -40 C | 0.360-0.679 | 0.434, 74 | 1.397 / 0.341 | 1.827 | 39.7 | 48.6 |
| tt 125 C | 0.411-0.769 | 0.448, 37 | 1.515 / 0.395 | 1.688 | 34.2 | 26.4 |
| fast -40 C | 0.385-0.779 | 0.505, 120 | 1.820 / 0.495 | 2.655 | 17.6 | 96.5 |
| fast 125 C | 0.437-0.788 | 0.518, 80 | 1.938 / 0.567 | 2.380 | 5.5 | 73.3 |
ring_low (0.165 GHz worst, fast 125 C), ring_high (1.185 GHz, slow 125 C), band_overlap (199 %) and
preset_bracket (3.5 %, slow -40 C) held; band_hold missed at slow, picked at 125 C and held at -40 C: the target
0.9 GHz goes to band 1 (0.804 GHz at the preset, nearer in ratio than band 0's 1.148), and band 1 reaches only
0.812 GHz at -40 C, at the window's low end (the tail leaves saturation there: vdss - vds +10 mV at 125 C, +3 mV
at -40 C). Band 1 is picked for targets up to sqrt(0.804 x 1.148) = 0.961 GHz, so its range at -40 C would have
to reach that: ~18 % more speed at the slow corner's window low end. The bank and the preset can't give it (a
smaller unit speeds band 1 but loses the bracket at fast 125 C; a lower preset loses band 0's 1.0 GHz); the stage
must be faster there, or the drawn wiring lighter (the crossover returns give stage 3's outputs 49-51 fF against
27 fF on the inner nodes).

Model and loop on that configuration (`signoff sim signoff/pll.toml model` and `loop --corner slow,fast,tt`,
2026-12-22, the model fitted on the extracted vco): bw_n12 2.64 / 3.18 / 2.86 MHz and bw_n20 2.54 / 2.36 / 2.97
MHz (fast / slow / tt), peaking 0.28-0.51 dB; the settling runs locked at every corner (band 2 at fast, 0 at slow,
1 at tt; last-20-cycle edge error 40 / 9.4 / 34 ps, model_error 2.8 / 3.1 / 2.2 %), and the runs started in lock
held (lock_tt and lock_corners met); spur -42.7 dBc worst (slow), power 3.11-6.26 mW (6.26 at fast: the preset's
faster bands lock at a higher I_D). rj, an estimate from simulated device noise: 9.2 ps fast, 15.1 ps slow (13.0
and 15.7 on the schematic); cold start 23.5 us at fast and slow. The tt model run passed its 45-minute limit with
the machine loaded (three other benches beside it) and gave no figure.

What would give the slow corner its speed (a what-if on the extracted netlist, scratch decks after
benches/vcoring.sp's window tests, slow -40 and 125 C, 2026-12-22; each finger of the flat netlist widened, the
drawn wiring kept, so a redraw would differ; not run: the loop, noise, the fast and tt corners but for a few
points). Band 0 / band 1 at the window's low end against the attempt-1 ring, at -40 C:
| change | window low end (V) | band 0 | band 1 | vco current | at the preset: fast 125 C band 7 / slow -40 C band 0 (GHz) |
|---|---|---|---|---|---|
| as drawn (attempt 1) | 0.326 | 1.230 GHz | 0.839 GHz | 2.98 mA | 0.566 / 1.034 |
| input pair 2x (replica's pair copy alike) | 0.269 | x1.13 | x1.20 | x1.35 | 0.587 / 0.939 (bracket lost) |
| tail 2x (replica MR1, half-replica MP1 alike) | 0.293 | x1.16 | x1.16 | x1.17 | 0.567 / 1.061 |
| tail 2.5x (alike) | 0.284 | x1.20 | x1.21 | x1.22 | 0.567 / 1.073 |
| whole stage 1.25x | 0.321 | x1.16 | x1.20 | x1.27 | 0.694 (bracket broken) / 1.174 |
| stage 3's wiring as the inner nodes' (upper bound) | 0.326 | x1.09 | x1.07 | x1.00 | 0.583 / 1.127 |
| tail 2x, crossover returns spaced (coupling 14.3 -> 2.6 fF) | 0.293 | x1.23 | x1.22 | x1.17 | 0.578 / 1.127 |
A wider tail keeps the tail saturated to a lower vctrl without loading the outputs, so it moves only the window's
low end (f at the preset within 2-4 %, the bracket kept); with the replica left as it is, the stage sinks twice
what the loads pass and the window shrinks instead (0.44-0.57 V at slow -40 C). The ~18 % band_hold needs comes
from a 2.5x tail, or a 2x tail with the two crossover returns moved apart; that redraw and its ring bench are the
next attempt.
