# Loop model: constants, figures and design notes

The constants below are the first cut, chosen with the first-cut K_V of -1 GHz/V. The ring's measured K_V
is -4.6 to -5.7 GHz/V, and the constants in use now are in spice/pll.spice (integral code 2, proportional
code 12, C1 66 pF, C2 1.2 pF); docs/design-notes.md says how they were reached.

## Loop constants (first cut, tt, N = 20, f_ref = 50 MHz; from model/loop.py)

Inputs (first-cut block targets, to be replaced by measured values):
K_V = -1.0 GHz/V at 1.0 GHz, R_eff = 6 kOhm (dVbp/dIprop), T_d = 10 ns (PFD sampling delay, T_ref/2),
pump unit 2 uA.

| constant | value | reason |
|---|---|---|
| integral code (icode) | 4 -> I1 = 8 uA | x1 = I1/I_D = 0.016; leaves codes 5..15 for the N/band follow (DR-3) |
| proportional code (tied) | 15 -> I2 = 30 uA | x2 = 0.06; sets the crossover: w_c0 = \|K_V\| I2 R_eff / N |
| C1 (cap_cmim on vctrl) | 44 pF, ~29,300 um2 (e.g. 4 x 86 x 86 um) | zeta = (I2 R_eff / 2) sqrt(\|K_V\| C1 / (N I1)) = 1.5 |
| C2 (cap_cmim on vbp) | 1.5 pF, ~1,000 um2 (32 x 32 um) | ripple pole 1/(2 pi R_eff C2) = 17.7 MHz = 12 x crossover at tt, so >= 7 x at a corner with R_eff +30% |

Figures (loop.summary, settling_time_s; C2 pole and 10 ns delay in):

| N | K_V (GHz/V) | crossover (MHz) | -3 dB (MHz) | peaking (dB) | zeta | PM (deg) | f_z/f_c | f_p/f_c | settle 1 ns step: enter / declared (us) |
|---|---|---|---|---|---|---|---|---|---|
| 20 | -1.0 | 1.45 | 1.95 | 0.71 | 1.49 | 74 | 0.11 | 12.2 | 0.36 / 0.76 |
| 12, band tracks (K_V/N constant) | -0.6 | 1.45 | 1.95 | 0.71 | 1.49 | 74 | 0.11 | 12.2 | 0.36 / 0.76 |
| 12, K_V unchanged (worst) | -1.0 | 2.39 | 3.69 | 0.48 | 1.93 | 70 | 0.07 | 7.4 | 0.22 / 0.62 |

Settling: the lock criterion (edge error within 150 ps, moving under 5 ps a reference cycle, over 20 cycles)
holds from 0.36 us after a 1 ns reference phase step and can be declared at 0.76 us. The error overshoots to
-82 ps at ~0.5 us and decays with a ~0.9 us tail. An all-transistor run from lock with a 1 ns step should
therefore run >= 1.5 us (2x margin on the declared time, ~75 reference cycles), before any frequency error
from the vctrl preset is added.

Behavioural deck (dev/loop_behavioural.sp, run by `python3 dev/settle.py`; ideal-edge XSPICE PFD with a
170 ps reset, switched-current pumps, ring as a phase integrator; ~3 s a run), 1 ns reference lead from lock:

| case | deck settle / declared (us) | loop.py settle (us) | deck overshoot (ps) | fit to deck: crossover, -3 dB (MHz), zeta |
|---|---|---|---|---|
| N = 20, K_V = -1.0 GHz/V | 0.36 / 0.76 | 0.36 | -79 (model -82) | 1.41, 1.87, 1.58 (model 1.45, 1.95, 1.49) |
| N = 12, K_V = -0.6 GHz/V | 0.36 / 0.76 | 0.36 | -79 | same as N = 20 |
| N = 12, K_V = -1.0 GHz/V | 0.24 / 0.64 | 0.22 | -50 (model -56) | - |

The deck's edge errors e_k match loop.py's e(t_k) to 17 ps rms over 200 cycles (134 ps at the first cycle,
where the deck's ring already answers within the cycle), and to 3.5 ps rms with the continuous model shifted
by ~half a reference period (the fit: I2 x 0.975, I1 x 0.85, offset 15 ns). Settling agrees to one cycle at
N = 20 and to 9% at N = 12 with K_V unchanged. Final edge error after 4 us: -3 ps (the slow tail).

Jitter check (budget.rj_ps through this H, 10 kHz-25 MHz at 1 GHz): ring thermal kappa 1.8e-8 sqrt(s) gives
4.6 ps, an estimate; the |1-H|^2 corner is 0.63 x the -3 dB bandwidth (DR-7).

Tests: tests/test_loop.py (29) and tests/test_budget.py (16), 45 pass. A copy of loop.py with I2 doubled fails
5 of them; a copy of budget.py with 2 pi in place of 4 pi in eq. (3) fails 2.

Notes for the block designers:
- At the first-cut K_V, I2 and R_eff the -3 dB bandwidth is 1.95 MHz (crossover f_ref/34), below the plan's
  2.5 MHz centre; the bandwidth scales with the product |K_V| I2 R_eff. Centring at 2.5 MHz needs
  |K_V| I2 R_eff = 2.25e8 rad/s (e.g. R_eff = 7.5 kOhm at 30 uA and 1 GHz/V), then C1 = 28.4 pF and C2 = 0.97 pF
  for zeta 1.5 and the same pole ratio. The proportional code is already at its top (15): the gain must come
  from R_eff (bias) or the pump unit, not from the code.
- N = 12 with the same codes: if the band search lands the ring at the same vctrl so that K_V scales with
  the output frequency (K_V/N constant, the self-biased cancellation), the loop is unchanged. If K_V stays at
  1 GHz/V the crossover rises 20/12 and the -3 dB reaches 3.7 MHz (above the 3.5 MHz row): the measured
  K_V per band decides, and the pump code must follow N and band (DR-3).
- The PFD delay adds ~0.2 MHz to the -3 dB figure (1.74 MHz without it) and ~0.04 dB of peaking.

## Design notes (failures: seen, cause, fix, run)

Moved to docs/design-notes.md (section "Loop model and the behavioural loop").
