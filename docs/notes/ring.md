# Ring (delay_cell, cap_bank, vco) and the ring bench: measured figures and design notes

Everything here is schematic (xschem leaf cells with junction areas, wire loads from the floorplan
sketch in `spice/vco.spice`), ngspice 45, IHP SG13G2 sg13_lv. Runs named below; what was not run is said.

## Cells
- `delay_cell`: the agreed first-cut geometry, unchanged: pair 12u/0.13u ng=4, tail 24u/0.26u ng=8 at vbn,
  symmetric load of two 12u/0.26u ng=4 PMOS per side (one diode, one at vbp). 7 devices.
- `cap_bank`: binary, per output 1x/2x/4x of a cap_cmim 5.4u x 5.4u unit (43.7 fF), each through an NMOS
  switch W=2u L=0.13u (m = 1, 2, 4) to vss, and a keeper a switched node (PMOS W=0.15u L=2u, gate on the
  bit) that holds an off node at vdd (R-1). 12 MOS + 6 MIM.
- `vc_preset`: a copy of one stage side's load (PMOS 24u/0.26u, diode) fed by rppd Rset (w=2u l=13u), so
  the preset holds the ring at a tail current set by the resistor (~0.3 mA at tt); NMOS switch to vctrl,
  x held at vdd when off. 6 MOS, 1 rppd, one kit inverter.
- `vco` (`spice/vco.spice`): bias + 3 delay_cell + 3 cap_bank + 8 wire loads. Flattened: 57 MOS (18 bias,
  21 ring, 18 switches), 19 MIM (18 bank, 1 bias compensation), 1 rppd, 15 cparasitic (8 in vco, 7 in bias).

## This landing: drift (R-1), window (R-3), preset and bands (R-8, R-7), band hold (C-2)

Every figure is schematic, ngspice 45, from the run named beside it. Runs of the ring bench named
"ring CORNER T" are `signoff sim signoff/pll.toml ring --corner CORNER --at temp=T` of this landing's deck
(the deck also runs the other temperature end in the same run, pass 2). "Development deck" means a deck in a
scratch folder (vco + d2s + tspc_div2, vctrl from a source through 1 kOhm; with vc_preset and C1 where
said), with the kit's corner lines as signoff writes them; those decks are not committed.

### The bench (benches/ring.sp)
- Window (R-3 as RR-3 corrects it): tail saturation (vdss of a tail copy at every point), full swing, stage
  gain >= 2.4, the load PMOS in strong inversion (vgt >= 0.1 V), each pump within +-20 % of code x I_D /
  1024 (integral at the code tied on Xcpi, 15; proportional 58), and |I_dn / I_up - 1| x t_reset <= 40 ps
  with t_reset from the pfd in the deck. The 10 %/5 % match tests are gone.
- Pump codes: integral 15 on Xcpi, the pump-code table's code at N = 20 (M = 10) in band 1, which the
  bench's search picks for 1.0 GHz at tt -40 C (ring tt -40 C: pick_1p0_band = 1); proportional 58
  (pll_ctrl's PCODE). The table's other integral codes (6..35 over N = 12..20; band 0 at N = 20 uses 21)
  are not checked by the bench: one code a run. A third cp as a probe with its own code ties made the deck's
  ops fail: an op after a 0.1 V step of vctrl and a band change failed after
  121-290 s ("timestep too small") with the probe in, and converged at once without it (development op
  decks at slow -40 C). The check needs Xcpi's code ties as parameters the deck can step.
- Run time: the three pumps are ~60 % of a time step's cost (a 3 ns transient of the deck: 26.8 s with
  them, 11.0 s without, 1526 steps, on the loaded machine). Transient points change sources with `alter` and
  no `reset`, so each op starts from the last solution; a reset put the temperature back to the netlist's
  (found with a temper probe: `option temp` then `reset` gave -40 C again), so `option temp` is set after
  every reset.
- Slow -40 C operating point (design-notes, ring 14): the first op and the sinking dc sweep ran out of
  Newton iterations at ngspice's default limits (itl1 100, itl2 50) and fell through gmin and source
  stepping; the deck sets itl1 = itl2 = 1000. Scratch decks cut from the slow -40 C deck (this landing's
  cells): at the default limits the op failed (and, with the pumps taken out, the sweep failed at 0.63 V);
  at 1000 the op (vbn 0.4744 V, vbp 0.5540 V, the same as without pumps) and both sinking sweeps (0.55-1.0 V
  and 0.55-0.2 V, 46 and 36 points) converged. A 1 TOhm rshunt or a .nodeset of vbn and vbp did not finish
  the op within 90 s.
- Drift is no longer part of this deck (benches/drift.sp, row drift).

