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
| icode5..0 (integral) | I_D/1024 | set by the pump-code table; pfdcp holds 40 | old 4-bit code 1 = 4 |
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

## Open
- Row spe_corners fails at slow (94.6 ps at 0.64 V): the integral current falls with I_D (67 uA there) to
  2.6 uA at code 40. Ways on: a dump buffer whose output stage does not follow I_D down (its error is 57 %
  of the charge there), equal charge a pulse on both sides at a 65 nA unit, or a larger integral unit.
- Row spe (mismatch, tt) has a sample over 80 ps, at 0.64 V where I1 is 4.9 uA (table above): the same small
  current turns a spread of ~0.2 fC a cycle (sd) into 26 ps; which devices' mismatch makes it is not isolated
  (the dump buffer's input pairs, 4 and 8 um2, are the first suspects).
- At tt 27 C, vctrl 0.68 V (outside tt's window at that temperature; I_D 82 uA) the first cell's net charge
  did not follow dt; not rerun with the final buffer.
- Sinking side at fast 125 C: +4.6..+13.3 % (code 6) against the sourcing side's -0.3..+2.8 %; the up/down
  ratio there, 12 %, is the largest of any row. A cascode on MPC whose gate does not depend on gr, or an NMOS
  reference that copies MNR's current without the PMOS step, would take most of it away.
- With the unit now at I_D/1024 instead of ~1.2 I_D/1024 at the slow corner, the integral current at the slow
  window's top is lower than pfdcp's table shows (R-2 asks for >= 5 uA; it was already 2.6 uA at code 40,
  0.64 V): the static phase error there (spe_corners) is expected to grow; not rerun.
- The pump against the ring's own I_D (section above) is from a scratch deck, not a bench of the project; its
  windows are the ring bench's earlier ones. benches/cp.sp and benches/pfdcp.sp were not rerun with MNK, the
  3u MNR and the 0.5u/0.5u code switches (the first two tables of this file are from the cell before them).
- cp.sp was not rerun with the final buffer (first table); it has no [[bench]] entry.
- The dump buffer as a leaf of its own (the style's rule for a second function) and drawn wires are not done.
