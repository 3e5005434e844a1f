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

## Rebuilt for the 48u ring tail (fourth attempt on row rj)

The ring stage's tail went to 48u/0.26u ng=16; the replica and half-replica still copied the 24u tail, and the
design review (docs/review.md, L-3 and L-5) found three more needs: the bias's share of rj down (13.9 of 15.9 ps at tt), the vctrl -> vbn response
>= 25 MHz over the lock range, and the amplifier's tail MA1 saturated over the lock range (slow, vctrl 0.40 V: vds -
vdsat -105 mV at -40 C, -120 mV at 125 C). Every figure here is schematic (xschem/bias.sch, build/netlist/bias.spice)
unless it says drawn.

### What changed, and why
| device | was | now | reason |
|---|---|---|---|
| MR1..MR4 replica | m=8 copy of the 24u tail (2 I_D) | MR1 12u/0.26u ng=4, MR2 3u/0.13u, MR3/MR4 3u/0.26u, all m=24 (6 I_D) | the 48u tail at its 3u fingers; 3x the area and current for its flicker |
| MP1..MP4 half-replica | 1u loads, MP1 2.2u, m=8 (8 I_D/11) | MP1 12u ng=4, MP2 3u/0.13u, MP3/MP4 3u/0.26u, m=8 (2 I_D) | the ring's own 3u fingers: no narrow-width trim; 2.75x area and current |
| RH | 1u x 17.2u | 1u x 18.8u | R_h fell to ~0.22 kOhm; R_eff 5.11 kOhm at tt 0.51 V |
| amplifier | NMOS pair 16u/1u on MA1 (vbn), PMOS mirror, MA6 into MA7 | PMOS pair MA2/MA3 96u/1u ng=24 in its own n-well on ac, NMOS mirror MA4/MA5 12u/1u, MA6 12u/1u into the diode MA10 36u/0.26u, MA11 72u/0.26u into MA7 24u/0.26u; tail MA1 72u/0.26u on ay | see below |
| CC | 2.5 pF to vdd | 2.5 pF (41u) to vss through RZ (rppd 1u x 1u, ~330 Ohm) | a zero at ~190 MHz for the phase where the loop is fastest |
| start-up | MS1 0.15u/10u, MS2 4u, MS3 0.5u/0.5u on ax | MS1 0.15u/3u, MS2 12u, MS3 4u/0.26u on ay | MS2 holds sx low down to vbn 0.23 V; the stronger kick took tt start-up from 561 to 227 ns |

Why a PMOS pair: at the slow corner the lock range reaches vctrl 0.274 V (-40 C), and an NMOS pair there would put its
common source at or below 0 V (Vgs 0.28 V at 0.1 uA/um, slow -40 C, L = 1u): MA1, whose vdsat follows vbn, cannot
be saturated there at any width. A PMOS pair needs vdd - vctrl >= Vsg + the tail's vdsat; the tightest point is tt
125 C at 0.769 V (0.43 V of room), met with the pair in weak inversion and its n-well on its own source (no body
effect). MA1 hangs on ay with MA10/MA11, so the tail carries I_D/2 in step with vbn's own diode current and ax = am
at balance at every vctrl (a tail mirrored from vbn by an NMOS at a larger vds than MA7's left ax 67 mV below am at tt
125 C, 0.769 V, and MA5 21 mV out of saturation; scratch runs). The kit's PMOS model loses its current above ~16 um a
finger (one 96u finger at L = 1u: Vth 0.55 V against 0.29 V for 10u, tt 125 C): every device is drawn and
simulated in fingers of 3 or 4 um.

### Figures (benches/bias.sp, 7 points over each lock range; loop gain on a scratch copy)
Run: `ngspice -b benches/bias.sp` from a folder with the kit's .spiceinit and PDK=ihp-sg13g2, the CORNER lines
swapped as its header lists; 4.4-5.3 s wall each, one thread. Loop gain: a copy of build/netlist/bias.spice with
MA2's gate on a node closed to vrep through 1 GH and driven through 1 F (a dummy 96u/1u gate left on vrep), the
bench's loads, 4 vctrl points per range.

