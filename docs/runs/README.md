# Recorded runs

The long sweeps, run outside CI. Each file's first line names the command that made it, the tree and the date;
then come signoff's own lines and the figures, a failed run as it came (`# exit N` after signoff's lines). A
tree `e726ccd-dirty` is commit e726ccd with edits not yet committed: for the files of 2026-12-23 below, the new
make targets (model-sweep, spe-samples, the tree in the crossings header) and scripts/model_sweep.py, with no
circuit, bench or model file changed. Views: the drawn vco is Magic's extraction with its fingers merged
(`make extract`) wherever a bench instantiates it; every other block is its schematic.

| file | written by | tree, date | what it shows |
|---|---|---|---|
| model_sweep_tt.txt | `make model-sweep-tt` | e726ccd-dirty, 2026-12-23 | bench model at tt (every row met: bw 3.17 / 3.25 MHz, peaking 1.06 / 1.01 dB at N = 12 / 20, rj 8.66 ps, an estimate from device noise), then the model's cold start at each N = 12..20: all 5 lock, worst 10.637 us (N = 16), worst edge error at the flag 3.4 ps (N = 18) |
| model_sweep_slow.txt | `make model-sweep-slow` | 23f41e6-dirty (uncommitted: docs and signoff/pending only), 2026-12-23 | bench model at slow with the proportional code 63 in band 0: every row met (rj 11.70 ps, an estimate from device noise; same_ratio 4.06 %), rj_stretch missed (stretch); cold start: all 5 lock, worst 10.697 us (N = 18), worst edge error 13.2 ps (N = 14); N = 20 locks in band 0. The earlier record at e726ccd (code 58 in every band) had rj 12.19 ps |
| model_sweep_fast.txt | `make model-sweep-fast` | e726ccd-dirty, 2026-12-23 | bench model at fast, every row met (rj 6.95 ps); cold start: all 5 lock, worst 10.617 us (N = 14), worst edge error 2.6 ps (N = 16) |
| spe_samples_slow.txt | `make spe-samples-slow` | e726ccd-dirty, 2026-12-23 | row spe's 20 fixed-seed mismatch samples at slow in place of tt: worst 90.7 ps (seed 4), 1 of 20 over 80 ps, the others 11.8-66.3 ps; without mismatch 16.5 ps (design-notes, long sweeps 4) |
| spe_samples_fast.txt | `make spe-samples-fast` (SPE_JOBS=4) | e726ccd-dirty, 2026-12-23 | the same at fast: worst 105.6 ps (seed 16), 1 of 20 over 80 ps, the others 7.4-64.9 ps; without mismatch 6.3 ps |
| crossings_ss_cold.txt | `make crossings-ss_cold` | e726ccd-dirty, 2026-12-23 | ring: every row met (ring_low 0.045 GHz, ring_high 1.618 GHz, overlap 366.5 %, preset_bracket 4.25 %, band_hold 86.1 mV: the slow corner's -40 C run, the same conditions); pfdcp: no figure (no lock-range levels for -40 C at 1.14 V); divider: no figure (its start check counted 7 ring edges against 8; design-notes, long sweeps 2-3) |
| crossings_ff_hot.txt | `make crossings-ff_hot` | e726ccd-dirty, 2026-12-23 | every row met: ring 0.194 / 2.354 GHz, overlap 164.4 %, preset_bracket 17.9 %, band_hold 88.3 mV; spe 24.9 ps (at slow's levels); divider 0 errors, ring top 3.23 GHz |
| crossings_ff_wcs.txt | `make crossings-ff_wcs` | e726ccd-dirty, 2026-12-23 | every row met: ring 0.061 / 3.328 GHz, overlap 692.5 %, preset_bracket 40.3 %, band_hold 136.8 mV; spe 6.6 ps (fast's levels); divider 0 errors, 4.35 GHz |
| crossings_ss_bcs.txt | `make crossings-ss_bcs` | e726ccd-dirty, 2026-12-23 | ring: no row measured: one op at the -40 C end (band 1, 0.579 V) failed and voids the run; the deck's rerun printed 0.063 / 1.537 GHz, overlap 350.5 %, preset_bracket 27.3 %, band_hold 36.4 mV (in its run.log, not judged; design-notes, long sweeps 1); spe 16.4 ps (slow's levels); divider 0 errors, 2.17 GHz |
| ring_tt.txt, ring_slow.txt, ring_fast.txt | `signoff sim signoff/pll.toml ring --corner slow,tt,fast` in `make ring-corners`' form | 641ae2e, 2026-12-23 | the ring bench on the drawn vco at each corner and both temperature ends; no row line (three corners in one run), figures per run: worst ring_low 0.195 GHz (fast 125 C), ring_high 1.530 GHz (slow 125 C), overlap 236.8 % (fast 125 C), preset_bracket 4.25 % (slow -40 C), band_hold 42.7 mV (slow 125 C), all within their limits |
| ring_schematic_tt.txt, ring_schematic_slow.txt, ring_schematic_fast.txt | `make ring-corners-schematic` | not named in the header (committed in e67d1ff), 2026-12-23 | the ring bench on the vco's schematic with estimated wire loads: every row met except preset_bracket at slow -40 C, -0.03 % (missed) |
| ring_hold_tt.txt, ring_hold_slow.txt, ring_hold_fast.txt | `signoff sim signoff/pll.toml ring --corner X` (schematic vco, both temperature passes) | d4bc6c5, 2026-12-22 | the band-hold check's first record: every row met, band_hold 91.0 mV (tt), 28.0 mV (slow), 126.2 mV (fast) |

The spe records (e726ccd) predate the proportional code of band 0 (63 since 54d83e6): slow's levels 3 and 6
sit in band 0 and ran at 58; bench pfdcp at slow without mismatch moved those levels by 0.0001 and 0.002 ps with
63 (docs/notes/bias.md); the samples were not rerun. The tt and fast records are unaffected (no band-0 level).

How the spe samples ran at slow and fast: `signoff sim --corner X` puts corner X in place of each row's corners,
so row spe's `samples = 20` draws its 20 samples (seeds 1..20) at X. Each record lists every run's folder with
the transistor models and seed read from its run.sp (`cornerMOSlv.lib mos_ss_mismatch`, `seed=N`; the run
without mismatch `mos_ss`), and each run.sp opens with its corner (`* run at ss, 1.14 V, 125 C, res wcs, cap
wcs, hbt wcs`). The pfdcp deck picks its levels by the run's temperature and supply, so the slow samples ran
slow's six levels and the fast samples fast's.

Times (wall / CPU, on 8 cores shared with other work): model-sweep 194 s / 430 s at tt, 191 / 428 at slow,
203 / 447 at fast (bench model runs up to four ngspice at once); spe-samples-slow 55 min / 86 CPU-min (two at
once), spe-samples-fast 20 min / 71 CPU-min (four at once); crossings (two corners at once, each corner's
benches in turn) ss_cold 19 / 15, ff_hot 21 / 17, ff_wcs 25 / 18, ss_bcs 27 / 20 minutes.