### Ring bench at the corner ends (pump codes 15 / 58, itl limits; schematic)
Runs: `signoff sim signoff/pll.toml ring --corner tt` (build/signoff) and `--corner slow` (scratch --out),
each at -40 and 125 C, started together with 3 other designers' jobs on the machine (load ~9.5 on 8 cores).
These runs used the deck with the tried-and-taken-back run length (design-notes ring 15); the committed deck
has the earlier length rule, which measures the same 8 periods at the same step rule. Pass 0 figures (the
run's own temperature); every window end is set by the ring's own tests (tail saturation below, load
vgt < 0.1 V above), with the pumps inside +-20 % at both ends.
| corner, temp | window (V) | t_reset (ps) | preset (V), margin (mV) | I_D (uA) | f_lowest / f_highest (GHz) | overlap_min (%) | preset_bracket (%) | lock_margin (mV) |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 0.359-0.679 | 162.7 | 0.505, 146 | 55-748 | 0.0609 / 2.768 | 378.6 | 52.1 | 117.6 |
| tt 125 C | 0.410-0.769 | 166.5 | 0.533, 122 | 51-601 | 0.0766 / 2.534 | 307.8 | 42.1 | 104.3 |
| slow -40 C | 0.333-0.569 | 235.4 | 0.431, 98 | 57-481 | 0.0523 / 1.830 | 222.8 | 14.3 | 70.5 |
| slow 125 C | 0.374-0.669 | 237.7 | 0.459, 86 | - | 0.0542 / 1.795 | 245.1 | 30.4 | 42.1 |
Pump error at the window's ends, tt -40 C: integral up -10.7 % / -10.0 %, dn -5.5 % / +2.1 % (high / low
end); slow -40 C: up -14.2 % / -11.0 %, dn -10.9 % / -1.6 %; tt 125 C: up -3.2 % / -3.9 %, dn +14.2 % /
+10.5 %. Picks for 1.0 GHz: band 1 at tt -40, tt 125 and slow 125 C, band 0 at slow -40 C (table code 21
at N = 20, above the 15 tied on Xcpi). Signoff's 30-minute limit stopped tt -40 C, tt 125 C and slow -40 C
(pass 0 complete in each, pass 2 at the other end under way; no ngspice error in any log); slow 125 C
finished in under 30 min with band_hold (hot-to-cold, bands picked at 125 C, lock vctrl at -40 C):
0.6 GHz 59.9 mV, 0.7 31.5, 0.8 70.4, 0.9 48.2, 1.0 28.4 (lock 0.362 V, window 0.333-0.569 V): 28.4 mV.
The 125 C runs' pass 2 windows at -40 C equal the -40 C runs' own (0.358867-0.679244 V at tt, 0.333117-
0.569255 V at slow), so the other end runs at its temperature. Fast was not run with this deck (time);
the fault check below ran on scratch decks.

Band hold with both passes in sign-off (C-2, row band_hold): `signoff sim signoff/pll.toml ring --corner C
--out build/hold.C` at tt, slow and fast side by side, 2026-12-22 (docs/runs/ring_hold_C.txt; 25-31 minutes a
run with eight runs at once, so the bench has 75 minutes in signoff/pll.toml). Margin of each target's lock
vctrl at the other end, in the band picked at the run's own, to the nearer window end (mV):
| run (picked at) | held at | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 GHz | band_hold_margin |
|---|---|---|---|---|---|---|---|
| tt -40 C | 125 C | 136.1 | 150.8 | 129.3 | 161.1 | 143.9 | 129.3 |
| tt 125 C | -40 C | 124.4 | 91.5 | 116.5 | 91.0 | 138.4 | 91.0 |
| slow -40 C | 125 C | 133.3 | 110.6 | 90.9 | 143.9 | 127.2 | 90.9 |
| slow 125 C | -40 C | 59.4 | 31.0 | 69.9 | 47.8 | 28.0 | 28.0 |
| fast -40 C | 125 C | 129.1 | 160.0 | 148.7 | 126.2 | 147.4 | 126.2 |
| fast 125 C | -40 C | 139.6 | 136.2 | 143.4 | 161.4 | 135.6 | 135.6 |
Worst +28.0 mV at slow, hot to cold (the 1.0 GHz pick, band 1, at -40 C); every other row of the bench as in
the one-pass sign-off runs (ring_low, ring_high, band_overlap, preset_bracket unchanged).

