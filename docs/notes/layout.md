# Layout: the drawn vco (layout/vco.tcl)

The vco (ring, band bank, replica bias) is the IP's one layout, drawn by layout/vco.tcl in Magic on the kit's
device generators (magic::gencell with sg13g2::sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd), every wire at
explicit coordinates. `make layout` writes build/layout/vco.gds (Magic's GDS, then layout/gds_fix.py adds the
rppd resistors' EXTBlock layer, which Magic's generator leaves out and without which the kit's extraction finds
no resistor). `make layout-plot` draws docs/plots/vco_layout.png from that GDS (scripts/plot_layout.py).

## Floorplan (um)
One row 203 x 59 (area 11,977 um2 by signoff's figure vco.area_um2, with the replica bias of commit 4176aec),
drawn since the redraw of the section "The redrawn row" at the end (the first drawing, 254 x 45, is the one the
sections between describe). vco.tcl reads the bias's size and port heights from layout/bias.tcl and places the
rest from its right edge; x below are for the 88 um bias:
- x 0..88: bias, 88 x 45, top-aligned with the row (its vdd rail on the delay cells' top rail; below y 14 empty):
  the replica, amplifier and start-up, the half-replica at its right edge next to slice 1, the stage it copies,
  the 41 um compensation MIM over its right half (layout/bias.tcl, docs/notes/bias.md). Ports vctrl, iprop on
  metal3 at the left edge.
- x 88..102: routing gap: the crossover's two metal4 risers onto stage 1's inputs, vbn's and vbp's risers from the
  bias's right edge onto the row's tracks, the vss block (m1..m4) from the bias's bottom rail block to the row's
  middle rail and the vss pin, the vdd drop from the TopMetal1 trunk onto the bias's top rail, and below y 29 the
  left column of dummy bank units (section "DC current of the drawn ring and row").
- x 102..189: three alike slices in the same orientation, 29 um each (the bank's own width): cap_bank (y 0..29, a
  4 x 4 array of unit slots at 7.25 um pitch) under its delay_cell (y 29..59). Stage k's outputs leave its right
  edge on metal3 at the heights of stage k+1's inputs, so the stages abut (~28 um of track from one stage's
  strap to the next stage's gates); each output drops on a metal4 strap (x 10.5 and 17.5 in the slice) 4 um into
  its bank, onto the drop slot's Metal5 island and TopVia1. vbn, vbp and the band bits b0..b2 run the row's length
  on metal3 (the bits each under its own units); vss is the rail between bank and stage (m1 + m2), vdd a
  TopMetal1 trunk in the delay cells between the crossover's returns with a drop over each half stage, and the
  banks' bottom rail (the keepers).
- Bank, each half (outp left, outn its mirror image about the slice's centre line): two columns of four slots;
  rows 0-1 the four b2 units (their plates joined on Metal5 across the gaps between them), row 2 the two b1 units
  (joined likewise), row 3 the b0 unit and the drop. Each bit's bottom node is its plates, one via stack in a gap
  between them (via4 0.83 um from every MIM edge) and its own switch right under it: one device a bit, a finger
  per unit (b2 nf 4, b1 nf 2, b0 nf 1) sharing drain strips. b2's keeper sits in the bottom nwell row (4 um
  riser); b1's and b0's beside their switches, in a small nwell shared with the other half's keeper on the
  centre line, where an m2 spine brings vdd up from the bottom rail. Top plates join on TopMetal1 bars down each
  column.
- Crossover: stage 3's outp and outn run back over the delay cells on metal5, ~100 um each, one each side of the
  vbp track (delay cell y 23.9..24.9 and 28.7..29.7, over the loads' vdd plate and the vdd rail, 3.8 um apart),
  and come down in the gap, outn onto stage 1's inp and outp onto its inn.
- x 189..203: the outputs' run to the block edge (ports outp, outn; d2s attaches there), the right column of dummy
  units, the vdd pin's block (m1 plate, the pin, stacked to the trunk's TopMetal1) and the m2 strap down to the
  banks' bottom rail.

Matching: the three slices are one cell each (delay_cell, cap_bank) placed alike; inside a delay_cell everything
on outp is the mirror image of what is on outn about the slice's centre line (pair, loads, straps); inside a
bank the outn half mirrors the outp half and all 14 units are one generated cap in one orientation. The unit
array runs on unbroken from slice to slice (0.65 um between plates everywhere); a column of four dummy units
(the bank's unit, same generator call) one pitch beyond slice 1's first and slice 3's last column, both plates
on vss (Metal5 joined across the row gaps, TopMetal1 down the column, tied through a TopVia1 and a via stack to
the gap's vss block and to the banks' vss rail), gives the outer units the neighbour every inner unit has. LVS
drops them as shorted dummies. The delay cells' devices sit 5 um in from each slice's edges with their own wells
and taps, so each stage's devices see alike surroundings at both ends of the row; no MOS dummies are drawn.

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

## The redrawn row: 29 um slices, the bank's switches under their units, the returns apart (2026-12-23)
What changed (layout/delay_cell.tcl, cap_bank.tcl, vco.tcl; the floorplan section above): the slice pitch from
60 to 29 um, the bank's own width (a 4 x 4 array of the same 5.4 x 5.4 um unit, the halves mirrored); each bit's
units together, their plates joined on Metal5, one via stack into a gap between them and one switch device a bit
(a finger a unit, drain strips shared) right under it; b1's and b0's keepers beside their switches; the ring
stage's tail at 16 fingers (48u, the schematic's); the crossover returns ~100 um long, one each side of vbp, 3.8
um apart (edges; 1 um on the first drawing). The row is 161 x 59 um with the first bias (9,499 um2, from 11,430),
203 x 59 um (11,977 um2) with the 88 um bias of commit 4176aec.

Checks: `signoff run signoff/vco.toml --only drc,lvs`: LVS match (106 devices, 44 nets, the first bias), DRC 0 (the
kit's KLayout deck); again on the tree of 4176aec (the rebuilt bias): DRC 0, LVS match, the fault caught. `--only faults`: vco_crossover_swapped (regenerated for this vco.tcl) caught; on a scratch copy, the patch
applied, `make layout` and `signoff run --only lvs` gave "devices wired differently" (stage 2's pair, X2/XM1 and
X2/XM2, on stage 1's outputs). Magic's own full-style DRC (not signoff's) flags MIM.e (TopMetal1 within 0.6 um of
a MIM, 87, the bank's bars beside their own units and the bias) and MIM.i / Slt.c in the bias alone, as it did on
the first drawing (77, 10, 3).

Extracted wiring, fF: the sum of Magic's capacitors on the net (to every other net and the substrate) in
build/extracted/vco.merged.spice of each build; the first drawing rebuilt from its committed layout files and
extracted against its own 24u-tail schematic. The bank at code 0: Magic's flat extraction of cap_bank alone
(substrate on vss), an ac deck at tt 27 C, outp at 0.85 V with 1 V ac at 1 GHz, outn held at 0.85 V, C = Im(I)/w
(this deck reads 38.3 fF on the first drawing's bank, where the table above has 35.0 from its own deck).
| net | this drawing | first drawing | schematic's estimate (spice/vco.spice before this section) |
|---|---|---|---|
| stage 1 outputs n1p / n1n | 25.4 / 25.1 | 27.0 / 26.9 | 7.6 |
| stage 2 outputs n2p / n2n | 25.4 / 25.1 | 27.0 / 26.9 | 7.6 |
| stage 3 outputs outp / outn | 35.8 / 36.6 | 48.8 / 50.3 | 17.7 |
| of stage 3's: outp to outn | 5.5 | 14.2 | - |
| bank at code 0, each output (code 1 / code 7) | 31.3 (72.0 / 318.6) | 38.3 (80.1 / 317.7) | 14.9 (56.2 / 309.4), devices alone |
| bank bottom nodes sp2 / sp1 / sp0 | 12.3 / 7.5 / 4.1 | 22.9 / 13.5 / 7.3 | - |
| vbn (whole net, the first bias included; 106 with the bias of 4176aec) | 58.3 | 55.4 | 16.9 in the bias + 22 |
| vbp (whole net) | 29.6 | 35.8 | 3.4 in the bias + 22 |
| tail nodes x1..x3 | 16.6 | 11.4 | none |
A stage output's 25 fF: ~11.5 inside the delay cell (4.3 to vdd and 2.6 to the tail, mostly the generator's drain
strips beside the source strips), ~5 onto its own bank's bottom plates, ~4 the bank's top plates, the rest the
~28 um of track and the straps. A unit extracted alone carries 1.0 fF from its Metal5 plate and 0.7 fF from its
TopMetal1 pad to the substrate: ~12 fF an output at code 0 with this unit, whatever the drawing.

Band 0 (scratch point deck, not kept: the extracted vco with vcoring's load, d2s, /2, 10 + 100 fF; vctrl and band
bits static through 1 kOhm; 6 periods measured after 4 ns; ngspice, one thread; slow -40 C; the first bias, its
replica on the 24u tail, in both):
| vctrl (V) | 0.42 | 0.50 | 0.57 |
|---|---|---|---|
| this drawing (GHz) | 1.096 | 0.899 | 0.635 |
| first drawing, its three tails' fingers doubled in its extracted netlist | 0.973 | 0.794 | 0.564 |
| ratio | 1.126 | 1.133 | 1.126 |
| schematic without wire loads | 1.752 | 1.440 | 1.026 |
On the way (same deck, 0.42 V): the first cut of this row, with four switches a bit and every keeper in the
bottom row (drain risers of 14 and 22 um to sp1 and sp0), 1.028 GHz (x1.056); keepers beside their switches
1.053; one switch device a bit 1.096. What is left, by removing one class of extracted capacitors from the
netlist (same deck, 0.42 V; 1.096 as drawn): the bank's bottom-node wiring 1.314 GHz, the ring nets' wiring to
supplies and bias nets 1.267, the ring nets' coupling to each other 1.242, all wiring 1.930. The review expected
x1.15-1.2 in band 0 from the wiring; this drawing gives x1.13 (design-notes, layout 7).

The schematic's wire loads, re-estimated (spice/vco.spice, its comment block): 30 fF on each inner output, 42 fF
on stage 3's, 38 fF on vbn, 26 fF on vbp (were 7.6, 17.7, 22, 22). By the sum of the table: an inner output's 20
fF of direct wiring, 3 fF more for its antiphase coupling and the bank's 16 fF at code 0 less ~3.5 fF of switch
drain junction the drawing saves against the schematic's separate devices, ~36 fF; the ring's band 0 sets 30
(32 / 44 fitted within 2 % while the bias's replica still copied the 24u tail: slow -40 C 0.42 / 0.50 / 0.57 V
-0.3 / -1.2 / -1.6 %, tt -40 C 0.47 / 0.57 / 0.67 V +1.6 / +0.8 / +1.8 %; with the rebuilt bias of 4176aec they
read -4 to -6 % at slow -40 C, so 2 fF came off). vbn's 38 fF: the net's 106 fF less the 68 fF inside the drawn
bias (Magic, the bias cell alone). Check, the same point deck on the schematic with these loads (spice/vco.spice
and the leaves' own loads, as the PLL's benches include it) against the extracted vco, band 0, the bias of 4176aec:
| corner, vctrl (V) | extracted (GHz) | schematic with wire loads (GHz) | difference |
|---|---|---|---|
| slow -40 C, 0.30 / 0.44 / 0.58 | 1.674 / 0.853 / 0.250 | 1.645 / 0.825 / 0.242 | -1.7 / -3.3 / -3.3 % |
| tt -40 C, 0.32 / 0.50 / 0.68 | 2.489 / 1.221 / 0.296 | 2.514 / 1.223 / 0.299 | +1.0 / +0.2 / +1.2 % |
Other bands (slow -40 C, the earlier bias, 32 / 44 fF): band 1 at 0.42 / 0.57 V -1.2 / -2.0 %, band 7 at 0.42 V
+2.4 %. The tail nodes' wiring has no lumped load (it sits inside delay_cell); removing it from the extracted
netlist moves band 0 by 1 %.

Bench vcoring on this drawing (`signoff sim signoff/vco.toml vcoring --corner C --at temp=T`, the extracted vco,
the tree of commit 4176aec: this drawing with the rebuilt replica bias; f in GHz, at the window's low end unless
named; CPU 84-107 s a run):
| corner, temp | window (V) | band 0, low / high end | band 1, low / high end | band 7, low / high end |
|---|---|---|---|---|
| slow -40 C | 0.30-0.58 | 1.669 / 0.249 | 1.181 / 0.152 | 0.388 / 0.0447 |
| slow 125 C | 0.34-0.67 | 1.582 / 0.265 | 1.159 / 0.173 | 0.384 / 0.0531 |
| tt -40 C | 0.32-0.68 | 2.478 / 0.296 | 1.853 / - | - |
Against the first drawing's own figures (24u tail, the first bias; the table in "The extracted ring"): band 0 at
the window's low end 1.245 -> 1.669 GHz at slow -40 C (x1.34) and 1.193 -> 1.582 at slow 125 C (x1.33), the
window's low end 0.33 -> 0.30 V and 0.38 -> 0.34 V; band 1 at slow -40 C reaches 1.181 GHz at the low end, over
the ~0.96 GHz that band_hold needs (attempt 1: 0.839). That gain is the tail's and the bias's as well as the
wiring's. The drawing's own share, like for like (a study on scratch copies before the bias landed, not
delivered: MR1 and MP1 of the first bias 2x, in xschem/bias.sch, m 8 -> 16 each, and by doubling the same two
devices' m in the extracted netlists; the first drawing with its three tails also doubled in its netlist;
`-D extracted=` the edited netlist):
| slow, temp | window (V) | band 0: this / first drawing | band 1: this / first | band 7: this / first | band 0 at the high end |
|---|---|---|---|---|---|
| -40 C | 0.30-0.57 | 1.615 / 1.431 (x1.13) | 1.140 / 1.027 (x1.11) | 0.375 / 0.367 | 0.265 / 0.230 |
| 125 C | 0.34-0.66 | 1.559 / 1.387 (x1.12) | 1.139 / 1.026 (x1.11) | 0.377 / 0.369 | 0.284 / 0.249 |
Before the bias landed, with the first bias as committed (its replica on the 24u tail, so the ring's tails sank
more than the loads passed): window 0.42-0.57 V at slow -40 C (band 0 1.103, band 1 0.776 GHz) and 0.48-0.67 V at
slow 125 C (1.322, 0.984). Not run: the fast corner, tt 125 C, the PLL's ring, model and loop benches on this
drawing, noise.

## DC current of the drawn ring and row
The first row took the bias's 13.6 mA and the ring's 4.3 mA on 1.5 um m1 rails (vdd up to 17.9 mA on the delay
cells' rail to the pin at the right end, ~1200 % of the kit's figure; vss 13.6 mA on 1.5 um of m1 and 4 via1 cuts in
the gap, ~900 %), and the stage's finger strips on 0.26 um of m1 (up to 277 %). What changed:
- vdd: a TopMetal1 trunk, 1.64 um wide, in the delay cells (cell y 25.98..27.62, abutted into one trunk) between the
  two crossover returns, 1.08 um from each; a drop over each half of each stage (TopVia1, an m5 and an m4 island
  between the returns, a row of via1..via3 onto the loads' m1 plate clear of vbp's m3); the pin is now the m1 plate
  of a 5.5 x 12 um block at the right end stacked to TopMetal1 (the trunk's end); a drop in the gap onto the bias's
  m1..m4 at its right edge. No m1 joins the slices' rail to the pin or to the bias: the cells take their current
  from the drops, the bias from its own.
- vss: the gap's block, 8 um wide, m1, m2, m4 from the bias's bottom rail block to the pin, m3 in two islands clear of
  vbn's and vbp's m3, cut fields over all of it; the row's middle rail on m1 + m2 (m2 in the delay cell to y 1.8 and in
  the bank over its rail, layout/cap_bank.tcl), via1 rows along it.
- Inside the stage: the pair's tail strips m1 with a 0.3 um m2 over their lower part (where the strip has gathered
  more than m1 alone carries) and a via1 column along it, the middle strips with 0.3 um of m3 too over their lowest
  1 um, into an m3 part of the tail node; the loads' middle vdd strips 0.5 um over the whole finger; the drain strips
  on the generator's own 0.2 um m2 (no longer widened) with a via2 column along each, the m3 buses a comb (a finger
  over each drain strip, a band along the top), so that little m3 lies over the tail strips.
- The crossover's risers in the gap 3.3 um further right, clear of the vdd drop; the fault vco_crossover_swapped
  regenerated for these lines.

**Currents.** The operating point of docs/notes/bias.md (mos_ff res_bcs cap_bcs, 1.26 V, -40 C, vctrl 0.325 V; not
re-run here): I_D 1.442 mA a stage, the bias 13.61 mA. Fully steered, one side's pair device carries I_D (360 uA a
finger) and one side's two loads carry I_D (180 uA a finger); over a cycle each side averages half. Every figure
below is the fully steered one, the strip's peak; its DC (cycle-average) current is half of it.
**Limits:** the kit's tech LEF (sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE): Metal1 1 mA/um of width, Metal2..Metal5
2 mA/um, TopMetal1 15 mA/um, Via1..Via4 0.4 mA a cut, TopVia1 1.4 mA a cut. Target 80 % of each. Parallel layers share
a current by sheet conductance (m1 0.135, m2..m5 0.103, TopMetal1 0.021 Ohm/sq, the LEF's): m1's share is the
highest against its figure. A strip of m1 with m2 (and m3) over it and cuts along it is taken as the layers in
parallel, a finger's current entering it evenly along the 3 um finger (a hand calculation, not a resistive ladder).
Cut counts are read back from the built GDS (build/layout/vco.gds of the copy that was checked).

| wire | net | worst, mA | layer, width (um) | limit, mA | share |
|---|---|---|---|---|---|
| TopMetal1 trunk, the pin block to slice 3 (its most loaded stretch) | vdd | 17.9 | TopMetal1 1.64 | 24.6 | 73 % |
| TopMetal1 trunk in the gap, to the bias's drop | vdd | 13.6 | TopMetal1 1.64 | 24.6 | 55 % |
| the bias's drop into its right edge (the bias's own split, docs/notes/bias.md) | vdd | 13.6 | m1 1.5; m2 4.3, m3 4.3, m4 4.0 | 1.5; 8.6, 8.6, 8 | m1 1.13 mA, 75 %; m2..m4 ~4.2 mA, 50 % |
| a stage's drop: the loads' m1 plate, one half | vdd | 1.44 | m1 ~7 | 7 | 21 % |
| the delay cells' m1 top rail (its share of the trunk's current between drops) | vdd | <= 0.2, estimate | m1 1.5 | 1.5 | <= 13 % |
| the row's middle rail at slice 1's left edge, and across the gap (x 96..102) | vss | 4.33 | m1 3.0 + m2 3.3 | 9.6 | 45 %; m1 1.77 mA, 59 %; m2 2.56 mA, 39 % |
| the gap's vss block, narrowest (across vbn's m3, y ~20) | vss | 13.6 | m1 8 + m2 8 + m4 8 | 40 | 34 %; m1 3.7 mA, 47 %; m2, m4 4.9 mA, 31 % |
| the gap's vss block where the bias's block joins it (x 88) | vss | 13.6 | m1 8, m2 8, m3 5.2, m4 8 | 50 | 27 % (the bias's own split) |
| loads' middle vdd strips (2 fingers) and their extensions | vdd | 0.36 | m1 0.5 | 0.5 | 72 % |
| loads' end vdd strips (1 finger) | vdd | 0.18 | m1 0.26 | 0.26 | 69 % |
| pair's end tail strips (1 finger), below y 8.75 | tail | 0.36 | m1 0.26 + m2 0.3 | 0.86 | m1 0.143 mA, 55 %; m2 0.217 mA, 36 % |
| the same strips above the m2 (m1 alone) | tail | 0.175 | m1 0.26 | 0.26 | 67 % |
| pair's middle tail strips (2 fingers), below y 8.2 | tail | 0.72 | m1 0.26 + m2 0.3 + m3 0.3 | 1.46 | m1 0.179 mA, 69 %; m2, m3 0.271 mA, 45 % |
| the same strips, y 8.2..9.4 (m1 + m2) | tail | 0.48 | m1 0.26 + m2 0.3 | 0.86 | m1 0.191 mA, 74 %; m2 0.29 mA, 48 % |
| the same strips above y 9.4 (m1 alone) | tail | 0.19 | m1 0.26 | 0.26 | 74 % |
| tail M3's vss strips (2 fingers, unchanged) | vss | 0.18 | m1 0.26 | 0.26 | 69 % |
The tail node's plate, the drain strips, the m3 buses and the m4 straps were within the figures before and carry
the same currents.

| cuts | net | worst, mA | count | limit, mA | share |
|---|---|---|---|---|---|
| pin block: via1, via2, via3, via4 each; TopVia1 | vdd | 17.9 | 264 each; 78 | 106; 109 | 17 %; 16 % |
| the bias's drop: TopVia1; via4; via3; via2; via1 | vdd | 13.6; 13.6; 9.5; 5.4; 1.13 | 48; 176; 198; 198; 33 | 67; 70; 79; 79; 13 | 20 %; 19 %; 12 %; 7 %; 9 % |
| a stage's drop, one half: TopVia1; via4; via3, via2, via1 each | vdd | 1.44 | 4; 27; 9 | 5.6; 10.8; 3.6 | 26 %; 13 %; 40 % |
| the middle rail's via1 rows (a slice: delay cell 138, bank 207) | vss | <= 1.44 | 345 | 138 | ~1 % |
| the gap's vss block: via1 (m1 to m2) | vss | <= 13.6 | 544 | 218 | 6 % |
| the gap's vss block: via2, via3 in the lower / upper m3 island | vss | <= 6.6 (the bias's m3 and m4 shares) | 160 / 240 each | 64 / 96 | <= 10 % |
| under the vss pin (m1 to m2) | vss | 17.9 leave | 162 | 65 | 28 % |
| loads' drain strips: via1, via2 | outputs | 0.36 | 7, 6 | 2.8, 2.4 | 13 %, 15 % |
| pair's drain strips: via1, via2 | outputs | 0.72 | 7, 6 | 2.8, 2.4 | 26 %, 30 % |
| pair's end tail strips: via1 (m2's part) | tail | 0.22 | 3 | 1.2 | 18 % |
| pair's middle tail strips: via1 (m2's and m3's part); via2 (m3's) | tail | 0.54; 0.27 | 5; 2 | 2.0; 0.8 | 27 %; 34 % |