| corner | lock range, V | R_eff, kOhm (ends) | vbp - vctrl, mV | vrep - vctrl, mV | amplifier's worst vds - vdsat | MR1/MP1 (tail copies) | vctrl -> vbn -3 dB, min | peak | loop PM, min (UGF) | start-up | bias at 0.51 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow -40 C | 0.274-0.569 | 5.46 / 5.86 | +0.7 .. 0.0 | +1.2 .. 0.0 | +27 mV, MA1 at 0.569 | +27 mV at 0.274 | 75 MHz | 6.2 dB | 66 deg (26 MHz) | 346 ns | 1.41 mW |
| slow 125 C | 0.314-0.669 | 5.66 / 6.34 | +0.7 .. -0.4 | +1.1 .. -0.8 | +11 mV, MA1 at 0.669 | +11 mV at 0.314 | 27.4 MHz | 0.8 dB | 58 deg (12 MHz) | 333 ns | 2.11 mW |
| tt -40 C | 0.300-0.679 | 4.96 / 5.40 | +0.6 .. -0.1 | +1.0 .. -0.2 | +33 mV, MA1 at 0.679 | +22 mV at 0.300 | 68 MHz | 9.7 dB | 56 deg (25 MHz) | 233 ns | 3.72 mW |
| tt 27 C | 0.320-0.715 | 5.02 / 5.58 | +0.5 .. -0.3 | +0.9 .. -0.5 | +23 mV, MA1 at 0.715 | +32 mV at 0.320 | 44 MHz | 3.9 dB | 52 deg (18 MHz) | 227 ns | 3.82 mW |
| tt 125 C | 0.351-0.769 | 5.14 / 5.77 | +0.5 .. -0.6 | +0.8 .. -1.2 | +16 mV, MA5 at 0.769 | +19 mV at 0.351 | 29.4 MHz | 1.9 dB | 54 deg (13 MHz) | 199 ns | 4.37 mW |
| fast -40 C | 0.325-0.779 | 4.46 / 4.88 | +0.5 .. -0.2 | +0.9 .. -0.4 | +41 mV, MA1 at 0.779 | +13 mV at 0.325 | 71 MHz | 12.9 dB | 48 deg (28 MHz) | 179 ns | 7.69 mW |
| fast 125 C | 0.377-0.788 | 4.62 / 4.92 | +0.5 .. -0.6 | +0.8 .. -1.2 | +14 mV, MA3 at 0.377 | +6 mV at 0.377 | 65 MHz | 3.5 dB | 62 deg (24 MHz) | 124 ns | 7.95 mW |

- The amplifier's devices checked: MA1 (tail), MA2/MA3 (pair), MA5 (mirror output), MA6, MA11 (vbn source); the
  tail copies MR1 and MP1 sit where the ring's own tail sits, saturated by 6-32 mV at the bottom of each range.
  Before (the m=8 cell, the design review's figures): MA1 -105 / -120 mV at slow 0.40 V.
- R_eff at tt 27 C, 0.51 V: 5.11 kOhm (5.13 before). Over corners and temperatures it spans 4.46-6.34 kOhm.
- The vctrl -> vbn response is read as v(vbn)/v(vctrl): the bench's 10 kOhm source and the pair's gate (~1 pF) make
  a pole of their own at ~13 MHz that the PLL's vctrl (C1) doesn't have. Its lowest -3 dB is 27.4 MHz (slow 125 C,
  0.669 V), >= 10x the PLL's 2.5 MHz crossover everywhere in the lock range. The peaks sit at 28-500 MHz, mostly
  above the loop's unity gain (largest at fast -40 C, 0.40 V, 448 MHz, where the loop's PM is 100-120 deg): there
  vrep's pole (the 96u/1u gate) takes the replica's feedback away before the forward path falls; near the unity
  gain at the range's top they are 0.8-6.4 dB.
