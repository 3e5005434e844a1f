# Ring (delay_cell, cap_bank, vco) and the ring bench: measured figures and design notes

Everything here is schematic (xschem leaf cells with junction areas, wire loads from the floorplan
sketch in `spice/vco.spice`), ngspice 45, IHP SG13G2 sg13_lv. Runs named below; what was not run is said.

## Cells
- `delay_cell`: the agreed first-cut geometry, unchanged: pair 12u/0.13u ng=4, tail 24u/0.26u ng=8 at vbn,
  symmetric load of two 12u/0.26u ng=4 PMOS per side (one diode, one at vbp). 7 devices.
- `cap_bank`: binary, per output 1x/2x/4x of a cap_cmim 3.8u x 3.8u unit (21.7 fF), each through an NMOS
  switch W=2u L=0.13u (m = 1, 2, 4) to vss. 6 MOS + 6 MIM.
- `vco` (`spice/vco.spice`): bias + 3 delay_cell + 3 cap_bank + 8 wire loads. Flattened: 57 MOS (18 bias,
  21 ring, 18 switches), 19 MIM (18 bank, 1 bias compensation), 1 rppd, 15 cparasitic (8 in vco, 7 in bias).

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

## Design failures (seen, cause, fix, run that shows it)

Moved to docs/design-notes.md (section "Ring: delay_cell, cap_bank, vco and the ring bench").

## Open
- Pump match (failure 3) gates every ring row: with the present cp the window is empty or ~50 mV wide.
- Ring speed at mid-window (failure 1): a faster load would let the bank span grow towards DR-6's 6x and put
  1.0 GHz mid-window in a middle band at every corner; needs agreement with bias and pump (contract geometry).
- Dynamic swing: the outputs' low level sits 0.1-0.15 V above vctrl at 1-2.5 GHz (the load does not settle
  within a half period); the window's swing test is static (probe stage steered at the ring's levels).
- Extracted layout: not drawn; an extracted ring runs at 0.45-0.8 of this schematic, so the band table and
  K_V must be re-measured on the extraction.
- Not run: mismatch; supply other than the corner's; .noise.