Extracted wiring (the sum of Magic's capacitors on the net, build/extracted/vco.spice; before: the tree of commit
6987e55 built the same way), fF:
| net | before | after | change |
|---|---|---|---|
| stage 1, 2 outputs n1p, n2p / n1n, n2n | 25.41 / 25.05 | 27.63 / 27.36 | +2.22 / +2.31 |
| of an inner output: to its stage's tail node; to vdd | 2.59; 4.48 | 4.21; 5.49 | +1.62; +1.02 |
| stage 3 outputs outp / outn | 35.79 / 36.73 | 40.67 / 41.86 | +4.88 / +5.13 |
| of stage 3's: to vdd (the trunk and the drops' islands beside the returns) | 6.11 / 6.59 | 10.67 / 11.70 | +4.56 / +5.12 |
| tail nodes x1..x3 | 16.58 | 20.87 | +4.29 |
| vbp (whole net) | 27.99 | 37.87 | +9.88 |
The tail strips' m2 and m3 beside the drain strips' m2 and m3 fingers add 1.6 fF an output, the loads' wider vdd
strips and the drops ~1 fF; the returns' 4.6-5.1 fF more to vdd are the trunk between them and the drops' m5
islands. On the way (same extraction): a 2.6 um trunk 0.6 um from the returns with 2.6 um islands, the drain strips'
m2 0.6 / 0.5 um wide under solid m3 buses and a 0.38 um tail m2 over the whole strip gave 28.7 / 44.0 / 46.3 fF
(inner, outp, outn); the comb buses and the tail m2 over the strips' lower part 27.3 / 40.8 / 42.1; the trunk at
1.64 um 40.3 / 41.5; the middle strips' m3 over their lowest 1 um +0.36 (over 2.5 um: +0.83).

