# Random jitter and phase noise by source (benches/noise.py)

Every jitter and phase-noise figure on this page is an **estimate from simulated device noise**: ngspice has
no periodic noise analysis and its devices are silent in transient, so the estimate joins simulated timing
sensitivities with simulated device noise densities. Runs from before the drawn vco entered the PLL's benches are
on the schematic netlists (xschem leaf cells with junction areas and estimated wire loads); later runs use the
drawn vco's extraction with the other blocks schematic. Each figure names its run.

## Method
`rj_estimate(header, netlist, workdir, band, vctrl, loop, f0, icode=, pcode=, t_reset=)`, called by bench
`model` at each corner with the fitted loop at its 1.0 GHz lock point; `python3 benches/noise.py` is the
same code standalone (its text gives the command). The module's text carries the equations; in short:

| step | ngspice runs | gives |
|---|---|---|
| 1 | vco at the lock point (band, vctrl held through 1 kOhm onto C1), its top-level loads (C1 and C2 read from spice/pll.spice, 160 pF and 0.6 pF), 60 charge kicks of 1 fC (20 phases into each of stage 1's outp, outn and tail, one every 6 cycles; in three transients of 20 side by side since 2026-12-23) and the same deck without kicks | h(x), the delay a charge leaves on the edges (s/C): Hajimiri and Lee's impulse sensitivity function ("A General Theory of Phase Noise in Electrical Oscillators", Section III) in time units |
| 2 | six steady runs with +-10 uA into each node; a base run, +-1 uA into iprop, vctrl +-5 mV | each node's cycle mean of h (exact for slow noise); dF/dvbn, dF/dvbp by central differences; dF/dvctrl to set beside the loop's K_V |
| 3 | each delay_cell device in a fixture at 16 bias points of the cycle, .noise of its drain current | S_i(f) = A/f + B and gm at each point |
| 4 | replica bias (vctrl held, its loads on vbn/vbp), .noise of -(dF/dvbn v_bn + dF/dvbp v_bp)/F; each pump with both legs on, .noise of its output current | the bias's and the pumps' noise, vbn and vbp correlated as the bias makes them |

Phase noise of each source, free-running, then through |1 - H(f)|^2 of model/loop.py and integrated over
10 kHz-25 MHz (the rj row's band) at f0:
- ring, white (channel noise): kappa^2 = 3 < h_d^2 B_d > / 2 per device (cyclostationary noise, Hajimiri and
  Lee Section IV-A; three independent stages), S_phi = 2 f0^2 kappa^2 / f^2, the phase noise of McNeill's
  random walk sigma(dT) = kappa sqrt(dT) ("Jitter in Ring Oscillators", eq. 1);
- ring, flicker: S_phi = 3 f0^2 < h_d sqrt(A_d) >^2 / f^3, only the cycle mean of h upconverts; for the tail
  (gate on vbn) and the vbp loads, gate-referred flicker A / gm^2 through their share of the measured
  dF/dvbn, dF/dvbp (see the checks below);
- bias: S_phi = f0^2 S_x'(f) / f^2, x' the rate of time shift from v_bn and v_bp;
- pumps: S_phi = K^2 |Z|^2 (t_reset f_ref) S_icp / f^2, Z = 1/(j w C1) (integral, K = K_V) or
  R_eff / (1 + j w R_eff C2) (proportional, K = K_VP);
- rj = sqrt(int sum S_phi |1 - H|^2 df) / (2 pi f0); sources add in power (McNeill, Section V-F). kappa_eq of a
  source is the kappa of a white source with the same closed-loop jitter through the same loop.

Run time, on the machine's 8 cores shared with other runs (load 8-13): the model bench's tt run with the
present code took 414 s for the kicked run and its reference (two ngspice runs at once), 108 s for the 11
steady runs and about a minute for the fixtures, bias, pumps and d2s: ~10 minutes a corner.
Development runs took 5-7 minutes (tt 410 s, fast 311 s, slow 373 s, before the probe pairs).

## Checks made on the method
- dF/dvctrl from the vctrl pair against the loop's K_V: -5.23 / -5.23 GHz/V (slow) and -5.21 / -5.23 (tt),
  the model bench's fitted K_V; tt development point -4.87 against the loop bench's -4.98 GHz/V (README).
- dF/dvbn, dF/dvbp from the cycle mean of h x gm of the devices on those lines against the steady probes
  (GHz/V, vbn then vbp): tt +4.72 / +4.53 and -2.02 / -1.95 (model bench's tt point +5.12 / +4.96 and
  -2.20 / -1.98, its K_VP -1.99); fast +5.45 / +5.25 and -1.73 / -1.72; slow (model
  bench's point) +4.46 / +4.02 and -2.77 / -2.29, where the model bench's own K_VP is -2.35. Two routes
  through different runs agree within 25%; the probes' gains are used (exact for slow noise).
- White noise through h: a seeded white current of 1e-21 A^2/Hz (PWL, 10 ps steps) into stage 1's outp for
  700 ns, against an unkicked twin (tt, band 2, 0.50 V): 1.25-1.29 ps a cycle over lags of 1-20 cycles (683
  cycles) against 1.35 ps from sqrt(<h^2> S T / 2) with the kicks' h; over 50-100 cycles 1.07 ps, from ~7
  independent windows. The white kappa is, if anything, ~5-8% high.
- The cycle mean of h from the kicks against the steady +-10 uA runs (tt, band 2): outp -231 / -99 s/C, outn
  -51 / -89 s/C, tail +395 / +429 s/C. The rms of h (~1.9e3 s/C for outp and outn, 1.2e3 for tail) is well
  above either mean: 20 samples of a sharp function leave ~+-100 s/C on the mean, which only the steady runs
  remove. outp and outn, mirror nodes, agree within 11% in the steady runs, and their kicked h(x), half a
  cycle apart, differ by 10% of h's rms (188 of 1898 s/C).
- A single 5 fC kick into outp (against an unkicked twin): -4.12 ps final delay, reached within 0.01 ps ~13
  edges after the kick and held for 80 cycles; 4 edges after it 0.05 ps (1.3%) is still to come. Each offset
  leaves out 3 edges and averages the next 3, so it carries ~1% of settling.
- Repeat: at slow the white kappa is 4.06 and 3.94e-8 sqrt(s) at 0.515 and 0.518 V (two lock points, two
  runs).
- End to end with the present code: `python3 benches/noise.py` at fast with the netlists of 23:45 UTC, band
  4, 0.55 V (the enlarged band bank puts the ring at 0.76 GHz there: not a lock point, no row figure): 314 s;
  dF/dvbn +3.80 / +3.98 and dF/dvbp -1.26 / -1.25 GHz/V (h x gm / probes), white kappa 1.72e-8 sqrt(s).

## Results
Closed loop at 1.0 GHz, 10 kHz-25 MHz, ps rms; kappa_white is the ring's white kappa (e-8 sqrt(s)).

| run | lock point | rj | ring thermal | ring flicker | bias | integral pump | proportional pump | d2s | kappa_white | 1/f^3 corner |
|---|---|---|---|---|---|---|---|---|---|---|
| bench model, slow (1) | band 0, 0.5152 V | **43.3** | 10.2 | 4.70 | 41.7 | 0.87 | 1.95 | 0.07 | 4.06 | 225 kHz |
| bench model, tt (3) | band 1, 0.5132 V | 35.5 | 6.78 | 4.14 | 34.6 | 0.73 | 1.12 | 0.05 | 2.64 | 397 kHz |
| development, slow (2) | band 0, 0.518 V | 27.6 | 7.06 | 2.84 | 26.5 | 0.37 | 1.25 | 0.12 | 3.94 | 240 kHz |
| development, tt (2) | band 2, 0.50 V | 23.5 | 4.56 | 2.68 | 22.9 | 0.49 | 1.57 | 0.08 | 2.39 | 450 kHz |
| development, fast (2) | band 4, 0.547 V (ring 1.043 GHz) | 20.7 | 3.36 | 2.62 | 20.2 | 0.67 | 1.64 | 0.07 | 1.68 | 691 kHz |

(1) `signoff sim signoff/pll.toml model --corner slow` (schematic; ss, 1.14 V, 125 C), rj_estimate called by
the bench with its fitted loop at N = 20: -3 dB 2.34 MHz, K_V -5.23 GHz/V, K_VP -2.35 GHz/V, t_reset 243 ps.
The bench printed rj_ps 38.443 with the code of that hour (one-sided 5 uA and 10 mV probes, and steady
means averaged over a window a time step short at each end: design notes, "Noise estimate" 3 and 4). The
row is rj_estimate's result by the present code from that run's own ngspice outputs and netlists, with the
runs the fixes feed (the four probe runs, the bias and pump decks) and the d2s deck rerun there.
A plot drawn from this row (phase_noise_slow.png) was replaced by docs/plots/phase_noise_tt.png, from bench
model's tt result in the CI run of commit 849f2ce (2026-12-22), the worst corner with the rebuilt bias.
(2) `python3 benches/noise.py` under signoff's header for that corner, with the netlists of build/netlist
at 22:38 UTC (d2s without its vbn tail) and trial loop values, not a fitted loop: K_V -5.0 (tt), -6.8
(slow) and -5.1 GHz/V (fast), K_VP 0.64 K_V, I1 4 x 0.39 uA, I2 48 x 0.39 uA, R_eff 6 (tt) and 5 kOhm (slow,
fast), C1 66 pF, C2 1.4 (tt) and 1.2 pF (slow, fast), T_d 10 ns, t_reset 165 ps; the probe and bias runs
redone by the present code as for (1). The slow and fast points were picked from the ring bench's records
(docs/runs/ring_*.txt); fast runs 4% fast. These rows differ from the model bench's mostly through the loop:
the ring at slow gives nearly the same white kappa at both points.
(3) `signoff sim signoff/pll.toml model --corner tt` (schematic; 1.2 V, 27 C) with the present code, rj_ps
35.492 as the bench printed it: fitted loop at N = 20, -3 dB 2.02 MHz, K_V -5.23 GHz/V, K_VP -1.99 GHz/V,
t_reset 167 ps; the by-source split from the noise_result.npz that run left. Its checks: dF/dvctrl -5.21
against the loop's -5.23 GHz/V; dF/dvbn +5.12 / +4.96 and dF/dvbp -2.20 / -1.98 GHz/V (h x gm / probes).

Worst corner: slow, 43.3 ps against the 12 ps row (estimate from simulated device noise). Every run finds
the replica bias the largest source by 3.5x or more; the ring alone (thermal and flicker) would give
11.2 ps at slow and 7.9 ps at tt. The ring's white kappa is 1.7 (fast) to 4.1e-8 sqrt(s) (slow) against the
plan's 1.8e-8.

White kappa by device, tt development run (e-8 sqrt(s)): M1 0.78, M2 0.73 (input pair), M3 1.04 (tail), M4
0.50, M7 0.45 (diode loads), M5 1.24, M6 1.21 (loads at vbp). Slow: M5 and M6 2.1, M3 1.5, the pair 1.4.

The bias: ngspice's per-device totals over 100 kHz-25 MHz (before the loop) of the bias's noise as the ring
sees it, at the model bench's tt point with its gains, rank the replica first (MR1 tail 6u/0.26u, then MR4
and MR3, loads 3u/0.26u), then the Vbp half-replica (MP1 2.2u/0.26u, MP3, MP4 1u/0.26u) level with the
amplifier's mirror and pair (MA2-MA5, 0.5 um long); in each, flicker carries more than channel noise (MR1:
about two thirds of its power). The ring moves +4.0 to +5.2 GHz/V with vbn at fixed vbp and -1.7 to -2.4
GHz/V with vbp at fixed vbn; the bias's noise on vbn and vbp reaches the three stages together, and the
loop, with its -3 dB near 2 MHz, leaves most of it in the band.

## F against vbp is curved (for the loop's proportional path)
Steady runs, the ring's frequency as iprop moves vbp at fixed vbn (band 0, slow):
- model bench's netlists, 0.5152 V: +-1 uA moves vbp +8.4 / -8.1 mV and F -15.2 / +22.5 MHz;
- build/netlist of 22:38 UTC, 0.518 V, 100 ns runs: +-5 uA moves vbp +46 / -38 mV and F +33 / +201 MHz.
F is near a minimum ~20 mV above the lock point: the local slope (-2.3 GHz/V) reverses for larger upward
moves of vbp. tt and fast bend less (+-1 uA: curvature 0.9 and 0.4 MHz against 3.6 MHz at slow). The small
probes are right for noise; a proportional pulse of tens of mV at slow does not see K_VP.

## Not run
- The divider's own edge noise (half of the budget's "buffer and divider" line; the d2s half is in: 0.05-0.12
  ps, its edge 0.14-0.33 ps rms), supply and reference noise, vc_preset's leakage, the pumps' noise while off.
- The model bench at fast (its fitted lock point); N = 12; temperature ends other than each corner's own;
  the development rows' netlists predate the band bank's enlarged unit and the d2s's vbn tail.
- Mismatch; the extracted layout.

## Latest figures (after the replica bias was rebuilt for noise)
Bench model, development runs (`signoff sim signoff/pll.toml model --corner C --out build/mod_C`, schematic,
the fitted loop at the 1.0 GHz lock point of each corner), estimate from simulated device noise: rj_ps 15.9
(tt), 15.7 (slow), 13.0 (fast), against the row's 12 ps; the first-cut figures above are superseded. The
bias's own share fell from 34.6 to ~13 ps at tt (docs/notes/bias.md); the ring alone gives ~8 ps. The sign-off
figure at each corner is in the README's results table.

The noise decks loaded vctrl and vbp with 66 pF and 1.2 pF (the first loop's C1 and C2) until they were made
to read the top level's from spice/pll.spice (160 pF, 0.6 pF). Bench model at tt after the change
(`signoff sim signoff/pll.toml model --corner tt`, schematic, 2026-12-22): rj_ps 15.964, against 15.917 in
the CI run before it (the by-source split was not compared).