Planted fault bank_4x_cap_short (tests/faults/bank_4x_cap_short.patch applied to a copy, make netlists):
scratch deck of this bench's circuit at fast 125 C, band 7 at the preset level (0.6089 V, read from
vc_preset in the deck's op), 8 periods after 8 ns: 0.5024 GHz without the slip, 0.6543 GHz with it. So
preset_bracket (band 7 at or below 0.6 GHz at the preset) reads <= -9.0 % with the slip at fast 125 C and
fails; ring_low (judged at the window's high end, far slower) would not. The ring bench itself was not run
with the fault.

The fault is aimed at a short bench of the bank alone, `bank` (benches/bank.sp, row bank_dnl: the largest
step error over codes 0..7, in units of the mean step, max 0.25 LSB): a fault reruns its row at every corner,
and six ring runs cost ~110 CPU-minutes in CI against seconds for the bank's ac runs. Bank bench, schematic,
one `signoff sim` run a corner: the node's capacitance (bank, its stage and the next stage's inputs) at 1 GHz
from 73.9 fF (code 0) to 368.5 fF (code 7) at tt; mean step 42.1 fF tt, 45.8 fF slow, 37.9 fF fast; worst
step error 0.044 LSB tt (code 3 to 4), 0.039 slow, 0.050 fast. With the slip (patch on a clean clone, make
netlists, tt): 2.47 LSB, missed.

### Preset (benches/vc_preset.sp, by hand with each corner's models; 66 pF C1)
| corner, temp | level (V) | I_pre (uA) | to 5 mV from 0 V / vdd (ns) | to 1 mV (ns) | off leakage at 0.4/0.55/0.8 V (pA) |
|---|---|---|---|---|---|
| tt 27 C | 0.510 | 288 | 192 / 446 | 271 / 526 | -0.4 / -0.8 / -2.7 |
| tt -40 C | 0.505 | 289 | 187 / 306 | 266 / 386 | (CMOS switch, before the fix) |
| tt 125 C | 0.533 | 294 | 206 / 281 | 286 / 362 | (CMOS switch: 1270 / 1057 / 706) |
| slow 125 C | 0.459 | 231 | 263 / 593 | 372 / 704 | -2.7 / -3.8 / -6.0 |
| slow -40 C | 0.431 | 224 | 233 / 479 | 336 / 584 | (CMOS switch: 0.6 / 0.3 / -0.1) |
| fast -40 C | 0.583 | 369 | 142 / 197 | 198 / 253 | (CMOS switch: 10 / 6 / -1.3) |
| fast 125 C | 0.609 | 372 | 168 / 306 | 232 / 372 | -1.7 / -11.8 / -30.3 (CMOS switch: 5904 / 5259 / 4238) |
The level and pull-in rows in brackets "(CMOS switch ...)" are from the same cell with its first pass gate
(NMOS + PMOS 12u); the NMOS-only switch with x held at vdd leaves the level unchanged (0.509905 V at tt 27 C
in both) and cut the leakage 200x at fast 125 C (design-notes, ring 11). Pull-in from vdd is the longer
(only the NMOS pulls down): the preset slot needs >= 0.7 us for 1 mV at every corner end measured.

### Bands at the preset (R-8) and the bank's size
Development deck with vc_preset and C1, frequency at d2s.clk:
| corner, temp | preset (V) | band 0 (GHz) | band 7 (GHz) | bank |
|---|---|---|---|---|
| slow -40 C | 0.452 | 1.001 | - | 4.3u unit, Rset 16u |
| slow 125 C | 0.485 | 1.163 | - | 4.3u, 16u |
| fast -40 C | 0.608 | 1.745 | 0.515 | 4.3u, 16u |
| fast 125 C | 0.639 | 1.963 | 0.626 | 4.3u, 16u |
| tt 125 C | 0.561 | 1.530 | - | 4.3u, 16u |
| slow -40 C | 0.431 | 1.139 | 0.192 | 5.4u, 13u (this landing) |
| fast 125 C | 0.609 | 2.183 | 0.502 | 5.4u, 13u (this landing) |
At a fixed I_D the ring's frequency still spreads 1.96x over the corner ends (hot is faster: 1.13-1.16x;
fast over slow ~1.7x), against 2.7x at the window's low end; the 4.3u bank spanned 3.1x, short of 1.96 x
1.67 = 3.3x. With the 5.4u unit the bank spans ~4.3x and Rset 13u moves the preset down ~20-30 mV: at the
two worst ends the bracket is 13.9 % (slow -40 C, band 0) and 16 % (fast 125 C, band 7).