Band 0 (`signoff sim signoff/vco.toml vcoring --corner slow --at temp=-40`, the extracted vco; before: the tree of
commit 6987e55 built the same way; GHz):
| slow -40 C, window 0.30-0.58 V (both) | band 0, low / high end | band 1, low / high end | band 7, low / high end |
|---|---|---|---|
| before | 1.6693 / 0.24877 | 1.1812 / 0.1521 | 0.38755 / 0.04469 |
| after | 1.6335 / 0.24454 | 1.1633 / 0.1505 | 0.38562 / 0.04451 |
| change | -2.1 % / -1.7 % | -1.5 % / -1.1 % | -0.5 % / -0.4 % |
The schematic's wire loads in spice/vco.spice (30 fF an inner output, 42 fF stage 3's) were fitted to the drawing
before this one and were not re-fitted here. Not run: other corners and temperatures, the PLL's benches.

**Checks** (the copy's build, signoff 1.6c): `make netlists layout extract`, then `signoff run signoff/vco.toml
--only drc,lvs,faults`: DRC pass, LVS match, the fault vco_crossover_swapped caught. Magic's own DRC not run.

Not checked:
- AC or RMS current in the output strips, buses and straps (the outputs' own switching current), and Joule heating.
- Temperature: the LEF's figures carry none; applied at -40 C as given.
- Cont and the generators' diffusion contacts: the LEF gives no figure.
- Peak currents at start-up and at a band change.
- The top level's landing on the vdd and vss pins (the 17.9 mA enters and leaves the block there).
- Shares of parallel layers by a resistive network: the m1 top rail's share of the trunk's current is a hand
  estimate from the LEF's sheet and cut resistances (a drop's cut rows ~8.4 Ohm against 0.22 Ohm of trunk between
  two drops).
- The bias (docs/notes/bias.md) and the bank's keepers (microamps).
