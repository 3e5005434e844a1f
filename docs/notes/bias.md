# bias: design notes

Cell `xschem/bias.sch` (18 MOS, one cap_cmim (CC), two rppd (RS, RH), 8 wire loads); bench
`benches/bias.sp`, run at tt and, with the three corner lines swapped (mos/res/cap, vsup, .temp), at ss
1.14 V 125 C and ff 1.26 V -40 C. Loop gain is not in the bench: breaking the loop needs an internal node. It
was measured on a copy of the netlisted cell with MA3's gate moved from `vrep` to a new port `vlg` (DC closed
through 1 GH, ac through 1 F, a dummy MA3 gate left on vrep), loaded as benches/noise.py loads the bias (three
stages at their balanced point, C2 28.3u square, 42 fF of wire on vbn and vbp) plus the two pump reference
legs. Every figure here is schematic.

## Noise redesign (row rj)

The first cut (replica 1/4 of a ring half-cell, Vbp half-replica 1/12, amplifier 4u/0.5u and 2u/0.5u at
I_D/12, CC 0.67 pF) gave rj 35.5 ps at tt, 34.6 ps of it from the bias (bench model; docs/notes/noise.md).
The bias's noise reaches the ring as noise on vctrl would (vctrl reaches the ring only through vbn): vbn
carries the replica's and the amplifier's input-referred noise to all three tails at once, vbp the
half-replica's. Steps, each with the bias's share of rj (ngspice .noise of the bias deck of benches/noise.py
in a scratch copy, each device's density taken through the ring's gains and the loop's |1 - H|^2 over
10 kHz-25 MHz; tt, band 1, 0.5132 V, the model bench's fitted loop; estimates from simulated device noise):

| step | bias, ps | largest devices, ps |
|---|---|---|
| first cut | 34.5 | MR1 15.9, MR4 15.0, MR3 14.8, MP1/MP3/MP4 9.9, MA5 8.1 |
| + RC filter on vbn (rhigh ~54k, cmim ~2.4 pF), dropped (design notes, bias 6) | 38.9 | the resistor 26.6 |
| replica m=4 | 25.9 | MP1/3/4 9.9, MA5 8.1, MR1 7.9 |
| replica m=4, amplifier 8u/1u and 4u/1u | 23.8 | MP 9.9, MR 7.5-8.0 |
| first cut with the half-replica at 2u/0.52u loads, MP1 2.4u-2.8u/0.52u; dropped: tracking (design notes, bias 7) | 30.5-31.2 | MP1 7.0, MP3/MP4 5.6-5.7 |
| + half-replica m=4 with RH (R_eff kept), replica m=8 | 16.4 | MR 5.3-5.6, MP 4.9, MA 4.8-5.2 |
| pair 16u/1u, half-replica m=8, CC 1.5 pF | 14.2 | MR1 5.6, MR4 5.3, MR3 5.3, MA5 4.2, MA2/3 4.0, MP 3.5 |
| amplifier at I_D/6 (MA1 4u, mirror 8u/1u, MA6 16u/1u, MA7 4u), CC 2.0 pF | 13.4 | MR1 5.6, MR4 5.3, MR3 5.3, MA5 3.5, MP 3.5 |
| CC 2.5 pF (the cell) | 13.4 | MR1 5.6, MR4 5.3, MR3 5.3, MA5 3.5, MP1 3.5, MP3/MP4 3.5, MA2/MA3 3.3 |

The same scratch deck with corner guesses for the loop (not a fitted loop; only the ratio is meant), first
cut -> the cell: slow 33.4 -> 14.2 ps, fast 31.3 -> 11.6 ps. At slow the amplifier and the replica are
level (MR1 4.9, MR4 4.8, MR3 4.7, MA5 4.6, MA4 4.1, MA2/MA3 4.0, MP 3.5-3.6, RH 3.5 ps). Tried and not kept:
a 32u/1u pair (1 ps off at slow, 7 deg of PM lost at tt), a mirror at 8u/2u (PM 37 deg at ff).

### benches/noise.py, standalone (the whole estimate, ring included)

| run | lock point | rj | ring thermal | ring flicker | bias | integral pump | proportional pump | d2s |
|---|---|---|---|---|---|---|---|---|
| tt, this cell (1) | band 1, 0.5132 V (1.0045 GHz) | **15.5** | 6.71 | 4.11 | **13.3** | 0.72 | 1.12 | 0.05 |
| tt, first cut: bench model (2) | band 1, 0.5132 V | 35.5 | 6.78 | 4.14 | 34.6 | 0.73 | 1.12 | 0.05 |
| slow, this cell (3) | band 1, 0.4172 V (1.0075 GHz) | **14.6** | 6.74 | 3.74 | **12.3** | 0.63 | 1.50 | 0.07 |
| slow, first cut (3) | band 1, 0.4172 V (1.0016 GHz) | 31.5 | 6.78 | 3.74 | 30.5 | 0.63 | 1.49 | 0.07 |

Intermediate cells through the same runs: replica m=8, half-replica m=8 + RH, pair 16u/1u, mirror 4u/1u,
amplifier at I_D/12: tt 16.2 (bias 14.1 with CC 1.5 pF, 14.2 with 2.0 pF), slow 15.3 (bias 13.1 / 13.2);
with the amplifier at I_D/6 and CC 2.0 pF: tt 15.5 (bias 13.3), slow 14.6 (bias 12.2).

(1) `python3 benches/noise.py --band 1 --vctrl 0.5132 --kv=-5.228e9 --kvp-ratio 0.38151 --iunit 0.36405e-6
--reff 5.13e3 --icode 10 --pcode 48 --t-reset 167e-12 --c2 1.70e-12 --c1 66.18e-12` under the model bench's
tt header, with its cells netlist and only the bias subcircuit replaced by build/netlist/bias.spice of this
cell. The loop is the model bench's fitted N = 20 loop at tt; R_eff 5.13 kOhm is this cell's at 0.5132 V
(the first cut's: 5.11). Checks: dF/dvctrl -5.24 against the loop's -5.23 GHz/V; dF/dvbn +4.96, dF/dvbp -1.99
GHz/V (probes), as in (2). 260-310 s a run on the shared machine.
(2) docs/notes/noise.md, row (3): `signoff sim signoff/pll.toml model --corner tt`, first-cut bias.
(3) The same command at slow, with the fitted N = 20 loop of a development model-bench run at slow (band 1,
0.4172 V; K_V -4.16 GHz/V, K_VP/K_V 0.570, iunit 0.402 uA, icode 10, pcode 48, C1 72.8 pF, C2 1.76 pF,
t_reset 243 ps) and its cells netlist, the bias replaced (this cell, --reff 5.74e3) or not (first cut,
--reff 5.69e3). The new bias runs the ring ~0.6 % faster at the same vctrl (vbp and vrep sit a few mV
apart from the first cut's), so the lock point would move by a few mV; not rerun there.
Fast: not run through benches/noise.py (no fitted fast loop at hand); the scratch ratio above is the only
fast figure.

The row's 12 ps is still not met: at tt the bias (13.3 ps) alone is over it, and everything but the bias
gives ~8.0 ps at tt and ~7.9 ps at slow (ring, pumps, d2s). What is left is spread over the replica, the
half-replica and the amplifier, each falling as 1/sqrt(area) at a fixed L and current density; halving the
bias's share again asks ~4x this area and current in each (the replica alone would then draw ~8 I_D).

### Row rj: attempts (estimates from simulated device noise, bench model at tt, schematic)
| attempt | bias cell | rj_ps at tt | kappa of the bias (s^0.5) | run |
|---|---|---|---|---|
| 1 | first cut | 35.5 | (34.6 ps of it) | bench model, docs/notes/noise.md row (3) |
| 2 | the cell in the tree (replica m=8, half-replica m=8 with RH, pair 16u/1u, amplifier at I_D/6, CC 2.5 pF) | 15.96 | 5.61e-8 | `signoff sim signoff/pll.toml model --corner tt`, 2026-12-22 (noise decks with the top level's C1, C2) |
| 3 | attempt 2 with the replica MR1..MR4 m=16 | 14.36 | 4.86e-8 | the same bench on a scratch copy with the cell edited (vrep's wire load left at the m=8 estimate), 2026-12-22; not kept |

Attempt 3 doubles the replica's current and area and takes 1.6 ps off; the loop barely moved (bw_n20 1.895 ->
1.901 MHz, peak_n20 0.578 -> 0.574 dB, cold start 23.5 us both). It matches the scaling the step
table above predicts (the replica devices' share falls by sqrt 2), and by the same scaling a replica at m=32
leaves ~13.7 ps: the replica alone can't reach 12 ps; the amplifier (MA2..MA5) and the half-replica (MP) must
fall with it, ~4x their area and current as well. Three attempts are recorded; the row stays pending until
the whole specification is built.

## Figures of this cell (benches/bias.sp)

| corner | vctrl, V | R_eff, kOhm | vbp - vctrl, mV | vrep - vctrl, mV | bias current, uA (I_D, uA) |
|---|---|---|---|---|---|
| tt 1.2 V 27 C | 0.40 / 0.50 / 0.55 / 0.60 / 0.75 | 4.93 / 5.10 / 5.23 / 5.42 / 7.39 | 5.5 / 3.8 / 3.6 / 3.5 / 3.3 | 5.2 / 1.8 / 1.1 / 0.6 / -0.6 | 1870 (649) / 1112 (383) / 799 (276) / 542 (188) / 93 (33) |
| ss 1.14 V 125 C | 0.40 / 0.50 / 0.55 / 0.60 / 0.75 | 5.69 / 5.98 / 6.22 / 6.60 / 10.9 | 5.0 / 3.6 / 3.5 / 3.4 / 2.8 | 4.9 / 1.7 / 1.0 / 0.3 / -1.5 | 1158 (400) / 652 (225) / 455 (157) / 298 (103) / 47 (17) |
| ff 1.26 V -40 C | 0.40 / 0.50 / 0.55 / 0.60 / 0.75 | 4.31 / 4.40 / 4.46 / 4.54 / 5.18 | 7.0 / 4.3 / 3.9 / 3.8 / 3.8 | 6.3 / 2.1 / 1.3 / 0.8 / -0.2 | 3234 (1125) / 2104 (724) / 1608 (553) / 1175 (405) / 303 (105) |

Over 0.40-0.80 V vbp - vctrl stays within 3.2-5.5 mV (tt), 2.4-5.0 (ss), 3.7-7.0 mV (ff). Bias power at
0.55 V: 0.96 mW tt, 0.55 mW ss, 1.93 mW ff. Closed loop vctrl -> vbn: tt h0 0.67, peak 0.5 dB, -3 dB 53 MHz;
ss 0.75, 0 dB, 23 MHz; ff 0.62, 2.9 dB, 90 MHz. Start-up from all nodes at 0 with a 100 ns supply ramp: vbn
within 2 % at 174 ns tt, 287 ns ss, 121 ns ff (first cut 111 / 237 / 99 ns).

First cut, for comparison (same bench, tt): R_eff 4.1 / 5.9 / 7.4 kOhm at 0.45 / 0.55 / 0.60 V, vbp - vctrl
4 mV at 0.55 V (7.2 at 0.40), 0.15 mW at 0.55 V; ff closed-loop peak 1.6 dB.

- R_eff at the tt lock point (0.5132 V): 5.13 kOhm (first cut 5.11). It moves less over the window (tt 4.9
  -> 7.4 kOhm over 0.40-0.75 V; first cut 3.6 kOhm at 0.40 V to 14 kOhm at 0.70 V) and over corners (ss
  5.98, ff 4.40 kOhm at 0.50 V), since ~4.5 kOhm of it is RH and ~0.65 kOhm the half-replica's 1/gm: the
  loop's damping follows I_D less than with Maneatis's pure 1/gm (the same_ratio row looks at this); the
  loop bench must check the corners where it locks.
- The proportional path is nearly linear now: a held code-15 current of the old unit (15 I_D/256, 16.2 uA at
  tt 0.55 V) moves vbp -84.1 / +84.7 mV sunk / sourced (first cut -81 / +128); ss -57.0 / +57.6, ff -144 /
  +145 mV.
- vbp node: pole without C2 ~114 MHz at tt 0.50 V; largest C2 for a vbp pole >= 10.2 MHz: 2.8 pF tt,
  2.3 pF ss, 3.3 pF ff at 0.50 V.
- Loop gain (copy above), at vctrl 0.36 / 0.40 / 0.45 / 0.51 / 0.60 / 0.75 V:

  | corner | PM, deg | UGF, MHz | DC loop gain at 0.51 V |
  |---|---|---|---|
  | tt | 79.5 / 75.3 / 71.4 / 69.3 / 69.5 / 71.8 | 33 / 39 / 41 / 37 / 26 / 7.9 | 180 (45 dB) |
  | ss | 81.5 / 78.3 / 75.8 / 74.9 / 75.5 / 76.1 | 19 / 21 / 21 / 18 / 11 / 3.1 | 166 |
  | ff | 79.1 / 73.3 / 67.6 / 63.6 / 62.0 / 63.2 | 49 / 65 / 75 / 73 / 58 / 26 | 144 |

  Lowest PM 62 deg (ff 0.60 V). The UGF at ss 0.75 V (3.1 MHz, outside slow's 0.38-0.62 V window) is near the
  PLL's bandwidth; inside the window it is >= 11 MHz.

- DR-11: iprop enters at vbp, crosses RH into vh and the half-replica's diodes; MP1's gate on vbn is a load
  of the amplifier's loop, not part of it, so the proportional current stays outside that loop.
- 18 MOS as before; area: CC 41u x 41u (1.7e3 um2, the first cut 450 um2) and the m=8 arrays set a ~70 x
  80 um floorplan (first cut 45 x 60 um).

## Open
- rj over the row at tt and slow (above).
- The bias draws ~2.9 I_D (0.96 mW at tt 0.55 V); the power row (14 mW at 1.0 GHz) had 2.39 mW in use.
- Not run: the loop bench and the model bench with this cell, benches/noise.py at fast, mismatch, tt at
  -40 C and 125 C separately, the bias loop inside the closed PLL.
