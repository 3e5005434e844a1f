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

The ratio I_D -> unit is split 1/16 at the tail's own L (MNR 1.5u/0.26u from vbn), then 1:64 between
long-L units (P 4u/2u, N 1u/2u) at ~0.5 uA a unit, each leg a parallel copy of the unit; sink legs cascoded.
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

## Open
- Row spe_corners fails at slow (94.6 ps at 0.64 V): the integral current falls with I_D (67 uA there) to
  2.6 uA at code 40. Ways on: a dump buffer whose output stage does not follow I_D down (its error is 57 %
  of the charge there), equal charge a pulse on both sides at a 65 nA unit, or a larger integral unit.
- Row spe (mismatch, tt) has a sample over 80 ps, at 0.64 V where I1 is 4.9 uA (table above): the same small
  current turns a spread of ~0.2 fC a cycle (sd) into 26 ps; which devices' mismatch makes it is not isolated
  (the dump buffer's input pairs, 4 and 8 um2, are the first suspects).
- At tt 27 C, vctrl 0.68 V (outside tt's window at that temperature; I_D 82 uA) the first cell's net charge
  did not follow dt; not rerun with the final buffer.
- MNR's drain voltage: a cascode or a drain level near the tail's would take the unit's rise at low I_D away.
- cp.sp was not rerun with the final buffer (first table); it has no [[bench]] entry.
- The dump buffer as a leaf of its own (the style's rule for a second function) and drawn wires are not done.
