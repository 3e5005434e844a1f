# cp: design notes

Block: `xschem/cp.sch` (netlist `build/netlist/cp.spice`), 6-bit binary code, unit I_D/1024. Benches:
`benches/cp.sp` (the pump alone, bias stand-in, equal 200 ps pulses) and `benches/pfdcp.sp` (PFD, both pumps,
replica bias, C1: rows spe and spe_corners). All figures are schematic (leaf netlists with junction areas and
estimated wire loads). The corner comes from signoff's header: pfdcp through `signoff sim signoff/pll.toml
pfdcp --corner C`; cp.sp has no [[bench]] entry yet, so its runs here put the same header lines (models of
the corner, `.temp`, `.param vdd`, the kit's standard cells) after its title line, and the cell netlists
after that, in a scratch folder.

## The code
| code | unit | in use | note |
|---|---|---|---|
| icode5..0 (integral) | I_D/1024 | set by the pump-code table; pfdcp takes the table's code at each level (10..23) | old 4-bit code 1 = 4 |
| pcode5..0 (proportional) | I_D/1024 | 48 (ring bench, loop) | old code 12 = 48 |

The ratio I_D -> unit is split 1/8 at the tail's own L and finger width (MNR 3u/0.26u from vbn, its drain held
near the ring tail's level by the cascode MNK 0.4u/0.13u, gate at vdd), then 1:128 between long-L units (P
4u/2u, N 1u/2u) at ~0.5 uA a unit, each leg a parallel copy of the unit; sink legs cascoded. (Before: MNR
1.5u/0.26u at 1/16, drain at the PMOS diode, 1:64; section 'Against the ring's own I_D'.)
The dump buffer's bias units went 1 -> 4 and 16 -> 64 so that its currents are unchanged (2, 2, 32 uA at
I_D 0.5 mA).

## Pump alone (benches/cp.sp; bias stand-in I_D = 0.5 mA unless said)
The table is from the cell with the first dump-buffer fix (MBO 2u, input pairs 4u/1u and 8u/1u); it was not
rerun with the final buffer (pairs 1u/4u and 2u/4u, MBO 1.2u). The leg currents, ratios and I_D tracking do
not depend on the buffer; the dump error and the net charges do (final buffer: next table).

| figure | tt (1.2 V 27 C) | slow (ss 1.14 V 125 C) | fast (ff 1.26 V -40 C) |
|---|---|---|---|
| code 1 up / down, uA (I_D/1024 = 0.488) | 0.501 / 0.511 | 0.501 / 0.516 | 0.530 / 0.539 |
| code 16 up / down, uA | 7.95 / 8.15 | 7.73 / 8.17 | 8.42 / 8.62 |
| code 40 up / down, uA | 19.79 / 20.32 | 19.22 / 20.01 | 20.95 / 21.51 |
| code 63 up / down, uA | 31.05 / 31.94 | 30.14 / 30.74 | 32.88 / 33.83 |
| I / (code I_D/1024), codes 4..48, out 0.42..0.68 V | +0.9 .. +4.7 % | -2.0 .. +5.3 % | +6.8 .. +10.7 % |
| I / (code I_D/1024), codes 16 and 40, I_D 0.25..0.7 mA, out 0.55 V | -1.4 .. +11.2 % | -4.2 .. +11.1 % | +4.0 .. +18.6 % |
| I_dn / I_up, codes 4..48, out 0.42..0.68 V | 1.017 .. 1.031 | 1.016 .. 1.061 | 1.015 .. 1.032 |
| the same x t_reset (164 / 241 / 115 ps, pfd bench) | <= 5.1 ps | <= 14.7 ps | <= 3.7 ps |
| I_dn / I_up, out 0.35..0.85 V | 1.014 .. 1.042 | 0.999 .. 1.073 | 1.013 .. 1.043 |
| net charge a cycle, equal 200 ps pulses, code 40, out 0.42 / 0.55 / 0.68 V (MBO 2u) | -0.298 / -0.276 / -0.289 fC | -0.271 / -0.313 / -0.300 fC | -0.426 / -0.393 / -0.409 fC |
| the same as time at the code's mean current, 0.55 V | 13.8 ps | 16.0 ps | 18.5 ps |
| en low: net charge a cycle | 8e-5 fC | 1e-3 fC | 1e-4 fC |
| pump supply, code 0 / 16 / 40 / 63, static | 93 / 103 / 117 / 131 uW | 86 / 95 / 108 / 121 uW | 104 / 114 / 130 / 145 uW |

The up/down ratio stays within 1.07 over 0.35..0.85 V at every corner, so |I_dn/I_up - 1| x t_reset is at
most 15 ps (slow) against the 40 ps target; each code delivers within +-20 % of code x I_D/1024 over I_D
0.25..0.7 mA at every corner (worst +18.6 %, fast, 0.25 mA). The unit runs ahead of I_D at small I_D (code 40,
tt: +11 % at 0.25 mA, -1.4 % at 0.7 mA): MNR's drain sits at gp (~0.8 V), the tail's at ~0.3..0.5 V.

With MNK, the 3u MNR and the 0.5u/0.5u code switches, and the stand-in's tail now held at a stage's tail
level by one input device at vdd - 0.15 V (the old diode-connected stand-in put its tail's drain at vbn and
read this cell 14 % low), tt only (scratch copy of benches/cp.sp with tt's header, 27 C): unit over I_D/1024
at out 0.55 V, codes 16 and 40, I_D 0.25 / 0.35 / 0.5 / 0.7 mA: up 1.000 / 0.977 / 0.945 / 0.882 and 0.998 /
0.973 / 0.941 / 0.877, down 1.023 / 0.999 / 0.968 / 0.906 and 1.021 / 0.997 / 0.966 / 0.903; I_dn / I_up
1.016..1.041 over out 0.35..0.85 V at codes 4, 16, 40; static supply 121.6 uW at code 0 (the reference is
now I_D/8, was I_D/16: +31 uA, ~+37 uW at 0.5 mA; the first table's 93 uW is the first buffer's). The stand-in is not the ring's probe (its
input device's drain is at vbn, the probe's at the low output), so these ratios differ from the table of
'Against the ring's own I_D'. Net charge a cycle at equal 200 ps pulses, the same run, code 40, out 0.42 /
0.55 / 0.68 V: -0.103 / -0.147 / -0.142 fC (code 16: +0.076 / +0.001 / -0.015 fC); en low: 2e-4 fC. Slow and
fast were not rerun.

Final dump buffer, dump minus out (mV) by bias stand-in I_D and out, both pumps off, code 40 (scratch op
deck of the final cell; the bias gives I_D ~366 / 228 / 125 uA at 0.50 / 0.57 / 0.64 V at tt and 215 / 129 / 67
uA at slow):

| I_D | tt 0.50 / 0.57 / 0.64 / 0.68 V | slow 0.50 / 0.57 / 0.64 / 0.68 V |
|---|---|---|
| 0.5 mA | +5.7 / +5.2 / +4.3 / +3.6 | +10.9 / +9.9 / +8.8 / +7.9 |
| 0.25 mA | +1.9 / +1.4 / +0.7 / +0.1 | +5.6 / +5.0 / +3.9 / +2.9 |
| 0.125 mA | -1.0 / -1.7 / -2.5 / -3.6 | +1.6 / +0.9 / -0.4 / -2.5 |
| 0.08 mA | -2.6 / -3.4 / -5.6 / -10.5 | -0.7 / -1.8 / -6.2 / -13.1 |

Closed loop dump/out (scratch AC deck, final cell): peak <= 0.6 dB and -3 dB 2.9..29 MHz over I_D 67..700 uA,
out 0.50 and 0.64 V, at the three corners (tt 0.5 mA: 17 MHz, 0.2 dB).

Where the charge offset comes from at the slow corner's top (scratch decks of benches/cp.sp, stand-in I_D
67 uA, code 40, equal 200 ps pulses, out 0.64 V): net -0.165 fC a cycle with the dump buffer (dump -10.5 mV
from out), -0.072 fC with the dump node forced to out; up alone 0.340 / 0.421 fC, down alone -0.505 / -0.490 fC
(free / forced). So ~57 % of it is the dump error at that bias, the rest the down side delivering more
charge a pulse than the up side (0.490 against 0.421 fC: the DC ratio is ~1.05, the rest is the switching at
a 65 nA unit; which edge is not isolated).

## Detector and pump in the loop's surroundings (benches/pfdcp.sp; integral code 40)
Superseded: the deck's levels and code of this section are from before the band search and the pump-code
table; the section 'Over the lock range' below replaces it. Kept as the record of the first cell.

Levels held on C1: 0.50 / 0.57 / 0.64 V at every corner. Each signoff corner has one temperature (tt 27 C,
slow 125 C, fast -40 C); the ring bench's windows there are slow 0.499..0.650 V, fast 0.497..0.629 V, and tt
~0.49..0.64 V (interpolated between its -40 C and 125 C runs); 0.50 V is the highest low end, 0.64 V tt's
top. The ring's window over both temperature ends, 0.42..0.68 V, holds I_D down to 82 uA at tt 27 C, 0.68 V.
Integral code 40: the highest the pump-code table is expected to pick (the table is not written yet).

| figure | tt | slow | fast |
|---|---|---|---|
| I_D at 0.50 / 0.57 / 0.64 V, uA | 366 / 228 / 125 | 215 / 129 / 67 | 693 / 471 / 291 |
| I1 nominal (40 I_D/1024) at the same, uA | 14.3 / 8.9 / 4.9 | 8.4 / 5.0 / 2.6 | 27.1 / 18.4 / 11.4 |
| spe signed at 0.50 / 0.57 / 0.64 V, ps | -8.2 / -8.8 / -14.6 | -14.3 / -16.7 / **-94.6** | -8.7 / -8.4 / -9.6 |
| spe_ps (largest magnitude; limit 80) | 14.6 | **94.6** | 9.6 |
| net-charge slope over I1 nominal at the three levels | 1.62 / 1.56 / 1.53 | 1.57 / 1.57 / 0.88 | 1.63 / 1.59 / 1.60 |
| secant steps a level (after dt = 0) | 1 / 1 / 1 | 1 / 1 / 3 | 1 / 1 / 1 |

Runs: `signoff sim signoff/pll.toml pfdcp --corner tt|slow|fast --samples 0 -j 1`, schematic, final cell.
The net charge in the second and third cycles agrees within 0.002 fC at every step (periodic steady state),
and vctrl moves by at most 0.02 mV in a run. The slope (the charge per ps of dt near zero) is ~1.6 x the nominal
current where the pump works, the gain of the detector-and-switch path near zero error; at slow 0.64 V it is
0.88, where the pump's response is not linear.

Slow 0.64 V fails: I1 is 2.6 uA there (R-2 asks for >= 5 uA) and the charge left at dt = 0 is -0.29 fC a
cycle, from the dump error at that bias and the down side's larger charge a pulse (section above).

Mismatch (row spe): the kit's `mos_tt_mismatch` (and res, cap, hbt) sections give each device a Gaussian
delvto, factuo, w and l, drawn once a run with `agauss` from `.option seed`; signoff puts those sections and
seeds 1..20 in the header for row spe. The draw holds across `alterparam` and `reset`: the mirror gate vgp
printed at t = 0 is the same at every secant step of a level (seed 1: 818.544 mV at all steps at 0.50 V) and
differs between samples and from the nominal run (819.285 mV). Scratch runs of the same deck with that
header (seeds 1..20, tt):

| seed | I_D at 0.50 V, uA | vgp at 0.50 V, mV | spe at 0.50 / 0.57 / 0.64 V, ps | spe_ps |
|---|---|---|---|---|
| 1 | 378.3 | 818.544 | -16.1 / -25.3 / -43.7 | 43.7 |
| 2 | 351.7 | 826.724 | -10.0 / -11.7 / -25.9 | 25.9 |
| 3 | 362.8 | 818.746 | 19.5 / 27.9 / 37.5 | 37.5 |
| 4 | 363.6 | 816.128 | -6.7 / -9.1 / -15.5 | 15.5 |
| 5 | 374.8 | 816.058 | -17.1 / -14.1 / -11.9 | 17.1 |
| 6 | 350.5 | 825.017 | -46.4 / -55.5 / -80.6 | **80.6** |
| 7 | 383.2 | 817.740 | -34.8 / -42.9 / -62.4 | 62.4 |
| 8 | 377.0 | 813.565 | -20.6 / -23.1 / -28.1 | 28.1 |
| 9 | 374.3 | 818.588 | -10.2 / -10.1 / -15.6 | 15.6 |
| 10 | 365.8 | 813.437 | -8.1 / -7.1 / -9.5 | 9.5 |
| 11 | 364.9 | 819.172 | -6.0 / -9.1 / -21.0 | 21.0 |
| 12 | 360.8 | 818.886 | -9.6 / -11.8 / -17.6 | 17.6 |
| 13 | 367.0 | 817.004 | -17.3 / -22.1 / -36.1 | 36.1 |
| 14 | 382.1 | 819.118 | -17.4 / -22.9 / -34.3 | 34.3 |
| 15 | 360.9 | 817.257 | -4.8 / -3.5 / -2.4 | 4.8 |
| 16 | 350.1 | 821.654 | -6.4 / -4.7 / -9.0 | 9.0 |
| 17 | 343.8 | 821.403 | -11.3 / -11.5 / -21.5 | 21.5 |
| 18 | 384.9 | 815.920 | 11.8 / 18.0 / 26.5 | 26.5 |
| 19 | 378.6 | 813.485 | -8.6 / -9.9 / -14.5 | 14.5 |
| 20 | 360.6 | 820.272 | -13.6 / -17.0 / -30.2 | 30.2 |

20 of 20 samples ran; worst spe_ps 80.6 ps (seed 6), mean 27.6, standard deviation 18.4 ps; at 0.64 V the
signed values spread -80.6 .. 37.5 ps (mean -20.8, sd 26.0). One sample is over the 80 ps limit: seed 6.

## Against the ring's own I_D (R-3 as RR-3 corrects it; scratch deck, schematic)
I_D here is the ring bench's: the supply current of a probe copy of a stage (benches/ring.sp Xpb, high input
at vdd - 0.15 V, low input at vctrl, tail at vbn, metered by Vpb). The scratch deck has the real vco (replica
bias, three stages, band 0), that probe, the proportional pump at code 58 on iprop through a 0 V ammeter (as
the ring bench holds it) and 30 integral pumps at codes 6..35 (the pump-code table's integral range), each
held at vctrl by its own 0 V ammeter; vctrl from a source, swept 0.35..0.85 V in 10 mV steps, once with up
high (all sourcing) and once with dn high (all sinking), as the ring bench's dc part does. Ratio = I / (code x
I_D / 1024) - 1, with the I_D of the same state. The models of each corner (tt 1.2 V, ss 1.14 V, ff 1.26 V;
res/cap typ, wcs, bcs) at -40, 27 and 125 C. Ranges are the ring bench's windows of docs/runs/ring_*.txt
(from its runs before the pump test bound them; tt 27 C: the span of tt's two ends); the window the ring
bench finds with this cell was not run here.

| corner, temp | vctrl | before: integral 6..35 up / dn | before: prop 58 up / dn | after: integral 6..35 up / dn | after: prop 58 up / dn | after: integral max abs(I_dn/I_up - 1) |
|---|---|---|---|---|---|---|
| tt -40 C | 0.468..0.619 | +12.6..+14.3 / +13.0..+15.2 % | +12.0..+12.7 / +12.4..+14.8 % | -2.4..+1.0 / -2.4..+2.7 % | -2.9..+0.5 / -2.7..+2.4 % | 2.42 % |
| tt 27 C | 0.468..0.669 | +14.6..+16.8 / +14.5..+18.3 % | +14.2..+15.4 / +12.7..+17.8 % | -1.9..+1.5 / -2.7..+3.8 % | -2.4..+1.2 / -3.4..+3.4 % | 2.85 % |
| tt 125 C | 0.528..0.669 | +17.8..+28.7 / +22.3..+27.9 % | +16.9..+17.7 / +20.4..+24.8 % | -1.4..+1.7 / +2.5..+9.2 % | -1.9..-0.2 / +1.7..+6.3 % | 8.29 % |
| slow -40 C | 0.419..0.620 | +7.5..+11.7 / +9.3..+12.5 % | +7.4..+10.5 / +9.2..+12.1 % | -3.5..+5.5 / -2.8..+7.5 % | -3.9..+5.4 / -3.1..+7.2 % | 2.19 % |
| slow 125 C | 0.499..0.650 | +17.5..+23.6 / +20.9..+26.6 % | +17.1..+19.3 / +20.1..+25.3 % | -2.0..+3.3 / +1.1..+8.5 % | -2.2..+1.6 / +0.7..+7.3 % | 6.15 % |
| fast -40 C | 0.497..0.629 | +14.0..+17.6 / +14.0..+15.7 % | +13.2..+15.4 / +11.8..+15.2 % | -1.1..+0.2 / -2.6..+1.6 % | -1.9..-0.7 / -3.2..+1.2 % | 2.79 % |
| fast 125 C | 0.568..0.679 | +19.4..+45.6 / +24.4..+31.5 % | +16.9..+18.5 / +20.9..+25.3 % | -0.3..+2.8 / +4.6..+13.3 % | -1.0..-0.5 / +3.1..+7.4 % | 12.05 % |

Before: the cell as it was (MNR 1.5u/0.26u at 1/16, drain at gp; code switches 1u/0.13u). After: MNR 3u/0.26u
at 1/8 with MNK 0.4u/0.13u (gate vdd) under gp, MPD 128 units, code switches MPW 0.5u/0.5u. Every code in use
is inside +-20 % at every row after (worst +13.3 %, code 6 sinking, fast 125 C), against up to +45.6 % before.
The up/down ratio's largest departure, 12.05 % (fast 125 C, code 6), times the largest t_reset the pfd bench
has reported (241 ps, slow 125 C; t_reset at fast 125 C was not measured here) is 29 ps against the 40 ps
budget. Outside the windows the ratios spread more (fast 125 C over 0.45..0.70 V: -14.3..+15.5 %; at low
vctrl in the up state the proportional pump's current into iprop lifts vbp, the probe's conducting side
drops towards triode and its I_D falls by up to 26 % against the dn state, which the pumps do not follow).

Where the old error came from (scratch op decks at the same bias): (1) MNR's drain at gp, 0.7..1.0 V, against
the probe's tail at 0.22..0.50 V: the short-L lv NMOS's DIBL ran the copy high; (2) MNR's single 1.5u finger
carries only 0.66..0.86 (ss -40 C), 0.83..0.92 (tt 27 C), 0.92..0.95 (ff 125 C) of the 24u tail's current a
micron at the same Vgs and Vds (vbn 0.35..0.60 V): the tail's fingers are 3u (24u in 8) and the narrow-width
effect of a 1.5u finger (3u in ng = 2 reads the same) cut the copy, cancelling part of (1) by an amount that
moves with corner and temperature; (3) at ff 125 C the off code switches (1u/0.13u PMOS) leak 9.1 nA each with
the leg's source at vdd, 57 of them at code 6: +0.5 uA on a 2.8 uA code (+20 %). Fixes: MNR one 3u finger
(1/8, the tail's own finger), MNK holds gr at -0.034..+0.060 V of the probe's tail (ff 125 C and ss -40 C,
vctrl 0.42..0.68 V; MNK's vds over its vdss by >= 0.18 V; MNR's drain over its vdss by 0.06 V at ss -40 C
0.42 V and >= 0.14 V at ff 125 C from 0.60 V; at ff 125 C below ~0.5 V, outside that window, MNR is below its
vdss, as is the tail it copies), code switches 0.5u/0.5u
(0.84 nA off at ff 125 C). What is left at fast 125 C is on the sinking side, +4.6..+13.3 %: from a fit over
codes 6..35 it is ~+9 % proportional (MPC's drain at gn, ~0.2 V, against MPD's at gp, ~1.0 V: Vsd 1.06 against
0.3 V on the 4u/2u PMOS) and ~1.9 nA a leg from the off NMOS code switches (0.5u/0.13u; longer L leaks more in
this kit: 13 nA at 0.3u); a PMOS cascode on MPC (gate at gr) moved fast 125 C's sinking side by -2 % and slow
-40 C's by -3 % and was not kept.

The ring bench's own window with this cell, slow corner, part 1 only (`signoff sim signoff/pll.toml ring
--corner slow -j 1 --samples 0`, and the same with `--at temp=125`, both to scratch folders; schematic; the
tree as it stood at 01:12 UTC, with the bias and ring-bench edits then in progress; the transient parts were
stopped before they ended, so no row of the bench is from these runs): -40 C window 0.334..0.569 V (I_D 57..479
uA), 125 C window 0.374..0.669 V (I_D 44..414 uA); at 125 C it was empty before. At both temperatures the ends
are set by the tail's saturation (low) and the load's overdrive (high), not by the pumps; the pumps' figures at
the ends, integral code 15 and proportional 58, up / dn: -40 C above the top +0.7 / +4.8 % and +0.5 / +4.6 %,
below the bottom -16.6 / -11.1 % and -17.5 / -12.4 %; 125 C above the top +1.7 / +10.8 % and +1.0 / +10.2 %,
below the bottom -13.9 / -6.9 % and -14.4 / -9.7 %; integral ratio x t_reset 9.5 / 15.7 ps (-40 C) and 21.1 /
19.1 ps (125 C).

Cost: one device more (80 MOS, was 79), MPD 64 -> 128 units (+512 um2 of gate), reference current I_D/16 ->
I_D/8 a pump (+31 uA a pump at I_D 0.5 mA).

## Over the lock range (benches/pfdcp.sp: levels where the loop locks, the table's code there)
The deck holds vctrl at levels where the band search lets the loop lock, at the corner's own temperature and,
for slow and fast, at the other end too (the deck sets `option temp` after each reset and checks each run's
temperature), each level at the integral code of rtl/pump_code_table.svh for the (M, band) that locks there.

Lock points and ranges, from the recorded ring runs docs/runs/ring_hold_{tt,slow,fast}.txt (schematic, both
temperature passes, 2026-12-22), by arithmetic typed into the deck's comments: for each target 0.6 .. 1.0 GHz
(M = 6 .. 10) the lock vctrl in the picked band, ln f linear between the band's three recorded points (window
ends, preset), as the ring bench computes it: the run's own picks at its temperature, and the other end's
picks held there (band_hold). They reproduce the records' hold_<t>_mv within 0.3 mV. The range the search
allows is wider: a pick may lock anywhere within half a band step (ln f at the preset) either side of its
band's preset frequency; the range is the union of those intervals over the bands picked at that end and those
held there. tt runs at 27 C only (signoff's tt), over the union of its -40 C and 125 C ranges: a mismatch
sample is one run at tt and its header differs from the nominal run's only in the model sections (both carry
`.option seed=1`), so the deck can't tell the two apart, and both run the same three levels.

| corner, end | lock points (V) | range (V) | levels (V) and codes |
|---|---|---|---|
| tt 27 C (from -40 and 125 C) | 0.451 .. 0.573 | 0.424 .. 0.587 | 0.424 (13), 0.505 (17), 0.587 (17) |
| slow 125 C (own) | 0.416 .. 0.518 | 0.406 .. 0.520 | 0.406 (15), 0.463 (19), 0.520 (23) |
| slow -40 C | 0.362 .. 0.460 | 0.354 .. 0.461 | 0.354 (15), 0.408 (19), 0.461 (23) |
| fast -40 C (own) | 0.521 .. 0.594 | 0.511 .. 0.598 | 0.511 (10), 0.554 (11), 0.598 (13) |
| fast 125 C | 0.588 .. 0.662 | 0.575 .. 0.667 | 0.575 (10), 0.621 (11), 0.667 (13) |

lock_cover_mv (the levels' reach past the lowest and highest lock point of each end, the smaller): tt 14.4,
slow 1.3, fast 3.8 mV; every lock point is inside the measured levels.

Static phase error (signed, ps) and the worst vds - vdss of the integral pump's current sources that the
level's code turns on (MPSk, MNSk, MNCk; mV, cascode MNCk alone in brackets), before and after the cascode
bias of the next section. Runs: `signoff sim signoff/pll.toml pfdcp --corner C --samples 0 -j 1 --out
/tmp/...` (schematic, 2026-12-23); "before" with a first form of this deck (search stop 0.5 ps, tt at four
levels 0.424 / 0.478 / 0.533 / 0.587 V with codes 13 / 15 / 15 / 17), "after" with the deck as committed.

| corner, end | level (V), code | I_D (uA) | spe before | spe after | headroom before | headroom after |
|---|---|---|---|---|---|---|
| tt 27 C | 0.424, 13 | 556 | +5.1 | +5.8 | +30 (+30) | +41 (+106) |
| tt 27 C | 0.505, 17 | 357 | - | -2.0 | - | +39 (+184) |
| tt 27 C | 0.587, 17 | 201 | -8.8 | -8.6 | +50 (+255) | +37 (+268) |
| slow 125 C | 0.406, 15 | 373 | +8.5 | +12.5 | **-64 (-64)** | +25 (+25) |
| slow 125 C | 0.463, 19 | 272 | -3.8 | -0.2 | +5 (+5) | +38 (+74) |
| slow 125 C | 0.520, 23 | 188 | -10.2 | -7.9 | +75 (+75) | +36 (+123) |
| slow -40 C | 0.354, 15 | 454 | +17.6 | +18.0 | +24 (+24) | +24 (+102) |
| slow -40 C | 0.408, 19 | 322 | +7.1 | +7.0 | +83 (+86) | +23 (+146) |
| slow -40 C | 0.461, 23 | 213 | +2.7 | +2.4 | +62 (+150) | +21 (+191) |
| fast -40 C | 0.511, 10 | 657 | -2.1 | -2.1 | +93 (+185) | +40 (+237) |
| fast -40 C | 0.554, 11 | 519 | -5.4 | -4.7 | +75 (+247) | +38 (+283) |
| fast -40 C | 0.598, 13 | 394 | -7.6 | -7.3 | +56 (+307) | +36 (+327) |
| fast 125 C | 0.575, 10 | 516 | -0.8 | +1.4 | +95 (+95) | +43 (+184) |
| fast 125 C | 0.621, 11 | 411 | -3.8 | -2.1 | +109 (+164) | +39 (+235) |
| fast 125 C | 0.667, 13 | 319 | -14.3 | -13.0 | +86 (+227) | +34 (+281) |

| figure | tt | slow | fast |
|---|---|---|---|
| spe_ps (limit 80), before / after | 8.8 / 8.6 | 17.6 / 18.0 | 14.3 / 13.0 |
| isrc_margin_mv (all sources), before / after | 29.7 / 36.6 | -63.6 / 20.8 | 56.2 / 33.6 |
| cascode_margin_mv (MNCk), before / after | 29.7 / 106.2 | -63.6 / 25.5 | 94.8 / 184.3 |
| runs of 40 ns a run (after) | 6 | 13 | 12 |
| CPU (after; /usr/bin/time, three runs side by side with other work) | 115 s | 261 s | 221 s |

After the change the smallest headroom is the sink mirror MNSk's (+21 .. +43 mV, nearly flat over vctrl at
each temperature); the source legs keep >= 322 mV. The headroom is read at the end of each level's last run,
both pumps idle with their currents in the dump (held at vctrl by the buffer). The secant search now stops
when the last run's charge is worth under 1 ps and takes the zero of the line through its last two runs; it
takes 2-3 runs of 40 ns a level (before: 2-4, with a stop at 0.5 ps and the last run's dt as the figure: the
two differ by up to 0.3 ps here).

Mismatch, row spe (20 fixed-seed samples at tt 27 C, three levels each): run `signoff sim
signoff/pll.toml pfdcp --corner tt --samples 20 -j 3 --out /tmp/...` (schematic,
2026-12-23, after the cascode bias; it ran the nominal tt too: 8.6 ps as above). 20 of 20 samples ran; worst
spe_ps 49.2 ps (seed 10), mean 21.8, standard deviation 11.1 ps; row spe met (limit 80). Signed, by level:
0.424 V mean +11.0 / sd 17.0 ps, 0.505 V -0.3 / 14.9, 0.587 V -6.1 / 17.3. The smallest current-source
headroom over the samples is +16.1 mV (seed 12, MNS; nominal +36.6), the cascode's +58 mV (seed 14).
CPU: 3004 s for the 21 runs (7.55 runs of 40 ns a sample), ~2.4 CPU-minutes a run with three side by side
and other work on the machine.

| seed | I_D at 0.424 V, uA | spe at 0.424 / 0.505 / 0.587 V, ps | spe_ps | headroom, mV (cascode) | runs |
|---|---|---|---|---|---|
| 1 | 566.7 | +27.4 / +6.1 / -6.5 | 27.4 | +19.5 (+114) | 8 |
| 2 | 551.1 | +19.8 / +6.9 / +1.9 | 19.8 | +22.0 (+124) | 8 |
| 3 | 549.6 | -12.9 / -17.2 / -22.5 | 22.5 | +48.3 (+91) | 8 |
| 4 | 560.6 | +25.0 / +23.6 / +23.5 | 25.0 | +27.5 (+101) | 9 |
| 5 | 583.8 | -0.6 / -10.0 / -13.6 | 13.6 | +27.0 (+100) | 8 |
| 6 | 565.2 | +10.2 / -1.9 / -14.4 | 14.4 | +27.9 (+111) | 7 |
| 7 | 556.4 | -0.5 / -11.2 / -20.4 | 20.4 | +32.2 (+105) | 7 |
| 8 | 571.7 | +4.7 / -1.1 / -6.9 | 6.9 | +41.5 (+95) | 6 |
| 9 | 550.7 | -2.1 / -13.4 / -16.4 | 16.4 | +32.9 (+110) | 6 |
| 10 | 547.9 | -21.7 / -36.9 / -49.2 | **49.2** | +32.8 (+102) | 9 |
| 11 | 550.4 | +46.8 / +14.9 / +2.7 | 46.8 | +16.6 (+119) | 9 |
| 12 | 548.0 | +20.2 / +8.1 / +2.4 | 20.2 | +16.1 (+117) | 7 |
| 13 | 560.4 | +28.6 / +20.1 / +16.9 | 28.6 | +29.6 (+104) | 9 |
| 14 | 554.4 | +25.8 / +17.7 / +17.9 | 25.8 | +58.1 (+58) | 8 |
| 15 | 557.5 | +7.6 / -1.1 / -6.5 | 7.6 | +37.4 (+100) | 7 |
| 16 | 540.7 | -10.0 / -18.0 / -26.1 | 26.1 | +30.8 (+104) | 6 |
| 17 | 543.3 | +26.3 / +11.6 / +14.2 | 26.3 | +26.7 (+121) | 9 |
| 18 | 538.9 | -3.5 / -6.1 / -10.5 | 10.5 | +54.7 (+89) | 6 |
| 19 | 565.1 | +14.7 / -1.3 / -10.4 | 14.7 | +38.1 (+97) | 7 |
| 20 | 547.7 | +13.9 / +3.8 / +1.8 | 13.9 | +73.2 (+73) | 7 |

## Sink cascode bias (xschem/cp.sch: MNBC on MNBS)
Before: vcn from MNB (0.15u/1.5u diode at 4 units, ~80x MNC's current density, strong inversion) held vcn at
~0.59 V at vctrl 0.40 V at both -40 and 125 C, while MNC's Vgs falls ~0.1 V from -40 to 125 C (Vth 0.40 ->
0.31 V with its source at ~0.2-0.3 V): at slow 125 C the legs' ns sat at 0.29 V, 0.13 V above MNS's vdss (0.16
V), and MNC (vdss 0.15 V) was in triode below vctrl ~0.45 V; at -40 C below ~0.34 V.
After: MPB 16 units (I_D/64) into MNBC (three MNC units, 1u/0.5u, diode at vcn) on MNBS (17 sink-leg units,
1u/2u, gate at gn). MNBS carries 16/17 of its saturation current, so it sits in triode at qb ~ -Ut ln(1/17) ~
3 Ut (0.13 V against MNS's vdss 0.17 V at slow 125 C, I_D 0.5 mA, op of benches/cp.sp's circuit); MNBC at 5.3x
MNC's density adds ~2 Ut, so ns sits ~5 Ut up, ~1 Ut over MNS's vdss (~4.7 Ut), at every temperature and
nearly independent of I_D. The NMOS reference's drain nr follows (MNDC shares vcn at MNC's density), so the
reference and the legs see nearly the same drain voltage.
Cost: +1 device (81 MOS), +12 P units (4u/2u), 3 N units of 1u/0.5u and 17 of 1u/2u in place of the 0.15u
diode (~+130 um2 of gate), +12 units of bias current a pump (~+5 uA at I_D 0.4 mA; static supply +5.7 uW at
slow 125 C, I_D 0.5 mA, benches/cp.sp).

Scratch DC deck (not a project bench: the real bias from a vctrl source through 1 kOhm, a probe stage metered
for I_D as in the ring bench, two more stages on vbn/vbp, the integral pump at code 15 sinking into out =
vctrl; 20 mV steps), smallest vds - vdss over each end's lock range, mV:

| corner, end, lock range | MNC before / after | MNS before / after | sink I / (15 I_D/1024) - 1 after |
|---|---|---|---|
| tt -40 C, 0.424 .. 0.525 V | +93 / +157 | +64 / +30 | -2.8 .. +0.2 % |
| tt 27 C, 0.424 .. 0.587 V | +33 / +106 | +46 / +37 | -3.0 .. +2.0 % |
| tt 125 C, 0.479 .. 0.587 V | **-24** / +71 | +84 / +37 | -1.1 .. +4.0 % |
| slow -40 C, 0.354 .. 0.461 V | +19 / +97 | +64 / +22 | -6.8 .. -0.4 % |
| slow 125 C, 0.406 .. 0.520 V | **-57** / +29 | +85 / +37 | -4.0 .. +1.1 % |
| fast -40 C, 0.511 .. 0.598 V | +169 / +221 | +58 / +36 | -0.5 .. +1.6 % |
| fast 125 C, 0.575 .. 0.667 V | +73 / +164 | +82 / +32 | +4.0 .. +8.8 % |

Over each ring window of docs/runs/ring_hold_*.txt (as far as the sweep went, 0.72 V) the sink current at
code 15 moved by -4.0 .. -0.1 % at 125 C (most at 0.43-0.55 V, where the old cell's sink side ran high) and by
-0.5 .. 0.0 % at -40 C; the source side does not use vcn and does not change. Sink ratio after, window by
window: tt -40 C -7.8 .. +4.7 %, tt 125 C -5.4 .. +11.7 %, slow -40 C -6.8 .. +3.7 %, slow 125 C -7.7 ..
+8.9 %, fast -40 C -8.3 .. +4.6 %, fast 125 C -3.0 .. +11.5 % (all inside +-20 %).

benches/cp.sp at slow (ss 1.14 V; bias stand-in I_D 0.5 mA; its header pasted after the title line in a
scratch folder; the DC part once more for the headroom columns the deck now prints), before (125 C) / after
(125 C, -40 C):

| figure | before, 125 C | after, 125 C | after, -40 C |
|---|---|---|---|
| I_dn / I_up, codes 4..48, out 0.30..0.85 V | 0.994 .. 1.073 | 1.004 .. 1.042 | 1.014 .. 1.047 |
| unit_dn at codes 16 and 40, I_D 0.25 / 0.7 mA (unit_up at 125 C, both cells: 0.97 / 0.70) | 1.01 / 0.73 | 0.99 / 0.71 | 0.98 / 0.75 |
| MNC vds - vdss, code 16, out 0.42 / 0.55 V | -96 / -40 | +8 / +72 | +127 / +162 |
| MNC vds - vdss, code 40, out 0.42 / 0.55 V | -135 / -109 | -49 / -8 | +63 / +87 |
| MNS vds - vdss, codes 4..48, out 0.30..0.85 V | +41 .. +164 | +13 .. +54 | +21 .. +32 |
| net charge a cycle, equal 200 ps pulses, code 40, out 0.42 / 0.55 / 0.68 V | -0.128 / -0.205 / -0.170 fC | -0.099 / -0.144 / -0.099 fC | -0.099 / -0.173 / -0.230 fC |
| static supply, code 0 / 40 | 101.5 / 119.9 uW | 107.1 / 125.6 uW | 111.7 / 130.7 uW |

With the stand-in's fixed 0.5 mA the cascode headroom at codes 40 and 48 stays short at 125 C: the cascode's
drain y sits below out by the single output switch MNO's (0.5u/0.13u) drop, which grows with the code's
current (16-20 uA there against 6.6 uA at code 16). In the loop the integral current at the levels above is at
most 7.1 uA (tt 0.424 V, code 13) and the table's codes stop at 35.

What the ring bench will see: its window tests hold both pumps within +-20 % of code x I_D/1024 on the swept
vctrl (integral code 15, proportional 58); the source side is unchanged and the sink side moves by the few %
above, towards the source side at 125 C, so the windows' ends (set by the ring's own tests at every corner
in the recorded runs) are expected not to move. The ring bench, the loop, model and divider benches were not
rerun with this cell here; the cell's ports are unchanged.

## Row spe_corners: attempts (slow, 0.64 V, the window's top)
| attempt | cell | slow spe at 0.50 / 0.57 / 0.64 V, ps | run |
|---|---|---|---|
| 1 | first 6-bit pump, unit ~1.2 I_D/1024 | -14.3 / -16.7 / -94.6 | pfdcp slow, table above |
| 2 | unit tracking the ring's tail (MNR 3u at 1/8, MNK), unit I_D/1024 (the cell in the tree) | -13.0 / -16.5 / -219.3 | scratch rerun of the pfdcp deck (40 ns, nominal ss 125 C), 2026-12-22; 219.1 ps in the CI run before it (60 ns deck) |
| 3 | attempt 2 with the down switches MNO, MNU 1u in place of 0.5u (to bring the two sides' switch charge closer) | -6.7 / -12.5 / -236.2 | scratch: the same deck with the cell's netlist edited, nominal ss 125 C, 2026-12-22; not kept |

Attempt 3 halved the lower levels' error but the top's charge at dt = 0 grew (-0.386 against -0.355 fC a
cycle) while the net-charge slope there stayed ~0.44 of the nominal 2.6 uA: at the top the pump's response to
a short pulse is what fails, not the switches' balance. Best figure: 94.6 ps (attempt 1's cell); 219 ps with
the cell in the tree. Three attempts are recorded; the row stays pending until the whole specification is
built (the ways on below).
With the levels over the lock range (section 'Over the lock range') no level is at 0.64 V at slow: the slow
lock range ends at 0.520 V (125 C) and 0.461 V (-40 C), and the row reads 18.0 ps at slow (-40 C, 0.354 V,
code 15), 8.6 ps at tt and 13.0 ps at fast.

## Steady state (benches/pfdcp.sp with pfd_en released after ref's first edge; 2026-12-23)
The deck before this judged the second 20 ns cycle of a run whose pfd_en was high from t = 0. In some mismatch
samples the PFD's operating point then started with dn asserted: cycle 1 carried 14-22 fC, the dump node swung
~+25 mV and took 5-8 cycles to recover, so the recorded figure was that recovery (tt seed 9 -75.1 ps, row spe's
worst; slow seed 4 90.7 ps; fast seed 16 -105.6 ps). Now each run starts from the operating point with pfd_en
low and releases it 0.3 ns after ref's first (falling) edge through the same 1 kOhm, as pll_ctrl's flop on
ref's falling edge does; the run lasts 3 cycles (window k from ref's falling edge k to k + 1) and its figure,
the last cycle's net charge, counts only when the last two cycles agree within 1 ps worth at the level's slope
(settle_ps; else the step runs again over 8 cycles, and a step not settled then fails the run). Each step
prints every cycle's charge, settle_ps and the dump node less vctrl at the run's end (dump_off_mv).
A 10 ps breakpoint fixture over 1.5 ns at each edge with a 100 ps largest step elsewhere keeps a run of three
cycles at ~0.83x the iterations of the old two-cycle run (design-notes, pfdcp 18).

Settling seen: tt seed 9 at 0.4075 V, dt = 0, cycles 1-4 -0.0082 / -0.0118 / -0.0117 / -0.0116 fC and within
0.0002 fC to cycle 10; slow seed 4 at 0.3778 V 0.3910 / 0.3887 / 0.3891 / 0.3888 fC; fast seed 16 at 0.5619 V
-0.1301 / -0.1285 / -0.1278 / -0.1285 fC (scratch runs of the deck's circuit, 2026-12-23). In the runs below no
step needed the 8-cycle rerun; settle_ps at each level's last run is <= 0.057 ps (tt samples), <= 0.069 ps
(slow), <= 0.016 ps (fast).

Runs (schematic; benches/pfdcp.sp and xschem/cp.sch of commit 6efe720, tree 6fe34f0-dirty, 2026-12-23/24):
tt: `signoff sim signoff/pll.toml pfdcp --corner tt --samples 20 -j 3 --out build/h1a/tt20` (record
docs/runs/spe_samples_tt.txt); slow, fast: `signoff sim signoff/pll.toml pfdcp --corner slow|fast --samples 0
-j 1`; ss_cold: `make crossing-pfdcp-ss_cold` (docs/runs/crossings_ss_cold_pfdcp.txt).

| corner | level (V, C, code) | spe (ps) | dump - vctrl (mV) | vds - vdss, smallest (mV) |
|---|---|---|---|---|
| tt | 0.4075, 27, 13 / 0.4746, 27, 16 / 0.5418, 27, 17 | 7.8 / 0.1 / -4.5 | 7.4 / 4.2 / 1.3 | 20.6 / 20.5 / 20.2 |
| slow 125 C | 0.3778, 17 / 0.4257, 20 / 0.4736, 24 | 16.8 / 2.9 / -4.1 | 11.6 / 7.6 / 5.1 | 14.1 (MNC) / 18.1 / 17.7 |
| slow -40 C | 0.3384, 17 / 0.3827, 20 / 0.4270, 24 | 17.2 / 7.9 / 2.8 | 8.4 / 5.6 / 3.4 | 9.1 / 8.8 / 8.2 (MNS) |
| fast -40 C | 0.4865, 10 / 0.5242, 10 / 0.5619, 12 | -0.7 / -2.7 / -5.6 | 3.8 / 2.3 / 0.8 | 23.5 / 22.9 / 22.0 |
| fast 125 C | 0.5393, 10 / 0.5786, 10 / 0.6178, 12 | 2.9 / 1.3 / -2.6 | 6.8 / 4.6 / 2.3 | 24.0 / 22.2 / 19.5 |
| ss_cold (-40 C, slow's levels) | as slow -40 C | 17.2 / 7.9 / 2.8 | 8.4 / 5.6 / 3.4 | 9.1 / 8.8 / 8.2 |
| ff_hot (ff 1.14 V 125 C; fast's 125 C levels, superseded: its own levels give 3.4 ps, below) | 0.5393, 10 / 0.5786, 10 / 0.6178, 12 | -2.4 / -10.1 / **-110.5** | 2.7 / -0.3 / -12.2 | 10.9 / 7.0 / 1.4 |

The other crossed corners (make crossing-pfdcp-CORNER, 2026-12-24; records docs/runs/crossings_*_pfdcp.txt):
ff_wcs runs fast's six levels (passives wcs): spe_ps 6.0 ps, margin >= 19.5 mV; ss_bcs slow's six (passives
bcs): 17.1 ps, margin >= 8.2 mV. At ff_hot the top level is fast's 125 C top at 1.26 V; at 1.14 V the ring
needs ~0.12 V less vctrl for the same frequency, so 0.6178 V likely lies above ff_hot's own lock range, where
I_D is small (slope 0.57x nominal, dump 12 mV low), as at the old slow 0.64 V level; levels from a ring record
at ff_hot would settle it (none yet).
ff_hot's own levels (scripts/pfdcp_levels.py --crossing ff_hot with docs/runs/crossings_ff_hot_ring.txt and
_ring_hold.txt): the range its own 125 C picks allow (bands 2-5), 0.4499 .. 0.5022 V, lock points 0.4679 ..
0.4961 V; no ring run of ff 1.14 V at -40 C, so no -40 C range and no -40 C pick held at 125 C in it (ring_hold
gives that end's window 0.3182 .. 0.6692 V and the 125 C picks' hold margins, >= 88.4 mV, only). Told from slow
by I_D at vctrl 0.45 V, before any level: 530.0 uA (ss 296; split 400). `make crossing-pfdcp-ff_hot` (schematic
cells, drawn vco extracted; tree af9efb4-dirty with the block of 4ff55eb, 2026-12-24 01:19 UTC; record
docs/runs/crossings_ff_hot_pfdcp.txt): levels 0.4498 / 0.4760 / 0.5023 V at 125 C, codes 11 / 11 / 12, spe
+3.4 / +0.9 / -2.0 ps (spe_ps 3.4, rows spe and spe_corners met), smallest current-source margin 16.0 / 15.0 /
13.4 mV, dump - vctrl 8.3 / 6.4 / 4.8 mV, settle_ps <= 0.018, lock_cover 6.2 mV. The 110.5 ps was the level
0.6178 V, above this range.

Rows: spe_corners 7.8 / 17.2 / 5.6 ps at tt / slow / fast (slow 16.5 ps with the old deck, CI of a675708).
Row spe, tt, 20 samples: worst 52.1 ps (seed 11, level 1, 0.4075 V, code 13, +52.1 ps; its dump node 17.3 mV
above vctrl there against 7.4 nominal), then seed 10 -41.9 ps (level 3, 0.5418 V: the review's -42 ps, real),
seed 13 30.2, seed 1 30.6; 20 values 6.4 .. 52.1 ps, sd of the level figures 15-17 ps. The review's cases:
tt seed 9 level 1 -0.8 ps (was -75.1; worst level now -14.5 ps at 0.5418 V). The samples' smallest
current-source margin at tt: 2.0 mV (seed 12), 2.1 (seed 11).
Slow with mismatch, 20 samples (`make spe-samples-slow SPE_JOBS=2`, record docs/runs/spe_samples_slow.txt, tree
af60cff-dirty, 2026-12-24): worst 66.8 ps (seed 11, level 4, 0.3384 V -40 C, code 17, +66.8 ps; its dump node
22.3 mV above vctrl against 8.4 nominal), then seed 10 58.6, seed 4 56.7 (was 90.7, unsettled), seed 14 54.3,
seed 13 53.3; 20 values 11.4 .. 66.8 ps; every sample within 80 ps; settle_ps <= 0.105 ps, no 8-cycle rerun.
The smallest current-source margin over the 20: -8.3 mV (seed 11, 0.3384 V -40 C); 5 samples below 0.
Fast with mismatch: 20 samples by scratch runs of this deck (commit 6efe720's benches/pfdcp.sp
and cells, signoff's header form: mos_ff_mismatch, res/cap/hbt bcs_mismatch, seeds 1..20, one ngspice each,
build/h1a/scr, 2026-12-24): worst 36.7 ps (seed 11, level 4, 0.5393 V 125 C, code 10; dump node 15.6 mV above vctrl
against 6.8 nominal), then seed 10 24.7, seed 17 21.2, seed 2 18.9; seed 16 15.6 ps (was 105.6, unsettled);
20 values 7.1 .. 36.7 ps; settle_ps <= 0.038 ps; smallest current-source margin +7.6 mV.
`make spe-samples-fast SPE_JOBS=5` on the same deck (record docs/runs/spe_samples_fast.txt, tree 7bbe716-dirty,
2026-12-24) gives the same: worst 36.67 ps (seed 11), 20 values 7.10 .. 36.67 ps.
Seed 11 is the worst at tt and at slow, and its dump node sits 10-14 mV further above vctrl than nominal at
both: the dump buffer's offset is the first suspect for the spread (bench spe_split measures it block by
block).

Run time: 21 runs at tt 59.8 run-minutes (1.3-4.4 each, longest 4.4), slow 3.8, fast 3.0: 66.6 for the CI's 23
runs, measured with other designers' runs on the machine (load ~12-15 on 8 cores; scripts/run_times.py on the
run folders). On the same load a step of the new deck is 7526 Newton iterations against the old 8891 (tt level
1, nominal) and a run takes 7.38 steps against 7.55, so ~0.83x the old deck: ~46 run-minutes where the old deck
took 55.5 in the CI of 08a2bb6 (estimate, not a CI run).

## Sink headroom at slow's low ends (MNO, MNU, MNBC; tried, not kept)
Nominal vds - vdss at the low ends, scratch op runs of the deck's circuit (both pumps idle, the legs' current
through MNU into the dump), code 17:

| cell | slow -40 C 0.3384 V: MNS / MNC / MNU drop | slow 125 C 0.3778 V: MNS / MNC / MNU drop |
|---|---|---|
| in the tree (MNO, MNU 0.5u; MNBC 1u x 4) | 9.1 / 95.5 / 45.0 mV | 17.8 / 14.1 / 44.0 mV |
| MNO, MNU 2u | 10.5 / 130.0 / 9.4 | 20.0 / 46.9 / 9.4 |
| MNO, MNU 2u; MNBC 1.25u x 2 | 33.4 / 107.1 / 9.4 | 53.9 / 12.9 / 9.4 |
| MNO, MNU 2u; MNBC 1.5u x 2 | 19.9 / 120.6 / 9.4 | 37.2 / 29.7 / 9.4 |
| MNO, MNU 2u; MNBC 1.4u x 2 | 24.9 / 115.6 / 9.4 | 43.5 / 23.3 / 9.4 |

At 125 C 0.378 V MNS's and MNC's vdss are 164 and 148 mV (4.8 and 4.3 Ut, weak inversion) against y at ~380
mV with no switch drop: ~67 mV for both margins, so >= 50 mV on each is out of reach with these legs; MNBC and
MNBS set ns by terms that scale with Ut, as the legs' vdss does, so they move MNS's margin at -40 C by ~0.7x
what they take from MNC at 125 C. The best split (1.4u x 2) gives +22 mV nominal at worst (-40 C 0.427 V, MNS).
Not kept: the 2u switches raised the integral pump's net charge a cycle at slow 0.3778 V, dt = 0, from 0.132
to 0.331 fC (1u: 0.312 fC), i.e. spe there from ~17 to 38 ps (signoff sim pfdcp --corner slow --samples 0 with that cell, level 1:
38.1 ps, the run stopped after it); at tt 0.4075 V it fell from 0.072 to 0.056 fC. The dn switch's channel charge (~1.3 fC at 2u, 0.13u)
is not split alike at its two edges. Scratch runs of benches/pfdcp.sp's circuit, 2026-12-23.

## What sets the settled spread (row spe, tt; mismatch on one block at a time)
Method: benches/spe_split.sp, the pfdcp circuit at one level (dt = 0, pfd_en released 1 ns after ref's first
rising edge, each cycle's net charge, settled = mean of the last two of three, which agreed within 0.0011 fC
of a six-cycle run); scripts/spe_split.py writes signoff's header (the corner's *_mismatch sections,
`.option seed=N`) and cells in which only one block's MOS keep their mismatch (`make spe-split`, record
docs/runs/spe_split_tt.txt). The kit's instance parameter mm_ok=0 turns a device's mismatch off, but its
agauss then draws nothing: on a three-device deck, with the first device at mm_ok=0 the second took the
first's draw and the third the second's. So each device without mismatch has a grounded copy of itself
beside it that keeps mismatch and takes its draws; with that, the all-block netlist reproduces signoff's
sample (seed 1 at 0.4075 V: I_D 615.574 uA, vgp 802.535 mV, vgn 296.288 mV, as signoff's run.log) and with
the PFD's mismatch off the pump's mirror gates are the same to the digit. Resistors and MIM capacitors keep
their mismatch in every run. spe = q_settled / slope, the slope from the nominal run at dt = 0 and 10 ps (a
linear estimate: at the extremes it differs from pfdcp's secant zero by up to 10 ps, seed 11 at 0.4075 V
42.0 against 52.1 ps; the ranking is what this is for). Blocks: pfd (its kit cells and two MOS); sources
(MNR, MNK, MPD, MPC, MNDC, MND, MPB, MNBC, MNBS, the legs MPS/MPW/MNS/MNW/MNC and the code inverters);
switches (MPO, MPU, MNO, MNU and their gate logic); buffer (the dump buffer's 12 MOS); rest (replica bias,
ring stages, preset, the proportional pump, the bench's ref/fb buffers). Each 'alone' column includes the
nominal offset. Schematic, cp.sch as committed in 08a2bb6 (MNO/MNU 0.5u, MNBC 1u x 4), 2026-12-24.

| mismatch on | 0.5418 V, code 17 (I_D 282 uA): sigma / worst, ps | correlation with all | 0.4075 V, code 13 (I_D 609 uA): sigma / worst | correlation |
|---|---|---|---|---|
| all | 15.7 / -44.6 (seed 10) | 1 | 15.8 / +42.0 (seed 11) | 1 |
| switches | 12.8 / -32.9 (10) | 0.81 | 11.0 / +25.5 (13) | 0.72 |
| dump buffer | 6.2 / +10.1 (11) | 0.28 | 8.8 / +29.1 (11) | 0.59 |
| pfd | 6.2 / -20.2 (7) | 0.27 | 6.6 / +21.6 (11) | 0.34 |
| rest | 2.9 / -9.8 (11) | 0.12 | not run | |
| sources | 2.0 / -10.2 (5) | 0.39 | 1.6 / +10.7 (17) | 0.12 |

Nominal: -4.4 ps at 0.5418 V, +7.2 ps at 0.4075 V; slope 6.22 / 9.44 uA (1.33 / 1.21 x code x I_D/1024).
The variances add up (0.5418 V: 12.8^2 + 6.2^2 + 6.2^2 + 2.9^2 + 2.0^2 = 246 against 15.7^2 = 246).
Within the switch block (seeds 1..10, 0.5418 V): MNO+MNU alone 10.7 ps sigma, MPO+MPU alone 10.1; their two
departures from nominal add to the block's figure within 2.5 ps in every seed, so the gate logic adds little.
The current sources (I_dn/I_up mismatch over the ~164 ps reset overlap) give the 2-4 ps expected.

Why the switches: each side steers its legs' current between out and the dump through two Lmin switches whose
gates are driven from one input, the out switch leading by one inverter. While both conduct, the current
divides by their conductances; at 0.54 V the NMOS switches have ~0.2 V of overdrive (y near vctrl, gate at
1.2 V) and the PMOS ones less at 0.41 V, so a switch pair's sigma(Vt) (15 mV at 0.5u x 0.13u NMOS, 6 mV at
1u x 0.13u PMOS) moves the crossover by ps where the gate edges are slow. Tried (scratch netlist, not kept):
all four switches at 4x area, W/L kept (MNO/MNU 1u/0.26u, MPO/MPU 2u/0.26u), same gate drivers: 16.3 ps sigma,
worst +30.9 ps, nominal -11.9 ps at 0.5418 V (run: --netlists build/h1b/net_swA --out build/h1b/swA_tt3): the
larger gates slow the edges as much as their Vt spread falls. What would take the switches' share down
(not done here; the switches are not this pass's devices): gates driven so that the two switches of a side
cross near mid-swing on fast edges (complementary drive of both gates from one node, or a reduced-swing
drive that keeps both in saturation), or larger switches with their drivers scaled with them.

Why the dump buffer at 0.4075 V: the dump node's offset from vctrl is worth ~2 ps a mV there (nominal spe
+7.2 ps with the buffer's systematic +7.3 mV, -4.7 ps with 2.0 mV; 1.7 ps a mV at 0.5418 V), and the
systematic part follows I_D (+7.3 mV at 609 uA, +1.3 mV at 282 uA; scratch op/AC deck of the same circuit,
pumps idle, vctrl from a source): the random offset (~3-4 mV sigma) adds to it, seed 11 +29 ps of its +42.
Its first stage's NMOS pair (1u/4u, 2.8 mV sigma for the pair) and NMOS mirror (1u/2u) carry most of the
random part by the kit's A_VT. Tried (scratch netlists, not kept), closed-loop dump/vctrl peaking and -3 dB
at 0.4075 / 0.5418 V against today's 0.21 / 0.16 dB, 21.6 / 16.4 MHz:

| buffer variant | systematic offset, mV (0.4075 / 0.5418 V) | peaking, dB | spe at 0.4075 V: sigma / worst | at 0.5418 V |
|---|---|---|---|---|
| today (MBN1/2 1u/4u, MBN3/4 1u/2u, CC 14u) | +7.3 / +1.3 | 0.21 / 0.16 | 15.8 / +42.0 (11) | 15.7 / -44.6 (10) |
| B: MBN1/2 2u/8u, MBN3/4 0.5u/4u | +2.0 / -1.8 | 2.47 / 2.22 | 13.6 / -33.6 (10) | 15.9 / -50.9 (10) |
| B with CC 20u | +2.0 / -1.8 | 1.60 / 1.89 | not run | not run |
| MBN1/2 2u/8u alone | +7.3 / +1.7 | 1.82 / 1.60 | not run | not run |

Runs: `python3 scripts/spe_split.py --level tt1|tt3 -j 2 --netlists build/h1b/net_bufB --out
build/h1b/bufB_tt1|tt3 --configs all` (all 20 seeds, 2026-12-24). B moves the whole distribution with its
systematic offset (better at 0.4075 V, worse at 0.5418 V) and the larger pair's gate capacitance on dump
costs phase margin: a buffer whose offset is both small and flat over I_D needs its compensation redone with
it, which this pass did not do.

Aim (worst of 20 <= 40 ps at tt, slow, fast, settled): not reached in this pass; cp.sch is unchanged. The
sign-off figure at tt is 52.1 ps (seed 11, 0.4075 V; section 'Steady state'); at slow 66.8 ps (seed 11 again,
0.3384 V -40 C, docs/runs/spe_samples_slow.txt), its dump node 14 mV further above vctrl than nominal, the
buffer's part as at tt's 0.4075 V; slow and fast were not split here. What reaches it, by the split: the switches' share and the buffer's each halved give sigma
~10-11 ps a level against 15.7-15.8 (root sum of the rows), with the buffer's systematic offset flat over the
lock range (it moves the levels' means by ~12 ps today). Raising I1 and C1 together (the integral gain I1/C1
unchanged) divides an offset that is a fixed charge by the ratio, but not one that is a share of the pump's
current: at 0.5418 V with code 34 in place of 17 (2x I1) seeds 1..10 read sigma 15.7 against 17.3 ps and
seed 10 -44.0 against -44.6 ps (`spe_split.py --level tt3 --code 34 --seeds 1-10 --configs all`), so the
spread is timing, and 2x I1 with 2x C1 (C1 96 pF, +32,000 um2 of MIM, the size of today's C1; I1 +6 to +12
uA at tt) would not reach the aim: the switches' steering and the buffer's offset have to be designed down.

## Open
- Row spe_corners at the old deck's 0.64 V (slow: 94.6 ps, 219 ps with the cell before this one's cascode
  bias) is outside every lock range; the row now reads 18.0 ps at slow. The levels are typed from the
  recorded ring runs: a ring or band-table change moves the lock range, and the deck's levels must follow.
- Row spe (mismatch, tt), settled: 52.1 ps worst of 20 (seed 11, 0.4075 V; section 'Steady state'); the
  spread (sd ~15-17 ps a level) is the samples' net charge at a 6-9 uA integral current, set by the
  switches' mismatch (MNO/MNU and MPO/MPU alike) and at 0.4075 V also the dump buffer's offset (section
  'What sets the settled spread'); neither is sized down yet.
- The current sources' headroom at slow's low ends: +9.1 mV nominal at -40 C 0.338 V (MNS), +14.1 mV at
  125 C 0.378 V (MNC); the tt samples reach +2.0 mV, the slow samples -8.3 mV (5 of 20 below 0). >= 50 mV
  needs other legs (section 'Sink headroom'); wider dn switches cost charge offset.
- pfdcp at ff_hot: 110.5 ps at fast's 125 C top level, likely above ff_hot's own lock range (section 'Steady
  state'); needs a ring record at ff_hot for its levels.
- MNDC (the NMOS reference's cascode) is in triode at 125 C (vds - vdss about -100 mV over slow's lock range,
  -146 mV before; scratch DC deck): in weak inversion gn = Vgs(MND) is too low to hold MND and MNDC both
  saturated. MND keeps +11 mV there (+36 before), so the reference's drain sits at the legs' level.
- At tt 27 C, vctrl 0.68 V (outside tt's window at that temperature; I_D 82 uA) the first cell's net charge
  did not follow dt; not rerun with the final buffer.
- Sinking side at fast 125 C: +4.6..+13.3 % (code 6) against the sourcing side's -0.3..+2.8 %; the up/down
  ratio there, 12 %, is the largest of any row. A cascode on MPC whose gate does not depend on gr, or an NMOS
  reference that copies MNR's current without the PMOS step, would take most of it away.
- The pump against the ring's own I_D (section above) is from a scratch deck, not a bench of the project; its
  windows are the ring bench's earlier ones. The first two tables of this file are from the cell before MNK,
  the 3u MNR and the 0.5u/0.5u code switches; pfdcp and cp.sp (slow only) ran with this cell in the
  sections 'Over the lock range' and 'Sink cascode bias'.
- cp.sp ran at slow only with the final buffer and the new cascode bias; it has no [[bench]] entry.
- The dump buffer as a leaf of its own (the style's rule for a second function) and drawn wires are not done.