- Loop gain at the bottom of each range: UGF 47-206 MHz, PM 113-121 deg (RZ's zero); DC loop gain 35-58 dB.
- vbp pole without C2 at tt 0.51 V: 99 MHz, largest C2 for a 10.2 MHz pole 2.74 pF (2.44 slow -40 C, 3.13 fast -40
  C). A held code-15 current (15 I_D/256, 20.4 uA) moves vbp -104.2 / +104.2 mV at tt.

### Cost
- Current: ~9.2 I_D (replica 6, half-replica 2, amplifier 1.25): 3.18 mA, 3.82 mW at tt 0.51 V, against ~1.3 mW
  for the m=8 cell at 0.50 V: +2.5 mW. Not run: the loop bench, so the power row is not measured with this cell.
- Area: drawn 88 x 45 um = 3960 um2 (was 46 x 45 = 2070 um2); gate area ~350 um2 in the replica, half-replica and
  pair, the 41 um MIM over the right half.

### Drawn (layout/bias.tcl)
Rows from the bottom: MR1 (two 48-finger halves), MA7, MS2 over the vss rail; a second vss rail; MA4..MA6, MS3, MP1;
MR2, MP2 with RZ, RS, RH; the pair in its own n-well (1.9 um below the vdd well) with an ntap row on ac; MS1; the
P row MR3 MR4 | MA10 MA11 MA1 | MP3 MP4 under the vdd rail. Ports: vctrl (y 28.0) and iprop (y 24.0) on metal3 at
the left edge, vbn (y 6.05) and vbp (y 15.4) at the right. Checks (the copy's build, signoff 1.6c):
- the bias alone, scratch configuration (drc, lvs; schematic without its wire loads): DRC pass, LVS match.
- the vco, `signoff run signoff/vco.toml --only drc,lvs`: DRC pass; LVS fails only on the three stages' M3
  (schematic 48u, the copy's delay_cell drawing still 24u). With a scratch schematic holding the old 24u tail: DRC
  pass, LVS match. A first cut had the MIM's TopMetal1 1.4 um from the vco's dummy bank units (TM1.b, 1.64 um);
  the MIM moved 0.6 um left.
- the same bias.tcl with the tree's other leaves as they stood at the time (new tail drawn): DRC pass, LVS match.
Not run: extraction and any simulation of the drawn bias. Not checked: current density; rt carries 6 I_D (up to
8.6 mA at fast -40 C, 0.325 V) on a 0.3 um Metal2 band and two 0.4 um Metal3 runs, the rails up to 13.6 mA.

### Row rj, fourth attempt
| attempt | bias cell | rj_ps at tt | split, ps | run |
|---|---|---|---|---|
| 4 | this cell (replica m=24, half-replica 2 I_D, PMOS-pair amplifier) | **11.22** | ring thermal 6.02, ring flicker 3.70, bias 8.59, integral pump 0.47, proportional pump 1.34, d2s 0.05 | `signoff sim signoff/pll.toml model --corner tt` on a copy of the tree with this cell, schematic netlists; lock point band 1, vctrl 0.5197 V, K_V -5.34 GHz/V, N 20 |

An estimate from simulated device noise. The bias's share fell 13.9 -> 8.6 ps (x0.62; a scratch .noise of the bias
alone, 1/f^2 and a 1.9 MHz high-pass weighted, gave x0.63), so row rj is met at tt with 0.8 ps to spare;
rj_stretch (9 ps) is not (everything but the bias gives 7.2 ps). In the same run: bw_n20 2.51 MHz, peak_n20
0.36 dB, cold start 23.8 us. Not run: the model at slow and fast.

### Row rj, fourth attempt on the drawn vco (every corner)
The same cell drawn (with its wires sized for their DC current, below), in the drawn vco's merged extraction, in
the loop bench model runs at every corner (`signoff sim signoff/pll.toml model --corner tt,slow,fast`,
2026-12-23; the other blocks schematic); estimates from simulated device noise at the N = 20 lock point:
| loop | tt | slow | fast |
|---|---|---|---|
| C1 160 pF, the old pump table | 9.17 | 12.84 | 7.40 |
| C1 48 pF, the drawn ring's table (the loop in the tree) | 8.65 | 12.17 | 6.95 |
Split at slow (the 160 pF run), kappa (s^0.5): bias 4.30e-8, ring thermal 3.07e-8, ring flicker 1.89e-8, proportional
pump 0.72e-8. The row is met at tt and fast and missed at slow by 0.17 ps: the slow corner locks
1.0 GHz in band 0 at 265 uA a stage (tt: band 1, 398 uA), where the ring's and the bias's noise are largest
and the proportional pump's current (a fixed code of I_D) smallest; bw_n20 there is the lowest of the three
(2.65 MHz). Cost of this attempt: the bias draws ~9.2 I_D (3.8 mW at tt 0.51 V, +2.5 mW on the m=8 cell) in
3,960 um2 drawn (was 2,070). Not tried then: more bias current for slow alone, or a per-band
proportional code (the fifth attempt, below); the row stays pending with every attempt.

### Row rj, fifth attempt (the slow corner): analysis, no change
The row is missed at slow only, where 1.0 GHz locks in band 0 at the lowest I_D and so the lowest proportional
current (14.4 uA at slow against 21.8 tt, 27.8 fast, code 58). Levers looked at: the loop's bandwidth (the
proportional code, global or for band 0 alone; the integral current; C2) and the bias's current. Estimates from
simulated device noise; the drawn vco extracted, the other blocks schematic.

Method. Each source's free-running S_phi is the slow run's own (benches/noise.py's phase noise by source, saved
beside the run), put through model/loop.py's |1 - H|^2 with I2 scaled by code / 58 (the proportional pump's
density too) and integrated as noise.py step 5 does; at code 58 this gives the bench's 12.190 ps and bw_n20
2.6461 MHz to the printed digits. Bandwidth and peaking at every N from each corner's fitted loops, I2 scaled;
the printed figures come back within 0.2 %. The bias split by device: a scratch copy of the slow run's bias
noise deck (the pumps taken out) with ngspice's per-device noise output, each device's density taken through
the ring's gains and the N = 20 loop.

