# cp: design notes

Block: `xschem/cp.sch` (netlist `build/netlist/cp.spice`), bench `benches/cp.sp` (tt, 1.2 V, 27 C, bias
stand-in of the ring tail at I_D = 0.5 mA; ~4 min). The figures below are from its last run. Each entry: what was seen, cause, fix, the run that shows the fix.

## Figures of the current cut (benches/cp.sp, tt)
| figure | value |
|---|---|
| unit current up / down, I_D = 0.5 mA, out 0.6 V | 1.917 / 1.942 uA (I_D/256 = 1.953 uA) |
| code 1, 2, 4, 8, 15 up (uA) | 1.92, 3.83, 7.64, 15.24, 28.43 |
| code 1, 2, 4, 8, 15 down (uA) | 1.94, 3.88, 7.75, 15.48, 28.97 |
| up/down match, code 4, out 0.35..0.85 V | -0.7 .. -2.9 % (-3.5 % at 0.90 V) |
| up/down match, code 15, out 0.35..0.85 V | -0.9 .. -3.4 % (-4.2 % at 0.90 V) |
| I_unit x 256 / I_D, I_D 0.3..0.7 mA (up / down) | 1.022..0.942 / 1.043..0.959 |
| dump minus out, both off, out 0.35 / 0.6 / 0.85 V | +6.1 / +0.6 / -3.4 mV |
| charge per 200 ps pulse at 50 MHz, code 4, out 0.6 V, up / down | 1.20 / -1.26 fC |
| charge per 200 ps pulse at 50 MHz, code 15, out 0.6 V, up / down | 4.42 / -4.76 fC |
| net charge per cycle, both pulses (lock), code 4, out 0.35 / 0.6 / 0.85 V | -0.016 / -0.054 / -0.049 fC |
| the same as a phase offset (spe_ps = -q / 7.70 uA) | 2.1 / 7.0 / 6.4 ps |
| net charge per cycle, both pulses, code 15, out 0.35 / 0.6 / 0.85 V | -0.27 / -0.34 / -0.35 fC (9.3 / 11.9 / 12.2 ps) |
| en low, both pulses, code 4 / 15 | 8e-5 fC per cycle (nothing reaches out) |
| pump supply, code 0 / 4 / 15 | 118 / 127 / 152 uW (two pumps at 4 and 15: ~0.28 mW) |
| dump buffer closed-loop peak (out 0.6 V) | 1.4 dB at 20 MHz |
| devices | 65 MOS, 2 cap_cmim (24 fF, 294 fF), 4 cparasitic |

Not run: slow and fast corners, mismatch (the pfdcp bench owns the 20 samples), the real bias cell in place
of the stand-in, pulses narrower than 200 ps (dead zone).

## Failures and fixes

1. Sink legs did not hold their current over the window.
   Seen: a long-L sg13_lv_nmos unit (1u/2u at 2 uA) changed 14% between 0.35 and 0.85 V of drain (1u/8u still
   7.5%); the PMOS unit (4u/2u) changed 2.5%. Cause: weak-inversion DIBL of the lv NMOS even at L = 2u.
   Fix: sink legs cascoded (MNC at vcn, code switch inside the cascode) and a matching wide-swing diode
   (MNDC/MND) in the NMOS reference. Run: benches/cp.sp DC match, code 4: -0.7 .. -2.9 % over 0.35..0.85 V.

2. The delivered charge followed the PFD's true-to-complement skew.
   Seen: out switches driven from up (P side) and dn_b (N side), dump switches from the other phase: with the
   complement 40 ps early instead of 20 ps late, the lock-like net charge went from -0.01 to -0.48 fC
   (~60 ps at code 4); P and N sides moved in opposite directions. Cause: the order of the out and dump
   switch transitions, and so the charge stored on the switched node, was set by an external skew.
   Fix: both gates of each side come from its true input alone (out gate, then dump gate = its inverse, the
   same order on both sides); up_b and dn_b are not used. Run (scratch, before the final buffer): complement
   late / early gave -0.138 / -0.133 fC.

3. Cross-coupled make-before-break switch drivers lost the charge.
   Seen: with NOR (P side) and NAND (N side) cross-coupled pairs the overlap of the two switches took 70 to
   150 ps of the 200 ps pulse; up charge at out 0.85 V fell to 0.34 fC (expected ~1.5). Cause: during the
   overlap the current splits by the dump-to-out voltage and the switch resistances, and the pair's slow
   second edges made the overlap most of the pulse. Fix: dropped; the single-input drivers of entry 2 kept.

4. The dump buffer was neither accurate nor stable at first.
   Seen: (a) single-stage complementary pair: dump off by +8 .. -15 mV over the window (loop gain ~30, set by
   the lv NMOS output conductance); the switched-node charge Cx x dV then moved the up charge at 0.85 V by
   0.2 fC. (b) First two-stage version: dump stuck at 0.69 V for out above 0.65 V. Cause: the common-source
   device needed o1 = 0.36 V, below the NMOS pair's tail node, so the pair's output device went into triode.
   Fix: CS device 1.2u/1u, so o1 ~ 0.45 V inside both pairs' output range. (c) Then a 14 dB closed-loop peak
   at 50 MHz (Miller cap 96 fF, stage 2 at 16 uA). Fix: CC 294 fF, stage 2 at 32 uA: 1.4 dB at 20 MHz (AC
   run of the cell at out 0.6 V, scratch). Run: benches/cp.sp dump error +6.1 / +0.6 / -3.4 mV.

5. Single-pulse charge readings scattered by +-30 ps.
   Seen: one up, one down and one joint pulse 10 ns apart gave lock-like net charges from -0.8 to +0.3 fC
   for the same circuit. Cause: after each pulse the bias nodes (gp, ~1.8 pF of mirror gate) and the buffer
   recover over tens of ns, and out exchanges charge with the buffer's input gates meanwhile; a window of a
   single event catches part of that exchange. Fix: the bench measures the net charge per cycle in periodic
   steady state (third 20 ns cycle of 50 MHz pulses), which is the charge the loop integrates. Run:
   benches/cp.sp TRAN part.

6. vbp was not used for the source side (design choice, not a failure): a load-PMOS copy at vbp leaves
   saturation when its drain (out = vctrl) rises above vbp, which is where the integral pump sits; the
   source legs copy the tail through MNR and the PMOS diode MPD instead. The vbp port stays for the contract.

## For the integrator
- up_b and dn_b are inputs that load nothing; the PFD may leave them as they are.
- The sink side is ~1.5% stronger than the source side at mid-window (2.9% at 0.85 V); the lock-like net
  charge at code 4 is within 0.055 fC per cycle (<= 7 ps) over 0.35..0.85 V at tt.
- The effective pulse through the pump is ~157 ps (up) and ~162 ps (down) for a 200 ps input pulse after
  the bench's kit buffers (1.20 fC / 7.64 uA, 1.26 fC / 7.75 uA).
- The dump buffer settles a 20 mV step of out in ~25 ns (closed-loop bandwidth ~20 MHz): fine for lock,
  where out moves well under 1 mV a cycle; during acquisition the dump lags.
