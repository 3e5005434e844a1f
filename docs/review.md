# Review table

One line per finding of the design review of the plan (DR-1..DR-11) and per case of the second reading of
the plan (C-1..C-3): the test or run that shows its fix, and its result now. "Not built yet" names the part
that is missing. Runs are named by their bench and corner; all figures are schematic (no layout is drawn).

## Design review (DR)

| finding | test or run that shows the fix | result now |
|---|---|---|
| DR-1 bandwidth is the closed loop's -3 dB, not the crossover | tests/test_loop.py (second-order closed forms of -3 dB and peaking, to 1%); model/loop.py figures with the C2 pole and the PFD delay; bench `model` at every corner | loop.py tests pass; with the ring's measured K_V (-5.7 GHz/V at 1.0 GHz, band 1, loop bench tt) and K_VP ~ 0.64 K_V the codes in use (integral 2, proportional 12, C1 66 pF) give crossover 2.15 MHz and -3 dB 3.1 MHz at tt (loop.py with block figures typed in, not yet fitted by a bench); bench `model` not built yet |
| DR-2 fb counted by fb, not sampled by ref | logic bench with fb at 0.8/1.0/1.2 x f_ref and in phase | not built yet (logic); the rule is in docs/logic.md |
| DR-3 pump code holds x1 N C_B(band) constant | bench `model` bw and peak at N = 12 and 20, bw_ratio_pct | not built yet (model, logic); the loop bench runs N = 20 at icode 2 |
| DR-4 the ring bench's window needs the pumps | benches/ring.sp: both `cp` at their in-use codes (integral 1, proportional 12) on the swept vctrl and iprop; prints window_lo_v, window_hi_v and what bounds each end | ring tt: window 0.234-0.619 V at -40 C, 0.316-0.669 V at 125 C; slow and fast: see docs/runs/ring_tt.txt, ring_slow.txt, ring_fast.txt; the planted fault bank_4x_cap_short (ring_low) is aimed at the band plan |
| DR-5 static phase error at the slow corner's window ends; reset <= 250 ps at slow | benches/pfd.sp at tt/ss/ff (reset overlap, no dead zone); bench `pfdcp` | pfd.sp: reset 164 ps tt, 241 ps ss, 115 ps ff, every pulse full swing (docs/notes/pfd.md); pfdcp not built yet |
| DR-6 band plan spans the corners | benches/ring.sp at every corner, both temperatures | the 3-bit binary bank spans 3.0x, short of the 6.1x rule for the measured 2.8x corner ratio; coverage comes from each band's ~6x tuning (ring rows met at tt, see docs/runs/ring_tt.txt, ring_slow.txt, ring_fast.txt); the rule stays open (docs/design-notes.md, ring) |
| DR-7 jitter through |1-H|^2, not McNeill's first-order fL | tests/test_budget.py (eq. 3 from the |1-H|^2 integral to 1%); bench `model` rj_ps by source | budget tests pass; rj by source not built yet (model) |
| DR-8 preset gate sense inside the cell | benches/vc_preset.sp (on level, off leakage); loop bench in lock with preset_n high | vc_preset.sp: 0.550 V on, leakage 0.8-1.5 pA off at tt (232-289 pA at ss 125 C); loop bench tt locks with the preset cell in place and off |
| DR-9 div_rst_n sets the divider's phase | loop bench: initial_phase_error_ns | loop bench tt sets the first fb edge 1 ns after its reference edge by moving the reference (the release is quantised to the ring's clock edges); see README results |
| DR-10 fourth count at the chosen band | logic bench end-band and no-fit cases | not built yet (logic) |
| DR-11 iprop enters outside the bias amplifier's loop | benches/bias.sp: R_eff = dVbp/dIprop | R_eff 5.9 kOhm at vctrl 0.55 V tt, 9.6 kOhm ss, 3.5 kOhm ff (docs/notes/bias.md); the loop bench's proportional path works in the tt lock |

## Second reading of the plan (C)

| case | held for the plan? | test, run or rule | result now |
|---|---|---|---|
| C-1 fb count read before it is frozen, and stale when fb stops | held: in lock fb edges coincide with ref edges, so a read a fixed two ref cycles after the window closes can meet the counter's last edge; with fb at 35 MHz the last count comes up to 57 ns late; and a stopped fb leaves the last count in place | rule in docs/logic.md (cnt_done handshake into ref, count zero on a time-out of 8 cycles); pending `case_fb_count_done` | not built yet (logic) |
| C-2 a band chosen at one temperature must hold at the other | held for the plan's 10% overlap; this ring's bands are far wider (18-490% overlap over the window) | development deck at tt with the first band unit (3.8 um), band 3 held at vctrl 0.49 V: 0.906 GHz at -40 C, 1.170 GHz at 125 C; holding 1.0 GHz moved vctrl 0.47 -> 0.53 V, inside the tt window at both ends. Not rerun with the present 4.3 um unit | open, pending `case_band_hold`: no bench checks it at every corner yet |
| C-3 a valid M write while locked leaves lock high out of the window | held: the plan did not say a write restarts the search | rule in docs/logic.md (an M write clears lock, holds div_rst_n low, restarts preset and search); pending `case_m_write_restart` | not built yet (logic) |
