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
| spe_samples_tt.txt | `signoff sim signoff/pll.toml pfdcp --corner tt --samples 20 -j 3` (make spe-samples-tt's form) | 6fe34f0-dirty (pfdcp.sp and cp.sch of 6efe720), 2026-12-23 | row spe's 20 samples on the steady-state deck: worst 52.1 ps (seed 11, 0.4075 V), every sample within 80 ps; without mismatch 7.8 ps |
| spe_samples_slow.txt | `make spe-samples-slow` (SPE_JOBS=2) | af60cff-dirty, 2026-12-24 | the same at slow in place of tt: worst 66.8 ps (seed 11, 0.3384 V -40 C), every sample within 80 ps (the earlier record's 90.7 ps, seed 4, was an unsettled start: 56.7 ps settled); without mismatch 17.2 ps |
| spe_samples_fast.txt | `make spe-samples-fast` (SPE_JOBS=5) | 7bbe716-dirty, 2026-12-24 | the same at fast: worst 36.7 ps (seed 11, level 4, 125 C end), every sample within 80 ps (the earlier record's 105.6 ps, seed 16, was an unsettled start); without mismatch 5.6 ps; 21 runs 64.1 run-minutes, longest 4.4 (five at once) |
| spe_split_tt.txt | `python3 scripts/spe_split.py` (make spe-split's command) | 196f50d, 2026-12-24 | row spe's settled spread block by block at tt, 20 seeds, levels 0.5418 and 0.4075 V: the integral pump's switches 12.8 / 11.0 ps sigma of 15.7 / 15.8, the dump buffer 6.2 / 8.8, PFD 6.2 / 6.6, sources 2.0 / 1.6 |
| crossings_CORNER_BENCH.txt (20 files) | `make crossing-BENCH-CORNER` for BENCH ring, ring_hold, pfdcp, divider, model and CORNER ss_cold (ss 1.14 V -40 C), ff_hot (ff 1.14 V 125 C), ff_wcs (ff 1.26 V -40 C, passives wcs), ss_bcs (ss 1.14 V 125 C, passives bcs) | each file's header, 2026-12-23/24 | ring and ring_hold: every row met at every crossing (worst preset_bracket 4.27 % at ss_cold, band_hold 36.4 mV at ss_bcs); divider 0 errors (ring top 2.15-4.35 GHz); pfdcp 17.2 / 3.4 / 6.0 / 17.1 ps (ff_hot on its own lock range); model: ss_bcs every row met (rj_stretch missed, stretch), ff_wcs bw_n12 / bw_n20 3.62 / 3.63 MHz and ss_cold 5.08 / 5.09 MHz missed, ff_hot no figure (window below the preset) |
| ring_tt.txt, ring_slow.txt, ring_fast.txt | `signoff sim signoff/pll.toml ring --corner slow,tt,fast` in `make ring-corners`' form | 641ae2e, 2026-12-23 | the ring bench on the drawn vco at each corner and both temperature ends; no row line (three corners in one run), figures per run: worst ring_low 0.195 GHz (fast 125 C), ring_high 1.530 GHz (slow 125 C), overlap 236.8 % (fast 125 C), preset_bracket 4.25 % (slow -40 C), band_hold 42.7 mV (slow 125 C), all within their limits |
| ring_schematic_tt.txt, ring_schematic_slow.txt, ring_schematic_fast.txt | `make ring-corners-schematic` | not named in the header (committed in e67d1ff), 2026-12-23 | the ring bench on the vco's schematic with estimated wire loads: every row met except preset_bracket at slow -40 C, -0.03 % (missed) |
| ring_hold_tt.txt, ring_hold_slow.txt, ring_hold_fast.txt | `signoff sim signoff/pll.toml ring --corner X` (schematic vco, both temperature passes) | d4bc6c5, 2026-12-22 | the band-hold check's first record: every row met, band_hold 91.0 mV (tt), 28.0 mV (slow), 126.2 mV (fast) |

The spe records are of the steady-state pfdcp deck (pfd_en released after ref's first edge, each step judged once
its last two cycles agree); the earlier records of the deck that judged its second cycle are in git's history.

How the spe samples ran at slow and fast: `signoff sim --corner X` puts corner X in place of each row's corners,
so row spe's `samples = 20` draws its 20 samples (seeds 1..20) at X. Each record lists every run's folder with
the transistor models and seed read from its run.sp (`cornerMOSlv.lib mos_ss_mismatch`, `seed=N`; the run
without mismatch `mos_ss`), and each run.sp opens with its corner (`* run at ss, 1.14 V, 125 C, res wcs, cap
wcs, hbt wcs`). The pfdcp deck picks its levels by the run's temperature and supply, so the slow samples ran
slow's six levels and the fast samples fast's.

Times (wall / CPU, on 8 cores shared with other work): model-sweep 194 s / 430 s at tt, 191 / 428 at slow,
203 / 447 at fast (bench model runs up to four ngspice at once), records of e726ccd; spe-samples-slow on the
steady-state deck 108.2 run-minutes (two at once, longest 9.4); the crossings one bench at a time: a ring or
ring_hold run 2-3.5 minutes, pfdcp 1.6-4, bench model ~4.3 (260 s wall, up to four ngspice at once).