Bias at slow, by device (ps of the bias's 9.07): RH 4.66, MA2/MA3 2.80 each, MP3/MP4 2.53, MR3/MR4 2.44,
MP1 2.33, MR1 2.25, MA5 2.15, MA4 2.04, the rest under 0.7. By group (share of the bias's power): amplifier 31 %,
RH 26 %, half-replica 22 %, replica 21 %. RH carries no DC current, so its share is its thermal 4kT RH on vbp
below the vbp pole (25 MHz): more bias current does not touch it, and a smaller RH at the same loop needs more
proportional current than the 6-bit code gives.

Predicted (rj at slow, N = 20; bw in MHz at N = 12 / 20, row limit 3.5):
| candidate | rj slow, ps | bw slow | bw tt | bw fast | peaking, worst (dB) | verdict |
|---|---|---|---|---|---|---|
| code 58 (the tree; measured) | 12.19 | 2.995 / 2.646 | 3.166 / 3.251 | 3.250 / 3.225 | 1.10 | rj missed |
| code 60 | 11.98 | 3.105 / 2.736 | 3.279 / 3.371 | 3.364 / 3.339 | 1.04 | met by 0.02 ps |
| code 61 | 11.88 | 3.161 / 2.782 | 3.337 / 3.432 | 3.423 / 3.397 | 1.02 | met by 0.12 ps |
| code 62 | 11.79 | 3.217 / 2.828 | 3.396 / 3.494 | 3.482 / 3.456 | 0.99 | bw_n20 at tt 6 kHz under 3.5 |
| code 63 | 11.69 | 3.275 / 2.875 | 3.455 / 3.557 | 3.543 / 3.516 | 0.96 | bw_n20 tt, bw_n12 and bw_n20 fast over |
| code 63 in band 0 only, 58 elsewhere | 11.69 | 2.995 / 2.875 | as code 58 | as code 58 | 1.10 | met by 0.3 ps; a per-band code |
| integral current x1.2 (code 58) | 12.11 | 3.071 / 2.722 | 3.252 / 3.335 | 3.341 / 3.315 | 1.29 | 0.08 ps for 0.2 dB |
| C2 x2 (code 58; slow N = 20 only, RH's and MP's noise filtered by the lower vbp pole) | 12.48 | - / 2.909 | | | 1.14 | worse |
| bias transistors x1.25 in current and area, RH kept (code 58) | 11.68 | as code 58 | as code 58 | as code 58 | 1.10 | rebuild |
| bias transistors x1.5, RH kept (code 58) | 11.33 | as code 58 | as code 58 | as code 58 | 1.10 | rebuild |
| bias transistors x1.5, RH kept, code 60 | 11.14 | as code 60 | as code 60 | as code 60 | 1.04 | rebuild |
| RH's noise taken away (a bound) | 11.26 | | | | | |

Code 63 in band 0 moves no other lock point of the three corners (N = 12..20 lock in bands 1..3 at tt and 2..5 at
fast; band 0 only at slow N = 20), and would also bring same_ratio at slow from 11.7 % to 4.1 %; with code 63
scripts/acq_slot.py asks T_ACQ 45 (34 now) on the drawn tables.

Measured, code 63 everywhere (a scratch copy of the tree with PCODE 63), to check the method:
| corner | rj_ps | bw_n12 / bw_n20 | peak_n12 / peak_n20 | bw over N = 12..20 | cold_start_us |
|---|---|---|---|---|---|
| slow | **11.702** (predicted 11.69) | 3.2728 / 2.8736 | 0.849 / 0.960 | 2.874-3.555 | 10.697 |
| tt | 8.310 | 3.4536 / **3.5548** | 0.933 / 0.883 | 3.352-3.668 | 10.637 |
| fast | 6.668 | **3.5410 / 3.5142** | 0.965 / 0.959 | 3.499-3.748 | 10.617 |
I2 at slow's N = 20 lock point 15.66 uA (code 58: 14.42, x1.086 for 63 / 58 = 1.086).

Runs, 2026-12-23: `signoff sim signoff/pll.toml model --corner C --out RUN` at slow, tt and fast with code 58 (the
tree at e726ccd; 4.5 / 5.5 / 5.2 minutes wall, 7.9 / 8.8 / 8.1 CPU-minutes) and with code 63 (6.3 / 6.0 / 4.9
wall, 8.9 / 8.8 / 8.3 CPU), each on a copy with three ngspice runs at once instead of four (PARALLEL in
benches/charz.py and benches/noise.py; no figure depends on it: slow 12.190 ps as in CI); the drawn vco's merged
extraction, the other blocks schematic. The bias device split: one ngspice .noise run, under a second.

Decision: the tree keeps code 58. No global code meets rj at slow with margin while bw_n12 and bw_n20 stay
within 3.5 MHz: 62 leaves 0.21 ps on rj and 6 kHz on bw_n20 at tt, 63 breaks bw at tt and fast (measured). What
meets the row without touching the other corners is a proportional code for band 0 alone (0.3 ps to spare; the
logic, the model and loop benches, scripts/acq_slot.py and the logic's tests carry one PCODE today), or the bias's
transistors at ~1.5x current and area (0.67 ps to spare): +4.6 I_D, ~+2.2 mW at tt and ~+2.9 mW at fast (9.2 ->
~12.1 mW against 14), ~1.5x the replica, half-replica and amplifier arrays in the 88 x 45 um drawing, a schematic
and layout rebuild. Neither is done here; the row stays pending.

### Row rj, fifth attempt: built (a proportional code for band 0)
Built after the analysis above: the logic's proportional code depends on the band, 63 in band 0 (pll_ctrl's
PCODE_B0) and 58 in bands 1..7 (PCODE), as the integral code depends on (M, band); pcode_ovr still sets one code
in every band. Its readers follow it: bench model uses at each N = 12..20 the code of its lock point's band (the
dc sweep and R_eff's ac run at each code in use), bench loop the code of the band it runs in, scripts/acq_slot.py
`--pcode 58 --pcode-b0 63` (T_ACQ stays 34: the band-0 rows take at most 2.84 us, against 3.22 us in band 1 at
slow 125 C, N = 18; a global 63 asked 45), scripts/pfdcp_levels.py each level at its nearest lock point's band's
code (slow levels 3 and 6, in band 0, at 63).

Bench model, 2026-12-23 (`signoff sim signoff/pll.toml model --corner C --out RUN`, one corner at a time, on a copy
with three ngspice runs at once, as above); rj is an estimate from simulated device noise; the drawn vco's merged
extraction, the other blocks schematic:
| corner | band at N = 12 / 14 / 16 / 18 / 20 | rj_ps | bw at N = 12 / 14 / 16 / 18 / 20 (MHz) | peaking (dB) | cold_start_us | same_ratio % |
|---|---|---|---|---|---|---|
| slow | 2 / 2 / 1 / 1 / 0 | **11.702** (12.190) | 2.995 / 3.233 / 3.006 / 3.166 / **2.874** | 0.97 / 0.79 / 0.95 / 0.78 / 0.96 | 10.697 | 4.06 (11.65) |
| tt | 3 / 2 / 2 / 1 / 1 | 8.657 | 3.166 / 3.115 / 3.348 / 3.078 / 3.251 | 1.06 / 1.12 / 0.95 / 1.11 / 1.01 | 10.637 | 2.71 |
| fast | 5 / 4 / 3 / 3 / 2 | 6.954 | 3.250 / 3.267 / 3.212 / 3.425 / 3.225 | 1.10 / 1.09 / 1.10 / 0.97 / 1.09 | 10.617 | 0.75 |
At tt and fast every figure the bench prints is that of the code-58 runs above; at slow only N = 20 moved (its
code 63: I2 14.42 -> 15.66 uA, zeta 1.17 -> 1.27, peaking 1.09 -> 0.96 dB; in brackets the code-58 figures), and
the cold start is unchanged. Row rj is met at every corner, slow by 0.30 ps (rj_stretch, 9 ps, at tt and fast
only); bw 2.87-3.43 MHz and peaking at most 1.12 dB over N = 12..20 and the three corners. Wall / CPU minutes:
slow 6.8 / 7.8, tt 4.9 / 8.2, fast 4.8 / 8.3.

Bench pfdcp at slow without mismatch (`--samples 0`; schematic blocks): spe_corners 16.528 ps before and 16.528
after (3.2 / 3.7 minutes wall); the band-0 levels moved by 0.0001 ps (125 C, -4.242) and 0.002 ps (-40 C, 2.392):
the proportional pump drives iprop, not C1. Bench logic: failures 0 over 107 runs, x_outputs 0 (docs/logic.md).
Bench loop at slow (`signoff sim signoff/pll.toml loop --corner slow`, the same copy; the bench's split: a
settling run with its behavioural ring, then in-lock runs of the whole transistor deck; the drawn vco extracted,
the other blocks schematic): preset band 0, icode 22, pcode 63; locked (lock_us 0.98 after the 1 ns start),
power 4.65 mW, spur -61.3 dBc, model_error_pct 2.79, both in-lock runs correcting with the right sign (12.8
minutes wall, 15.8 CPU). Not run with the band-0 code: bench loop at tt and fast (both lock in bands 1..7,
code 58 as before) and pfdcp at tt (its three levels at 58).

## DC current of the drawn wires

The cell carries 9.4 I_D: up to 13.6 mA at the fast corner, -40 C, at the bottom of its lock range. The first drawing
had rt (8.7 mA) on a 0.3 um m2 band and two 0.4 um m3 runs, vrep (8.7 mA) on one 0.3 um m4 spine, and both rails on
1.5 um of m1, several times over the kit's figures. layout/bias.tcl now routes every DC path on plates and bands
sized for it. Devices, rows, ports (vctrl, iprop, vbn, vbp, vdd, vss) and the namespace variables (W, H, YVBN,
YVBP, YVCTRL, YIPROP) are unchanged, and the MIM has not moved.

**Currents.** Run: an operating point of build/netlist/bias.spice (schematic) with the load benches/bias.sp gives it
(three stages, the d2s's tail, the pumps' reference legs; vctrl through 10 kOhm, iprop 0), each device's drain
current read as `@n.xdut.x<dev>.n<type>[ids]` (m included; the P-side sum equals the supply current to 0.01 %).
Scratch decks, one thread each.

| run | I_D | MR1 (rt, vrep) | MP1 (pt, vh) | MA1 (ac) | MA11 = MA7 (vbn) | MA6 = MA10 (ay) | MA2 / MA3 | cell |
|---|---|---|---|---|---|---|---|---|
| mos_ff res_bcs cap_bcs, 1.26 V, -40 C, vctrl 0.325 V | 1.442 | 8.654 | 2.884 | 0.781 | 0.866 | 0.425 | 0.390 / 0.391 | **13.61 mA** |
| mos_tt, 1.20 V, 27 C, vctrl 0.320 V | 0.889 | 5.334 | 1.778 | 0.477 | 0.532 | 0.262 | 0.238 / 0.239 | 8.38 mA |
| mos_ff, 1.26 V, 125 C, vctrl 0.377 V | 1.107 | 6.643 | 2.214 | 0.574 | 0.630 | 0.302 | 0.287 / 0.287 | 10.36 mA |
| mos_tt, 1.20 V, -40 C, vctrl 0.300 V | 1.026 | 6.159 | 2.053 | 0.565 | 0.632 | 0.316 | 0.282 / 0.283 | 9.73 mA |

The fast corner at -40 C is the worst point, and every figure below is taken there. The start-up devices carry 3.2
uA (MS1, MS2) and MS3 carries none. RZ, RS and RH carry no DC current: iprop is 0 in lock, and the proportional
pump's code-15 current (0.085 mA) would load their single cuts to 21 % even if held.

**Limits** (the kit's tech LEF, sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE): Metal1 1 mA/um of width; Metal2..Metal5
2 mA/um; TopMetal1 15 mA/um; Via1..Via4 0.4 mA a cut; TopVia1 1.4 mA a cut; TopVia2 10. The LEF gives no figure
for Cont. The target was 80 % of each limit. Where metals run in parallel, the share of the stack is its current
over the sum of their limits. The m1 figure is the m1 part of that current by sheet conductance (LEF: m1 0.135,
m2..m5 0.103 Ohm/sq), because m1's limit is lower for its conductance.

| wire | net | worst, mA (fast -40 C, 0.325 V) | tt 27 C, 0.32 V | layer, width (um) | limit, mA | share |
|---|---|---|---|---|---|---|
| vdd rail at the right edge | vdd | 13.6 | 8.38 | m1 1.5 + m2 4.3 + m3 4.3 + m4 4.0 | 26.7 | 51 %; m1 1.13 mA, 76 %; m2..m4 49-50 % |
| vss bottom rail at x 74.6 (MR1, MA7) | vss | 9.52 | 5.87 | m1 1.5 + m2 2.2 + m3 2.2 + m4 4.6 | 19.5 | 49 %; m1 1.07 mA, 72 %; m2..m4 47 % |
| rail B at vbn's riser, x 66 (MA4..MA6) | vss | 1.21 | 0.74 | m1 1.2 + m3 1.2 | 3.6 | 34 %; m1 0.52 mA, 44 % |
| rail B at x 74.6 (and MP1 west of it) | vss | 2.34 | 1.44 | m1 1.2 + m2 1.2 + m3 1.2 | 6.0 | 39 %; m1 0.65 mA, 54 % |
| vss block x 74.6..88, out at the right edge | vss | 13.6 | 8.38 | m1 8 + m2 8 + m3 5.2 + m4 8 | 50 | 27 % |
| rt plate over MR1, west at x 13.3 | rt | 6.85 | 4.22 | m2 2.73 + m3 2.73 | 10.9 | 63 % |
| rt m3 column x 0.8..13.3 (narrowest, beside am's and ax's stacks) | rt | 8.65 | 5.33 | m3 9.7 | 19.4 | 45 % |
| vrep m3 over MR2, at x 3.75 | vrep | 2.16 | 1.33 | m3 2.15 | 4.3 | 50 % |
| vrep m4 band (narrowest, y 17..20) | vrep | 8.65 | 5.33 | m4 9.2 | 18.4 | 47 % |
| P-row drain bands (vrep, vh), along x | vrep, vh | 0.36 | 0.22 | m2 0.71 + m3 0.71 | 2.84 | 13 % (one strip's current: their m4 is over them) |
| pt plate over MP1, west at x 71 | pt | 2.34 | 1.44 | m2 2.63 | 5.26 | 45 % |
| pt riser x 66.95..71 | pt | 2.88 | 1.78 | m2 4.05 | 8.1 | 36 % |
| pt m3 under MP2 | pt | 2.88 | 1.78 | m3 4.7 | 9.4 | 31 % |
| vh m3 over MP2, x 70.3..71 | vh | 2.88 | 1.78 | m3 2.45 | 4.9 | 59 % |
| vh m3 + m2, x 71..75.6 | vh | 2.88 | 1.78 | m2 1.28 + m3 2.45 | 7.46 | 39 % |
| vh m4 band | vh | 2.88 | 1.78 | m4 3.0 | 6.0 | 48 % |
| MA11 drain band, east of the vbn drop | vbn | 0.43 | 0.27 | m2 0.71 | 1.42 | 30 % |
| vbn m4 spine, m3 run (y 8.3..9.1), m2 riser over MA7 | vbn | 0.866 | 0.532 | m4 1.0; m3 0.8; m2 0.8 | 2.0; 1.6; 1.6 | 43 %; 54 %; 54 % |
| MA1 drain band, east of the ac drop | ac | 0.39 | 0.24 | m2 0.71 | 1.42 | 28 % |
| ac m4 spine | ac | 0.781 | 0.477 | m4 1.35 | 2.7 | 29 % |
| the pair's ntap row at x 65 | ac | 0.73 | 0.45 | m1 0.6 + m2 0.6 | 1.8 | 41 %; m1 0.32 mA, 53 % |
| MA2 drain band to x 3.0; am m4 spine | am | 0.39 | 0.24 | m2 0.3; m4 0.3 | 0.6 | 65 % |
| MA3 drain band east of x 40; ax m4 spines; ax m3 run | ax | 0.33; 0.391; 0.391 | 0.20; 0.24; 0.24 | m2 0.3; m4 0.3; m3 0.4 | 0.6; 0.6; 0.8 | 54 %; 65 %; 49 % |
| MA4 / MA5 / MA6 drain bands | am, ax, ay | 0.28 | 0.18 | m2 0.3 | 0.6 | 47 % |
| ay m3 run (y 13.8); ay m4 spine and MA10's diode m2 | ay | 0.425 | 0.262 | m3 0.4; m4 0.3, m2 0.3 | 0.8; 0.6 | 53 %; 71 % |
| start-up (sx, MS1, MS2) | sx | 0.003 | 0.002 | m1, m2, m4 0.3 | 0.3 | 1 % |

| cuts | net | worst, mA | count | limit, mA | share |
|---|---|---|---|---|---|
| vdd rows along the rail (via1, via2, via3 each) | vdd | 13.6 | 426 | 170 | 8 % in all; <= 0.055 mA a cut where the loads' sources are densest (14 %) |
| vss bottom rail rows (via1, via2, via3 each) | vss | 9.52 | 362 | 145 | 7 %; <= 0.03 mA a cut under MR1 (7 %) |
| rail B rows east of the riser (via1, via2) | vss | 2.34 | 38 | 15.2 | 15 % |
| vss block via2 / via3 (via1 436) | vss | 13.6 | 274 | 110 | 12 % |
| rt: m2 to m3 plate west of x 13.3 | rt | 5.2 | 130 | 52 | 10 % |
| vrep: MR2's m3 to the m4 band | vrep | 8.65 | 69 | 27.6 | 31 % |
| vrep: P row via2 / via3 | vrep | 8.65 | 74 / 72 | 28.8 | 30 % |
| pt: riser to m3 (via2) | pt | 2.88 | 18 | 7.2 | 40 % |
| vh: to the m4 band (via3); m2 to m3 (via2, 54) | vh | 2.88 | 30 | 12 | 24 % |
| vh: P row via2 / via3 | vh | 2.88 | 28 | 11.2 | 26 % |
| vbn: the drop, the spine's foot, the riser (via2, via3) | vbn | 0.866 | 4 each | 1.6 | 54 % |
| ac: the drop and the ntap-row stack (via1..via3) | ac | 0.781 | 6 each | 2.4 | 33 % |
| am, ax, ay: every stack and run end (via2, via3) | am, ax, ay | 0.425 | 2 each | 0.8 | 53 % |

Strips inside the devices: bias.tcl now paints m1 over the generator's 0.26 um m1 strips where they carry more,
plus the cuts below. The figures at the strip where the current leaves the device:

| devices | a shared strip, mA | m1 (um) | m1 share | cuts | a cut |
|---|---|---|---|---|---|
| MR1, MP1 (90 uA a finger) | 0.18 | 0.26 | 69 % (extensions too) | 1 via1 (drains) | 45 % |
| MR2, MP2 (360 uA a finger, l 0.13) | 0.72 | 0.29, m2 0.29 over the whole strip | m1 <= 0.21 mA, 73 %; m2 <= 0.43 mA, 74 % | 5 via1, 3 via2 | <= 41 %, <= 64 % |
| MR3, MR4, MP3, MP4 (180 uA a finger) | 0.36 | 0.42 (extensions too) | drains <= 0.28 mA above the top cut, 66 %; sources ~47 % | drains 2 via1; sources 4 via1 into the vdd m2 | 45 %; <= 23 % |
| MA7 (108 uA a finger) | 0.216 | 0.42 (extensions too) | 51 % | 1 via1 | 54 % |
| MA4..MA6 (l 1, 142 uA a finger) | 0.284 | 0.5 (extensions too) | 57 % | 1 via1 | 71 % |
| MA1, MA2, MA3, MA10, MA11 | <= 0.072 | 0.26 | <= 28 % | 1 via1 | <= 18 % |

MR2's and MP2's strips (l 0.13, a 0.51 um pitch) cannot be wide enough on m1 alone: 0.72 mA would need 0.9 um.
Each strip is drawn twice, m1 with m2 over its length, joined by five via1 cuts from its far end. Three via2 cuts at
the exit take the current up to an m3 plate: rt and pt under the lower halves, vrep and vh over the upper halves.
The m1 figure is exact: it is the current collected below the first cut. The m2 and cut figures come from a
resistive ladder of one strip (current entering uniformly; 2-20 Ohm a cut, where the LEF gives 20), a scratch
calculation. The same figure for the loads' source strips is an estimate (their m1 way to the rail against their
four cuts to the vdd m2): it reaches 86 % only if all of a strip's current stayed on m1.

**Checks** (the copy's build, signoff 1.6c, the tree's other leaves as they stood): `make netlists layout extract`,
then `signoff run signoff/vco.toml --only drc,lvs`: DRC pass, LVS match. Cut counts were read back from the GDS.
Two DRC rules set distances in the first cut:
- M4.f: 0.6 um beside metal over 5 um wide with a parallel run over 10 um. The vrep band keeps 0.6 um from the vdd
  and vctrl spines and from the vdd m4.
- M2.e: 0.24 um, between the vh m2 and MP2's last source column.

The extracted wire capacitance grew (Magic, extraction of the vco, every coupling summed):
- vrep 61 -> 127 fF and rt 52 -> 111 fF.
- vh 19 -> 44 fF and pt 18 -> 30 fF.
- vbn 106 -> 127 fF, ac 54 -> 66 fF, vctrl 36.5 -> 42.8 fF.
These are small against the nodes' gate loads: MA2's 96u/1u gate on vrep, the ring's gates on vbn. Not run: any
simulation of the extracted bias with this drawing.

Not checked:
- AC or RMS current: the cell's currents are DC, and the ring's kickback reaches it only as gate current on vbn
  and vbp.
- Self-heating.
- Temperature: the LEF's figure carries no temperature, and it is applied here at -40 C as given. The same
  currents at 125 C are 76 % of these.
- Cont and the generators' own diffusion contacts: the LEF gives no figure.
- Peak currents at start-up.
- The vco's wires outside this cell (layout/vco.tcl). They take the cell's 13.6 mA out on 1.5 um of m1 at both
  rails, and on a 1.5 um m2 strap through 0.9 um via1 fields on the vss side.