Ring fast -40 C (this deck but for its dc sweeps, which then ran from 1.0 V after a reset; pass 1 at 125 C
voided by a slip since fixed, design-notes ring 13; figures of pass 0):
window 0.405-0.760 V (both ends set by the pumps: integral dn +20.6 % above, +20.2 % below), t_reset
115 ps, preset 0.583 V (177 mV above the low end), I_D 82 uA .. 1.02 mA over the window.
| band | low end (GHz) | preset (GHz) | high end (GHz) | f / f(band 0) at the preset |
|---|---|---|---|---|
| 0 | 3.744 | 1.965 | 0.587 | 1 |
| 1 | 2.711 | 1.326 | 0.366 | 0.675 |
| 2 | 2.044 | 0.983 | 0.265 | 0.500 |
| 3 | 1.628 | 0.776 | 0.203 | 0.395 |
| 4 | 1.342 | 0.642 | 0.170 | 0.327 |
| 5 | 1.142 | 0.544 | 0.141 | 0.277 |
| 6 | 0.992 | 0.473 | 0.122 | 0.241 |
| 7 | 0.875 | 0.416 | 0.106 | 0.212 |
f_lowest 0.106 GHz, f_highest 3.744 GHz, overlap_min 362 %, preset_bracket 30.6 %. Picks at the preset and
the move to lock: 0.6 GHz band 4 (+9.0 mV), 0.7 band 4 (-20.8 mV), 0.8 band 3 (-7.2 mV), 0.9 band 2
(+11.9 mV), 1.0 band 2 (-4.2 mV, lock vctrl 0.579 V); lock_margin 157 mV. drift_ppm_per_us 40.9 (band 3 at
the preset, windows 0.05-0.25 and 0.80-1.00 us): see below.

Ring tt -40 C (this landing's deck and cells, but for the drift part's 20 steps a cycle; pass 0 figures):
window 0.357-0.680 V (low end: tail saturation; high end: load vgt 0.092 V < 0.1 V), t_reset 163 ps,
preset 0.505 V (149 mV above the low end), I_D 54 uA .. 0.75 mA over the window; the integral pump's dn
current runs +16 % (high end) to +19 % (low end) over code x I_D / 1024, close to the +-20 % bound.
| band | low end (GHz) | preset (GHz) | high end (GHz) | f / f(band 0) at the preset |
|---|---|---|---|---|
| 0 | 2.773 | 1.515 | 0.391 | 1 |
| 1 | 1.886 | 0.967 | 0.225 | 0.638 |
| 2 | 1.381 | 0.698 | 0.158 | 0.461 |
| 3 | 1.082 | 0.543 | 0.119 | 0.358 |
| 4 | 0.887 | 0.446 | 0.098 | 0.294 |
| 5 | 0.749 | 0.375 | 0.081 | 0.248 |
| 6 | 0.649 | 0.325 | 0.069 | 0.214 |
| 7 | 0.571 | 0.285 | 0.060 | 0.188 |
f_lowest 0.060 GHz, f_highest 2.773 GHz, overlap_min 383 %, preset_bracket 51.5 %. Picks and moves: 0.6 GHz
band 3 (-21.7 mV, lock 0.484 V), 0.7 band 2 (-0.5 mV), 0.8 band 2 (-29.6 mV), 0.9 band 1 (+8.6 mV), 1.0 band
1 (-7.4 mV, lock 0.498 V); lock_margin 119 mV.

Development run of the tt -40 C deck with the pumps' three tests left out of the window (the deck printed
"DEVELOPMENT RUN" at each window; not a sign-off figure), to run pass 2, which the pumps stop at 125 C:
pass 1 as above (the window at -40 C was the same, bound by the ring's own tests); drift at 40 steps a cycle,
band 3 at the preset: 0.542295 -> 0.542294 GHz, 2.3 ppm/us. At 125 C: window 0.407-0.770 V (the ring's
tests), t_reset 166 ps, preset 0.533 V (126 mV above the low end); the pumps there run +22 % to +65 % (up)
and +29 % to +45 % (dn) over nominal at the window's ends. Band hold, cold pick held hot (lock vctrl at
125 C in the band picked at -40 C, distance to the nearer window end): 0.6 GHz band 3 0.547 V (140 mV), 0.7
band 2 0.562 V (155 mV), 0.8 band 2 0.540 V (133 mV), 0.9 band 1 0.572 V (165 mV), 1.0 band 1 0.555 V
(148 mV): band_hold_margin 133 mV. The hot-to-cold direction was not run.

Ring fast 125 C: no usable window. Every vctrl fails the pumps' +-20 %: the integral pump's up current runs
1.35x to 8x its nominal code x I_D / 1024, its dn current at least 1.32x, the proportional pump likewise;
the ring's own tests hold over most of the sweep (tail 57, swing 77, gain 81, load vgt 69 of 81 points).
The bench stops there, so no row of the ring bench has a figure at fast 125 C until the pump is within
+-20 % there (the pump's, not the ring's).

### Drift (R-1)
- Development deck, slow 125 C, band 0, vctrl 0.518 V (the R-1 case), 1.2 us at 20 ps steps, keepers in:
  1.00916 -> 1.00915 GHz (3.8 ppm/us), the 4x node's mean 1.12327 -> 1.12333 V.
