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

## The ring bench as signed off (benches/ring.sp, window from the pumps, `signoff sim signoff/pll.toml ring`)
Run `signoff sim signoff/pll.toml ring --corner C` (the deck at -40 C and 125 C at each corner), with the
cp, bias, d2s and tspc_div2 netlists of the tree at the time. Wall time per corner (both temperatures):
tt 140 s, slow 173 s, fast 6 s (no window, so no transient runs); a run with a window makes 16
transient runs in ~150 s.
| corner, temp | window (V) | f_lowest (GHz) | f_highest (GHz) | overlap_min (%) | what bounds the window |
|---|---|---|---|---|---|
| tt -40 C | none | - | - | - | pump match: no point passes both |
| tt 125 C | 0.336-0.388 | 0.997 | 3.14 | -8.3 | proportional match: 6.7 % just below, 5.5 % just above |
| slow -40 C | none | - | - | - | pump match |
| slow 125 C | 0.310-0.373 | 0.596 | 2.21 | -6.5 | proportional match: 6.6 % just below, 5.2 % just above |
| fast -40 C | none | - | - | - | least mismatch: integral 3.3 %, proportional 1.4 %, at different vctrl |
| fast 125 C | none | - | - | - | least mismatch: integral 1.1 %, proportional 0.9 %, at different vctrl |
Rows ring_low, ring_high, band_overlap: not met (not measured where there is no window; overlap negative
where the window is ~60 mV wide). The ring's own coverage is in the table above this one.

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
