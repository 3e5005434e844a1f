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

Moved to docs/design-notes.md (section "Charge pump").

## For the integrator
- up_b and dn_b are inputs that load nothing; the PFD may leave them as they are.
- The sink side is ~1.5% stronger than the source side at mid-window (2.9% at 0.85 V); the lock-like net
  charge at code 4 is within 0.055 fC per cycle (<= 7 ps) over 0.35..0.85 V at tt.
- The effective pulse through the pump is ~157 ps (up) and ~162 ps (down) for a 200 ps input pulse after
  the bench's kit buffers (1.20 fC / 7.64 uA, 1.26 fC / 7.75 uA).
- The dump buffer settles a 20 mV step of out in ~25 ns (closed-loop bandwidth ~20 MHz): fine for lock,
  where out moves well under 1 mV a cycle; during acquisition the dump lags.