- Development deck, slow 125 C, band 3 at the preset (0.4594 V), 1 us at 56 ps steps (39 a cycle), 60-period
  windows every 100 ns: keepers in, 0.456023, 0.456022 (x5), 0.456021, 0.456022 GHz (flat within 2 ppm),
  the 4x node's mean 1.1188 V throughout; keepers out (tests/faults/bank_keeper_missing.patch applied to a
  copy): 0.451936 -> 0.452093 GHz (+347 ppm in 0.7 us, ~500 ppm/us), the node's mean 25 -> 57 -> 75 mV. The
  bench itself was not run with the fault.
- Ring fast -40 C (drift windows 0.05-0.25 and 0.80-1.00 us, 20 steps a cycle): 0.772183 -> 0.772206 GHz,
  40.9 ppm/us. A development deck of the same case at 23 steps a cycle read, in 60-period windows every
  100 ns, 0.772536, 0.772276, 0.772551, 0.772480, 0.772331, 0.772137, 0.772335, 0.772212 GHz: a +-300 ppm
  wobble, not a ramp, while the 4x node's mean stayed at 1.2446-1.2456 V. With the slow case flat at 39 steps
  a cycle, the wobble is taken as the time step's (not isolated further): the deck now runs the drift at
  >= 40 steps a cycle with two 0.45 us windows. Not rerun at fast -40 C since.
- Ring tt -40 C (two 0.45 us windows, 20 steps a cycle): 0.540001 -> 0.540067 GHz, 243 ppm/us. The same case
  in a development deck at 40 ps steps (46 a cycle), 60-period windows every 100 ns: 0.542461, 0.542460,
  0.542460, 0.542456, 0.542461, 0.542460, 0.542445, 0.542452 GHz (within +-15 ppm, no ramp), the 4x node's
  mean 1.1782-1.1785 V. So the deck's 243 ppm/us is the time step's too; at 40 steps a cycle the two 0.45 us
  windows resolve ~+-10 ppm/us, the row's whole margin: a finer step (80 a cycle) would double this part.
- The tt -40 C run of the deck before this landing aborted one transient point ("timestep too small", node
  vctrl, 170 ns into band 7's point at the window's high end, 0.680 V, 61 MHz); the deck's retry measured the
  point, but ngspice's error voids the run for signoff. Cause not isolated (see the bench's runs below for
  whether it came back). A keeper of L = 0.5u (4x
  stronger) ran band 3 3.4 % faster (0.798 GHz) with the same wobble; L = 2u kept.

## Operating point (tt, 1.2 V, 27 C; ring bench, dc part)
| vctrl (V) | I_D a stage (mA) | vbn (V) | stage power (mW, 1.2 V x I_D) |
|---|---|---|---|
| 0.43 | 0.51 | 0.54 | 0.62 |
| 0.47 | 0.41 | 0.51 | 0.49 |
| 0.56 | 0.24 | 0.46 | 0.29 |
| 0.60 | 0.17 | 0.43 | 0.21 |
I_D is the supply current of the bench's probe stage (a copy steered statically). Ring (3 stages) at
1.0 GHz in band 3 (vctrl ~ 0.48 V, I_D ~ 0.39 mA): ~1.4 mW, inside the 3.0 mW budget.

## Corner ratio first (DR-6)
Band 0, vctrl held at 0.55 V, vco + d2s + tspc_div2 (development deck, not committed):
ff 1.26 V -40 C 2.435 GHz, ss 1.14 V 125 C 0.871 GHz: ratio 2.80 (2.44 at vctrl 0.45 V).
DR-6's rule then asks for a bank span >= 1.3 x 1.67 x 2.8 = 6.1. Not met (see failure 1): the bank spans
3.0 in frequency; coverage at the corners comes from each band's own tuning range instead, which is
~6x over 0.40-0.70 V at tt (a self-biased ring's I_D falls fast as vctrl nears vdd - |Vtp|).

## Band plan and tuning at tt (benches/ring.sp with npt = 4, window forced to 0.40-0.70 V)
Frequency at d2s.clk (GHz); docs/plots/tuning_tt.png is drawn from this run's ring_tuning.dat by
`scripts/plot_tuning.py DATA docs/plots/tuning_tt.png RUN`. The deck ran with its npt set to 4, its window
set to 0.40-0.70 V and the pump tests left out of the window (the pumps give no window yet, failure 3).
| band | 0.40 V | 0.50 V | 0.60 V | 0.70 V |
|---|---|---|---|---|
| 0 | 2.546 | 1.730 | 0.983 | 0.417 |
| 1 | 2.017 | 1.344 | 0.749 | 0.311 |
| 2 | 1.657 | 1.090 | 0.600 | 0.248 |
| 3 | 1.400 | 0.914 | 0.502 | 0.206 |
| 4 | 1.208 | 0.787 | 0.431 | 0.177 |
| 5 | 1.062 | 0.690 | 0.378 | 0.155 |
| 6 | 0.946 | 0.615 | 0.337 | 0.138 |
| 7 | 0.854 | 0.555 | 0.303 | 0.124 |
- 1.0 GHz at tt: band 3 at vctrl ~ 0.48 V (also band 0 at 0.60, band 1 ~ 0.55, band 2 ~ 0.51, band 4 ~ 0.44).
- K_V near 1.0 GHz in band 3: -4.3 GHz/V (local, from the log-slope 0.40-0.50 V; chord -4.9 GHz/V; a
  development run at 0.45/0.49 V gave -4.8 GHz/V). Negative: frequency falls as vctrl rises. Band 0 at
  0.60 V: ~ -7 GHz/V. The run took 312 s (32 transient runs).
- Temperature, tt, band 3, vctrl held at 0.49 V: -40 C 0.906 GHz, 27 C 0.967 GHz, 125 C 1.170 GHz (+29 %
  over the range; the ring speeds up when hot at this low overdrive). 1.0 GHz moves from vctrl ~ 0.47 V
  (-40 C) to ~ 0.53 V (125 C): a band chosen at one temperature end holds 1.0 GHz at the other inside a
  0.40-0.70 V window. Development deck (vco + d2s + tspc_div2, vctrl held, forward wire loads 5.9 fF),
  not committed.

## Ring-only coverage at the extreme corners (benches/ring.sp, npt = 2, window forced to 0.40-0.70 V, pump tests dropped)
| corner | band 0 at 0.40 V | band 7 at 0.70 V | min overlap | runtime |
|---|---|---|---|---|
| ss 1.14 V 125 C | 1.75 GHz (target >= 1.15) | 0.070 GHz (<= 0.52) | 433 % | 187 s |
| ff 1.26 V -40 C | 4.06 GHz | 0.33 GHz (<= 0.52) | 229 % | 169 s |
| tt 1.2 V 27 C | 2.55 GHz | 0.124 GHz | 384 % | 312 s (npt 4) |
So the band plan covers 0.6-1.0 GHz at both extremes with any window that holds 0.40-0.70 V. (The ss and
ff rows ran before the forward wire loads were raised from 5.9 to 7.6 fF and vbn/vbp from 16.9 to 22 fF
with the 35 um stage pitch; the tt row and the plot after.) The divider
and d2s see up to 4.1 GHz at ff -40 C in band 0 at the window's low end.

## The ring bench as signed off (benches/ring.sp, window from the pumps, `make ring-corners`)
Current design: band unit 4.3 um square (27.7 fF), pumps at their in-use codes (integral 1, proportional 12),
the dc sweeps from 1.0 V down, the ring started by a charge kick. Records: docs/runs/ring_tt.txt,
ring_slow.txt, ring_fast.txt (each corner's deck at -40 C and 125 C).
| corner, temp | window (V) | f_lowest (GHz) | f_highest (GHz) | overlap_min (%) |
|---|---|---|---|---|
| tt -40 C | 0.468-0.619 | 0.175 | 1.869 | 103.7 |
| tt 125 C | 0.528-0.669 | 0.243 | 1.777 | 50.1 |
| slow -40 C | 0.419-0.620 | 0.034 | 1.234 | 487.6 |
| slow 125 C | 0.499-0.650 | 0.096 | 1.098 | 100.0 |
| fast -40 C | 0.497-0.629 | 0.459 | 2.917 | 43.6 |
| fast 125 C | 0.568-0.679 | 0.532 | 2.575 | 18.5 |
The window's low end is set by the tail's saturation in the probe stage and its top by the proportional
pump's up/down match (5%). Rows ring_low, ring_high, band_overlap are met at every corner and both
temperatures; the closest are ring_low at fast 125 C (0.532 GHz, 11% under 0.6) and ring_high at slow 125 C
(1.098 GHz, 10% over 1.0). At tt 1.0 GHz sits in band 1 at vctrl 0.541 V (loop bench tt).

The sections above were measured with the first band unit (3.8 um, 21.7 fF) and early pump codes; they
record how the band plan was reached. The first signed-off runs (before the sweep direction, the codes and
the unit changed) found no window at most corners: see docs/design-notes.md.

## The ring benches split by row family (benches/ring.sp, ring_hold.sp, ring_window.inc)
Two benches in place of the one ring bench with two temperature passes:
- `ring` (benches/ring.sp; rows ring_low, ring_high, band_overlap, figures ring.f_lowest_ghz, f_highest_ghz,
  overlap_min_pct): the window at the run's temperature T, then every band at the window's low end, the preset
  and the high end (24 transients), the band picks and lock points at T (pick_<t>_band, move_<t>_mv,
  lock_margin_mv). As the old deck's first pass, with the same point order, estimates and step rule.
- `ring_hold` (benches/ring_hold.sp; rows preset_bracket and band_hold, figures
  ring_hold.preset_bracket_pct, ring_hold.band_hold_margin_mv): the window at the other end T2 (window2_*,
  preset2_v), the preset level at T (one op), every band at the preset at T (8 transients: the bracket and
  the picks), then each picked band at T2's window ends and preset (2-3 bands, 6-9 transients): hold_<t>_mv
  and band_hold_margin_mv. It shares no result with `ring`: its picks and T2's window are its own.
- benches/ring_window.inc: the circuit of both and the window part (dc sweeps with both pumps, t_reset from
  the pfd, the window pick). A parameter act chooses the circuit: 1 (the window) with the pumps, pfd and
  vc_preset in the old deck's device order (design-notes, ring 18); 0 (the transients) with each pump's load
  on vbn in their place: the pump's mirror input XMNR (6u/0.26u, ng 2) on its own branch (cascode XMNK, diode
  XMPD m = 128), kit devices with the cell's sizes and junctions. vbp is a pin of cp that no device uses; the
  pfd and vc_preset load neither node. The window probes stay in both (fixtures on vbn, vbp and vctrl).
- ring_hold's transients at T2 start each from a reset and an op at their own band and vctrl (alterparam):
  at the crossing ss_bcs an op started from the same band's low-end run failed (design-notes, long sweeps 1).
- A point's start edges are counted from the waveform (pick start_edges): `meas ... td=` could return a time
  before td (design-notes, ring 17).
- The picks are one code in both decks (band_picks, lock_margins, start_edges; tests/test_deck_picks.py
  holds them equal and runs them on planted values).

The pumps' load against the pumps (scratch decks cut from the ring deck's run.sp at tt -40 C, band 3 at the
window's top, 0.679163 V, a 500 ns transient from a fresh op, 4-period windows after the first at 40 ns):
0.110074-0.110169 GHz with the load (act 0), 0.110074-0.110168 GHz with both pumps, the pfd and vc_preset
(act 1).

Runs: `signoff sim signoff/pll.toml ring --corner C --out build/h2/ring_C` and the same for ring_hold, C = tt,
slow, fast one after another (two runs at once), tree d380e2d (drawn vco extracted, other cells schematic),
2026-12-24, the machine loaded 10-14 on 8 cores by other work. In brackets the committed records
docs/runs/ring_{tt,slow,fast}.txt (the old deck, tree 641ae2e; since then the pump's MNBC m 3 -> 4, which
moves the window's low end by up to 59 uV):
| corner, temp | window (V) | f_lowest (GHz) | f_highest (GHz) | overlap_min (%) | preset_bracket (%) | band_hold (mV) | lock_margin (mV) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 0.3287-0.6792 | 0.05943 (0.05943) | 2.3740 (2.3740) | 504.2 (504.2) | 36.51 (36.48) | 136.44 (136.41) | 126.47 (126.47) |
| tt 125 C | 0.3704-0.7691 | 0.07437 (0.07437) | 2.1715 (2.1716) | 415.6 (415.7) | 34.63 (34.66) | 98.92 (98.83) | 110.30 (110.31) |
| slow -40 C | 0.3027-0.5793 | 0.04497 (0.04497) | 1.6180 (1.6181) | 366.6 (366.5) | 4.27 (4.25) | 86.17 (86.14) | 73.76 (73.75) |
| slow 125 C | 0.3436-0.6693 | 0.05327 (0.05327) | 1.5300 (1.5300) | 330.3 (330.3) | 14.72 (14.71) | 42.75 (42.70) | 50.20 (50.20) |
| fast -40 C | 0.3534-0.7892 | 0.07173 (0.07173) | 3.3446 (3.3446) | 726.3 (731.5) | 20.17 (20.20) | 178.98 (179.05) | 176.63 (176.63) |
| fast 125 C | 0.3961-0.7878 | 0.19505 (0.19496) | 2.9739 (2.9742) | 236.8 (236.8) | 6.63 (6.66) | 148.69 (148.76) | 162.17 (162.26) |
Every pick equals the record's (5 targets x 6 runs); moves within 0.041 mV, lock_margin within 0.09 mV,
hold_<t>_mv within 0.11 mV; window ends within 59 uV, preset levels equal to the printed digit; the
frequencies within 1e-3 but two: f_b3_hi_ghz tt -40 C 0.110105 GHz against 0.109057 (+0.96 %; the point runs
0.1101 in steady state, the scratch decks above, and the record's reading came from the meas td= form of
design-notes ring 17), and f_b0_hi_ghz fast -40 C 0.319992 against 0.317978 (+0.63 %; overlap_min there 726.3
against 731.5 %; a scratch deck of that point, 250 ns at 100 ps steps from a fresh op, read 0.3188-0.3202 GHz
in its 4-period windows after the first). Records
made of these runs in make ring-corners' form (build/h2/rec/): scripts/pfdcp_levels.py gives the committed
block's levels, picks equal and lock points within 0.0001 V; scripts/band_ratios.py 1.000 0.714 0.545 0.439
0.369 0.314 0.275 0.243 against the records' 1.000 0.715 0.545 0.439 0.369 0.315 0.275 0.244 (the Makefile's
PUMP_RATIOS). docs/runs/ring_*.txt stay the records of 641ae2e (benches/pfdcp.sp's levels and the band
tables name them). The target itself: `make ring-corners-tt RING_RECORDS=build/h2/mk` (tree 422ef63,
2026-12-24) wrote a record of that form (a section a temperature, both benches' figures in it), which both
scripts read, with figures equal to the runs above.

Wall minutes a run (scripts/run_times.py on the run folders above):
| corner | ring -40 C | ring 125 C | ring_hold -40 C | ring_hold 125 C |
|---|---|---|---|---|
| tt | 2.49 | 2.28 | 2.11 | 2.40 |
| slow | 3.08 | 3.00 | 2.54 | 2.35 |
| fast | 2.49 | 2.31 | 2.72 | 2.73 |
12 runs, 30.6 run-minutes (ring 15.7, ring_hold 14.9), the longest 3.1; the old deck's 6 runs took 117.6
run-minutes in the CI of 5399f8e (17.6-22.5 each, eight runs on eight cores).

### The ring benches at the crossed corners (make crossing-ring-CORNER, crossing-ring_hold-CORNER)
Each run at the corner's own temperature (T), ring_hold's other end the other of -40/125 C; records
docs/runs/crossings_CORNER_ring.txt and crossings_CORNER_ring_hold.txt (drawn vco extracted, other cells
schematic; trees d380e2d and later as each header says, 2026-12-24). Every point measured, every row met.
| corner | window at T (V) | f_lowest (GHz) | f_highest (GHz) | overlap_min (%) | preset_bracket (%) | window at T2 (V) | band_hold (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.3027-0.5793 | 0.0450 | 1.618 | 366.6 | 4.27 | 0.3436-0.6693 | 86.2 |
| ff_hot | 0.3699-0.6678 | 0.1941 | 2.354 | 164.5 | 17.85 | 0.3182-0.6692 | 88.4 |
| ff_wcs | 0.3534-0.7892 | 0.0610 | 3.328 | 692.5 | 40.35 | 0.3961-0.7878 | 136.8 |
| ss_bcs | 0.3436-0.6693 | 0.0626 | 1.537 | 350.5 | 27.38 | 0.3027-0.5793 | 36.4 |
ss_bcs's other end (-40 C) is the one whose op failed before (design-notes, long sweeps 1). Wall minutes
(scripts/run_times.py): ring 1.92-3.39, ring_hold 1.80-2.60, two runs at once.

## Design failures (seen, cause, fix, run that shows it)

Moved to docs/design-notes.md (section "Ring: delay_cell, cap_bank, vco and the ring bench").

## Open
- The pumps' +-20 % (R-3) gates every ring row; with this landing's cells the windows at tt and slow (both
  ends) are the ring's own, the pumps inside +-20 %; fast not rerun (its 125 C end had no window before).
- The integral pump is checked at code 15 only (the table's 6..35 are not; needs Xcpi's code ties as
  parameters the deck can step).
- Run time: 2.1-3.1 minutes a run since the split (above); the band estimates that set each point's step
  and length are the lever left (a rerun costs ~2x a point).
- Not rerun with this landing's cells and deck: `make ring-corners` (docs/runs/ring_*.txt are the first
  landing's), the tuning plot (docs/plots/tuning_tt.png is the first bank's), the fault bank_4x_cap_short
  through the ring bench (shown on a development deck only, above; signoff's faults check runs it on the
  bank bench).
- Preset law: the level follows the load's threshold at a resistor-set current, not a fixed margin above the
  tail-saturation point; its margin above that point is measured (149 mV tt -40 C, 177 mV fast -40 C).
- Ring speed at mid-window (failure 1): a faster load would let the bank span grow towards DR-6's 6x and put
  1.0 GHz mid-window in a middle band at every corner; needs agreement with bias and pump (contract geometry).
- Dynamic swing: the outputs' low level sits 0.1-0.15 V above vctrl at 1-2.5 GHz (the load does not settle
  within a half period); the window's swing test is static (probe stage steered at the ring's levels).
- Extracted layout: not drawn; an extracted ring runs at 0.45-0.8 of this schematic, so the band table and
  K_V must be re-measured on the extraction.
- Not run: mismatch; supply other than the corner's; .noise.
