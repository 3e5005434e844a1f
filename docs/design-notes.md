# Design notes

One entry per design failure: what was seen (figure, corner), its cause, its fix, and the run that shows the
fix. All figures are schematic (xschem leaf cells with junction areas and estimated wire loads) unless an
entry says otherwise; entries from the landing that put the drawn vco in the PLL's benches on run its
extraction (the other blocks schematic), as they say. Each block's measured figures stay in docs/notes/BLOCK.md.

## Ring: delay_cell, cap_bank, vco and the ring bench
1. Band span short of DR-6. Seen: slow-to-fast ratio 2.8 at fixed vctrl asks for a 6.1x span with 1.0 GHz
   mid-window in a middle band; band 0 at mid-window (0.55 V, tt) runs at only 1.36 GHz, so a 6x bank would
   put 1.0 GHz in band 0-1 at the window's low end. Cause: the agreed load (12u/0.26u) gives I_D 0.24 mA at
   0.56 V against ~75 fF a node. Fix (partial): binary bank sized for coverage (3.0x span) and relying on
   each band's ~6x tuning; 1.0 GHz at tt sits in band 3 at 0.48 V, below mid-window. The full fix (loads
   at L = 0.13u or wider, with the bias replica and pump legs rescaled) is open, see below.
   Runs: development decks (corner ratio, bands 0/3/4/7 at 0.40/0.55/0.70 V at three corners).
2. First unit too small. Seen: unit 3u x 3u (13.5 fF) left the fast corner's band 7 at ~0.64 GHz at
   vctrl 0.65 V (target <= 0.52 GHz inside the window). Cause: the 2.8x corner ratio. Fix: unit 3.8u x 3.8u
   (21.7 fF); ff -40 C band 7 now 0.52 GHz at ~0.63 V and 0.33 GHz at 0.70 V (ring-only run above).
3. No usable window at most corners. Seen: the ring bench finds no vctrl where the integral pump's up and
   down currents match within 10 % and the proportional pump's within 5 %: at tt the integral pump's up
   current is 7.7-10 % below its down current over 0.44-0.70 V and the proportional pump's 7-11 % at every
   vctrl but near 0.30 V, so the window is empty at 27 C and -40 C and only ~50 mV wide at 125 C; rows
   ring_low, ring_high, band_overlap fail or are not measured. Cause: the cp cell's source/sink match, not
   the ring (the ring's own tests, tail saturation, swing and stage gain, hold over the whole 0.18-1.0 V
   sweep at tt: as written they bind nowhere, so the window is the pumps' alone).
   Fix: open, in cp; the deck prints the failing test on each side of the window to show which.
4. Bench: signoff voided a run on a failed meas. Seen: "the measure tb found nothing" at slow 125 C when a
   slow band gave fewer than 11 edges in the first try. Cause: the retry loop relied on a failing meas.
   Fix: count clk's rising edges after start-up with vector operations first; meas only with >= 12 edges.
   Run: signoff sim ring --corner slow (125 C) prints all band figures.
5. Bench: run time 5.5 min. Seen: the first version carried the previous (faster) point's period into the
   next run's step and stop time and retried with doubled time. Fix: estimate each point from the band
   grid already run, step at 1/(1.15 f_est)/50, then check >= 50 steps a measured cycle (rerun finer if
   not); npt = 2 for sign-off. Run: ring tt 125 C in ~150 s for 16 transient runs.
6. Bench stand-in (development only): the first behavioural bias amplifier had the wrong sign and drove
   vbn to hundreds of volts; found by printing vbn, fixed, then replaced by the bias cell as soon as it
   was netlisted. Nothing of it is in the project.
7. Off bank nodes floated (R-1). Seen: slow 125 C, band 0, vctrl 0.518 V: +0.38 % in 1.2 us, the off node's
   mean 0 -> +73 mV. Cause: with its bit low a cap's bottom node had only the off switch's drain junction,
   which conducts on each negative swing. Fix: a keeper a node (PMOS W=0.15u L=2u, gate on the bit) holds
   it at vdd. Run: development deck (vco + d2s + /2, vctrl held): 1.00916 -> 1.00915 GHz, 3.8 ppm/us, node
   mean 1.1233 -> 1.1233 V; planted back by tests/faults/bank_keeper_missing.patch (row drift).
8. Bench: the tail-saturation test read one point. Seen: window low end 0.468 V at tt -40 C, 0.357 V with
   the fix. Cause: a `save` of @device[vdss] is dropped at each `reset`, so the test used the scalar vdss of
   the sweep's last point (0.2 V) at every vctrl. Fix: save set again after each reset. Run: ring tt -40 C.
9. Window top unbounded once the pumps' +-20 % replaced the 10 %/5 % match (R-3). Seen: window to 1.0 V
   (the sweep's end, I_D 5 uA) at tt -40 C. Cause: no test binds at low current. Fix: the load PMOS's
   overdrive vgt >= 0.1 V (strong inversion, the symmetric load's square law): top 0.680 V at tt -40 C.
10. Preset at a fixed current missed the bracket (R-8). Seen: band 0 at the preset 1.001 GHz at slow -40 C
   and band 7 0.626 GHz at fast 125 C (Rset 16u, unit 4.3u). Cause: at a fixed I_D the ring still spreads
   1.96x over corners and temperature, and the bank spanned 3.1x. Fix: unit 5.4u (43.7 fF) and Rset 13u:
   1.139 GHz and 0.502 GHz. Run: development deck (vco, d2s, /2, vc_preset with 66 pF) at both corners.
11. Preset too slow and leaky (R-7). Seen: the divider preset took 0.94-1.35 us to 5 mV; the first replica
   preset (CMOS pass gate 12u) leaked 5.9 nA into vctrl at fast 125 C (~25 ps of static phase error at
   code 16). Cause: divider Thevenin 5.9 kOhm; the off pass gate's PMOS sat at Vgs ~ 0. Fix: replica at
   I_D (Thevenin ~0.5 kOhm), NMOS-only switch with x held at vdd when off: 0.14-0.59 us to 5 mV, leakage
   under 31 pA at every corner end. Run: benches/vc_preset.sp by hand at each corner (docs/notes/ring.md).
12. Bench: ops failed or took minutes. Seen: a third pump as a code probe made every op after a vctrl step
   fail (121-290 s, then "timestep too small"); without it the op was immediate; an op at 1.0 V from scratch
   failed at slow -40 C with the pumps on. Cause not isolated (inside the 6-bit cp or its holding source).
   Fix: no probe pump (the integral codes 16 and 40 stay unchecked); tran points change sources by alter
   with no reset (op from the last solution); dc sweeps start near 0.55 V, up to three starts. Run: ring slow.
   Slow -40 C still fails there (docs/notes/ring.md, open).
13. Bench: the other temperature end ran half at the wrong temperature. Seen: ring fast -40 C found no window
   at 125 C; its log shows one sweep at 125 C, the next at -40 C. Cause: a reset puts the temperature back to
   the netlist's, and the `if pass = 1` that sets it again ran in the dc plot, where `pass` does not exist.
   Fix: the bench's own plot selected after each reset. Run: ring fast 125 C and tt -40 C (this landing).
14. Bench: no operating point at slow -40 C. Seen: the deck's first op (pumps off, vctrl 0.55 V) and the dc
   sweep with the pumps sinking (vctrl 0.63 V, "timestep too small ... vctrl") fell through gmin and source
   stepping and failed, with and without the pumps in the deck (the sweep failed at 0.63 V on node b2 with
   them taken out); a 1 TOhm rshunt on every node or a .nodeset of vbn and vbp did not finish the op in 90 s
   (with the bias cell before its last change, the rshunt alone ran that sweep in 4 s). Cause: Newton ran
   out of iterations (ngspice's itl1 100, itl2 50) where the bias nears cut-off at the window's top; not a
   second solution: the same op converges at higher limits to the same vbn, vbp (0.4744, 0.5540 V) as the
   deck without pumps. Fix: .option itl1=1000 itl2=1000. Run: scratch op and sweep decks cut from the
   slow -40 C deck, then ring slow -40 C (window 0.333-0.569 V).
15. Bench: 15.8 min a run. Seen: 24 transient points at -40 C took 8 min (ring tt -40 C, ~20 s each, ~1000-1180
   time steps a point, no reruns), the drift part one more 1 us run. Fix (part): the drift part moved to
   benches/drift.sp (9.1 min for ring tt -40 C, from a deck with a 1 TOhm rshunt in place of the itl limits,
   its pass 2 stopped by an empty 125 C window). Tried and taken back:
   run length in periods of 1 / estimate (10.5 after start-up) in place of 1 / (0.8 x estimate): 820-900
   steps a point, but the first point of each band >= 1 (estimate 0.85x the band before's, ~1.2x high) and
   band 0's preset point (0.45x the low end's, 0.83x low: under 50 steps a cycle) each ran twice (1694
   steps the rerun), so the run grew slower (ring tt and slow, this landing). Open: < 10 min with pass 2.

16. Bench: no ring figures at slow -40 C in a landing's CI run. Seen: the transient at band 7, vctrl 0.569 V
   (the window's top, 52 MHz) aborted at 156.3 ns with "Timestep too small ... trouble with node vctrl",
   five times over at the same instant (the deck's reruns keep the step and lengthen the run), so the deck
   printed no f_lowest, f_highest, overlap_min or preset_bracket there and rows ring_low, ring_high,
   band_overlap and preset_bracket had no figure (the other five runs printed them, all met). Rerunning that
   run's own deck by hand reproduced it to the digit; with `itl4=100` or with a reset (an operating point
   from scratch) before each band it failed the same way, so the operating point's history, the first
   guess, was not the cause; a scratch deck at the same point with vctrl rounded to six digits ran. The
   failed transient, written out at that point: d2s's output clk alternated +-7 to +-18 mV from step to step
   since its last falling edge, and the divider's inner nodes with it, at the run's 367 ps step; the abort
   came as d2s's inner node began its next edge. Cause: trapezoidal ringing on nodes whose edges are ~12x
   shorter than the step (clk 80-20 %: 26 ps rising, 31 ps falling at slow -40 C, scratch deck at 2 ps
   steps); which point it stops at turns on the last digits of vctrl and step. Fix: the ring bench's step at
   most 100 ps (50 a cycle above ~175 MHz as before); it costs the slowest points up to ~3.7x their steps.
   Tried and not taken: ngspice's `xmu=0.45` (damped trapezoidal rule) and `method=gear` at 50 steps a cycle
   put a point's frequency +0.36 % and -0.32 % from the converged value (band 0, 0.431 V, slow -40 C:
   1.14451 GHz by the trapezoidal rule at 400 steps a cycle, gear at 400 within 4e-5), where the trapezoidal
   rule at 50 steps is -0.08 %. Run: `signoff sim signoff/pll.toml ring --corner slow` (schematic,
   2026-12-22): both ends ran whole, -40 C band 7 at the window's top 0.0524 GHz; the points under 175 MHz
   moved +0.08 to +0.2 % from the CI run's (finer steps); rows ring_low, ring_high, band_overlap and
   preset_bracket met (14.3 % at -40 C, 30.4 % at 125 C); 19.7 minutes for the two runs side by side.

17. Bench: a point's frequency 3.3 % low. Seen: ring tt -40 C, band 3 at the window's top (0.679163 V) 0.106454
   GHz, 0.109057 in the record of 641ae2e, 0.110105 from ring_hold's fresh op; the transient itself ran 0.1100-
   0.1102 GHz in every 4-period window after the first (scratch deck cut from the run). Cause: `meas ... rise=1
   td=tset` returned 47.30 ns for a tset of 48.51 ns, whose next rising crossing came 31 ps later (48.54 ns);
   on a clean pulse it skipped an edge when tset fell inside its ramp. Fix: the rises before tset are counted
   from the waveform and the meas asks rise = that + 1 and + 5, no td (benches/ring.sp and ring_hold.sp, pick
   start_edges, tested); the same point then 0.110105 GHz. Run: scratch decks, tt -40 C, 2026-12-24.
18. Bench: the window's dc sweep at slow -40 C failed once the deck's devices were reordered. Seen: the sweep
   with the pumps sourcing, from 0.55 V up, "Timestep too small; vc = 0.63: trouble with node vctrl"; the
   deck's second start measured the window, but the error voids the run. Cause: the Newton path of that
   sweep turns on the matrix's order (ring 14: the point needs itl2 1000 at all); the first split of the deck
   put the sources and pumps in another order. Fix: with act = 1 benches/ring_window.inc keeps the old deck's
   device order; the run then converged at the first start. Open: the deck's three starts cannot save a run
   under signoff. Run: signoff sim signoff/pll.toml ring --corner slow, 2026-12-23.

## Replica bias

1. A single-stage amplifier cannot drive vbn over the window.
   Seen: the replica solved at tt for vrep = vctrl needs vbn from 0.56 V (vctrl 0.40) down to 0.29 V (vctrl
   0.80). A 5-transistor NMOS-pair amplifier with its output on vbn cannot pull its output below its own
   common-source node (vctrl - Vgs ~ 0.45 V at vctrl 0.8); a PMOS pair runs out of headroom above vctrl 0.6 V.
   Cause: the input common mode (vctrl) and the output range (vbn) overlap at both window ends.
   Fix: two stages: NMOS pair (tail at vbn) with a PMOS mirror, then MA6 into the diode MA7, which makes vbn a
   low-impedance node (1/gm) and leaves the amplifier output ax near vdd - Vsg. Run: benches/bias.sp window
   sweep, vrep_err_mv within 8.3 mV at 0.40 V and 1.7 mV at 0.55 V (tt).

2. vbp sat 18 mV above vctrl (26 mV at vctrl 0.40), tt.
   Seen: vbp_err_mv in the window sweep with the Vbp half-replica at exactly 1/12 (tail 2u, loads 1u).
   Cause: the 1u load PMOS and 2u tail do not carry the ring's current density (narrow-width shift against
   the 3u fingers of the ring).
   Fix: MP1 2.2u (I_D/11): vbp - vctrl 3.9 mV at 0.55 V (7.2 mV at 0.40), tt; 3.8 mV ss, 4.3 mV ff at 0.55 V.
   Run: benches/bias.sp (2.0u / 2.2u / 2.4u gave +18 / +3.9 / -9.5 mV at 0.55 V).

3. No start-up: the bias rests at vbn ~ 0.
   Seen: without MS3, all nodes from 0 and a 100 ns supply ramp, vbn is 0.15 V at 600 ns (0.463 V with it).
   Cause: with vbn = 0 the amplifier's tail MA1 is off, ax floats high and MA6 stays off.
   Fix: MS1 (0.15u/10u, always on) and MS2 (sense at vbn) make sx; MS3 pulls ax low while vbn is low. sx sits
   at 1 mV in operation (MS3 off). Run: benches/bias.sp start-up: vbn within 2% at 111 ns tt, 237 ns ss,
   99 ns ff (ramp included).

4. Compensation 0.5 pF left too little phase margin.
   Seen: loop gain with CC 0.5 pF: PM 54 deg at tt mid-window; ff is worse than tt by ~10 deg.
   Cause: the vbn pole (1/gm of MA7 against the ring's three tails) sits at a few x the UGF.
   Fix: CC 0.67 pF (21.2u x 21.2u): PM 62 deg tt, 51 deg ff, 70 deg ss at vctrl 0.55 V (>= 51 deg over
   0.40-0.75 V at every corner). Run: loop-gain copy described above.

5. The bias's own noise set rj (35.5 ps at tt, bias 34.6 ps; estimate from simulated device noise).
   Seen: ngspice per-device totals of the bias deck of benches/noise.py, weighted by the loop's |1 - H|^2
   (tt, band 1, 0.5132 V): MR1 15.9, MR4 15.0, MR3 14.8, MP1 9.9, MP3 9.8, MP4 9.8, MA5 8.1, MA4 7.2 ps,
   flicker most of each (MR1: 88 % of its power); 62 % of the bias's jitter power lies below 1 MHz, 34 %
   below 500 kHz.
   Cause: the replica (1/4 of a ring half-cell) and the Vbp half-replica (1/12) put their gate-referred
   flicker on all three tails and loads at once; the ring moves +5 GHz/V on vbn, and near the loop's
   bandwidth |1 - H| takes little away. Fix: replica m=8 (2x a ring half-cell, same L and fingers, so it
   still matches), Vbp half-replica m=8 with R_eff restored by a kit resistor RH in series (entry 7), the
   amplifier's pair 16u/1u, mirror 8u/1u and its tail MA1 and vbn diode MA7 doubled (I_D/6), CC 2.5 pF
   (entry 8). Run: `python3 benches/noise.py` standalone at tt with the model bench's tt cells, lock point
   and loop, only the bias swapped: rj 15.5 ps, bias 13.3 ps; at slow (a development model-bench loop,
   band 1, 0.4172 V) 14.6 ps, bias 12.3, against 31.5 and 30.5 for the first cut in the same run
   (docs/notes/bias.md). Still over the row (open): what is left is spread evenly over replica,
   half-replica and amplifier. Bias current 2.9 I_D (0.96 mW at tt 0.55 V, from 0.15 mW).

6. An RC filter on vbn added noise. Seen: rhigh 0.5u x 20u (~54 kOhm) and cap_cmim 40u x 40u (~2.4 pF, pole
   ~1.2 MHz) between the bias loop's vbn and the ring's: bias 38.9 ps against 34.5 ps without it (scratch
   copy of the bias deck, tt), the resistor alone 26.6 ps. Cause: its 4kTR (~30 nV/rtHz) is as large as the
   bias's own noise near the loop bandwidth; a pole low enough to matter (most of the power is below 1 MHz)
   needs R under ~5 kOhm and so C near 100 pF, and it sits in the integral path (vctrl reaches the ring only
   through vbn) near the loop's zero (257 kHz at tt). Fix: dropped; device area instead (entry 5).

7. A larger Vbp half-replica at longer L lost the tracking. Seen: loads 2u/0.52u with MP1 2.55u/0.52u (4x
   the area at the same W/L): vbp - vctrl +23 to -18 mV over 0.36-0.78 V at tt (+30 to -19 at
   slow), against +9.6 to +3.2 mV for the matched cut. Cause: the loads no longer share the ring loads'
   L = 0.26u, so their V-I differs from the ring's over the window. Fix: keep the ring's geometry and copy it
   8 times (m=8): its 1/gm falls to R_h ~ 0.65 kOhm and RH (rppd 1u x 17.2u) makes up R_eff; the noise
   current of MP1, MP3, MP4 then lands on R_h alone. vbp - vctrl 3.3 to 5.5 mV over 0.40-0.75 V at tt.
   Run: scratch tracking sweep, then benches/bias.sp at tt, ss, ff.

8. The 8x replica on vbn cost phase margin. Seen: bias loop with CC 0.67 pF: PM 46 deg at tt 0.51 V; with
   the pair 16u/1u and mirror 4u/2u, 39 deg; with the mirror 8u/2u and CC 1.5 pF, 37 deg at ff 0.6 V; with
   the mirror 4u/1u and CC 1.5 pF, 50 deg at ff 0.51-0.60 V and a 4.9 dB peak of vctrl -> vbn at 56 MHz
   (first cut 1.6 dB), close to the reference's 50 MHz; with the amplifier at I_D/6 (entry 5) and CC 2.0 pF,
   56 deg and 4.1 dB at ff. Cause: MR1 m=8 puts 8x the replica's gate load on vbn (the pole past the UGF),
   and a long, wide mirror puts the am pole near the UGF. Fix: mirror at L = 1u, CC 2.5 pF (41u x 41u):
   PM 69 deg tt, 75 deg ss, 64 deg ff at 0.51 V, >= 62 deg over 0.36-0.75 V at every corner;
   peak 0.5 dB tt, 2.9 dB ff. Run: loop-gain copy and benches/bias.sp (docs/notes/bias.md).

9. The amplifier's tail left saturation at the bottom of the lock range. Seen: slow 0.40 V, MA1 vds - vdsat
   -105 mV (-40 C), -120 mV (125 C); the range reaches 0.274 V. Cause: an NMOS pair needs vctrl > Vgs + MA1's
   vdsat, and MA1's vdsat follows vbn. Fix: PMOS pair (96u/1u, n-well on its source), tail MA1 on ay with
   MA10/MA11, NMOS mirror, RZ with CC. Run: benches/bias.sp, every corner at both temperature ends: worst
   +11 mV (MA1, slow 125 C, 0.669 V).

10. rj at slow 12.19 ps, over 12 (estimate from simulated device noise). Seen: bench model on the drawn vco
   extracted, bias 9.07 ps (RH's 4kT R on vbp 4.66), ring 7.9. Cause: slow locks 1.0 GHz in band 0 at the
   lowest I_D: the proportional current and bw_n20 (2.65 MHz) are lowest; a global 63 broke bw at tt and fast.
   Fix: the logic's pcode by band, 63 in band 0 (PCODE_B0), 58 elsewhere: 11.70 ps at slow, tt and fast
   unchanged (docs/notes/bias.md). Run: bench model at every corner, 2026-12-23.

## Charge pump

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

7. Dump buffer off by -29 mV at slow 0.64 V (I_D 67 uA) and +30 mV at 0.42 V (I_D 0.5 mA); pfdcp's charge at
   slow 0.64 V stopped following dt. Cause: o1 (a Vgs) falls with I_D as out rises, so the NMOS pair's output
   device went into triode at the window's top (tt: o1 0.40 V, tail 0.38 V) and the PMOS pair's at the
   bottom (slow: o1 0.77 V, tail 0.80 V); MBO 2u moved the fault to the top (-76 mV). Fix: pairs at W/L 1/4 (N),
   1/2 (P), same areas, MBO 1.2u. Runs: scratch op/AC decks of the cell, I_D 67-700 uA, 3 corners; pfdcp.

8. The pfdcp search first read a charge 9 ps off.
   Seen: the net charge a cycle at the same point read -0.144 fC with a 50 ps largest time step and +0.003
   fC with 10 ps (5 ps: +0.003, 20 ps: +0.006). Cause: a ~165 ps reset pulse sampled by a few steps; the
   error is in the transient itself, not in the integral. Fix: largest step 10 ps in benches/pfdcp.sp.
   Run: scratch decks of benches/pfdcp.sp at one point (tt, 0.55 V, dt -11.7 ps).

9. Static phase error 94.6 ps at the slow corner's window top (open). Seen: pfdcp slow, 0.64 V: I_D 67 uA,
   so I1 = 40 I_D/1024 = 2.6 uA, and -0.29 fC a cycle at zero error (tt 14.6 ps, fast 9.6 ps). Cause, from
   scratch decks at that bias: ~57 % the dump buffer's -10 mV there, the rest the down side's larger charge a
   pulse (0.49 against 0.42 fC with the dump forced to out). Fix: not done (notes/cp.md lists the ways on).
   Run: signoff sim signoff/pll.toml pfdcp --corner slow.

10. The unit ran 7-46 % above I_D/1024 against the ring's own I_D. Seen: with I_D as the ring bench takes it
   (supply of a probe stage at the ring's levels), codes 6..35 and 58 over each corner's window: +7.4..+17.6 %
   at -40 C, +16.9..+45.6 % at 125 C (fast 125 C, code 6 sourcing, the worst). Causes (scratch op decks):
   MNR's drain at gp (0.7-1.0 V) against the tail's 0.22-0.50 V, so the short-L lv NMOS's DIBL ran the copy
   high; MNR's one 1.5u finger carries 0.66-0.95 of the tail's current a micron (the tail's fingers are 3u:
   narrow-width effect), which hid part of the first by an amount that moves with corner and temperature.
   Fix: MNR one 3u finger (1/8, MPD 128 units), its drain held within -0.03..+0.06 V of the tail by the
   cascode MNK 0.4u/0.13u with its gate at vdd. Run: scratch deck with the real vco, the ring bench's probe
   and 31 pumps, tt/ss/ff at -40, 27 (tt) and 125 C: -3.9..+13.3 % (table in notes/cp.md); ring bench part 1
   at slow (scratch output): windows 0.334..0.569 V at -40 C and 0.374..0.669 V at 125 C (empty before).
11. A first cascode (MNK 0.75u on the 1.5u MNR) met +-20 % by a cancellation. Seen: -15.5..-6.2 % at slow
   -40 C, +1.5..+15.5 % at fast 125 C. Cause: with DIBL removed, MNR's narrow-width deficit (item 10) was
   left alone and grows at ss -40 C (gr there was 0.12 V above the tail). Fix: item 10's 3u finger; MNK
   narrowed to 0.4u (~4x the pair's current density) so that gr sits at the tail's level: with the 3u MNR a
   1.5u MNK (the pair's density) read +8.4..+23.6 %. Run: same scratch deck, codes 6/16/35, ss -40 C, ff
   125 C (and ss 125 C, tt 27 C for the 1.5u MNK).
12. Off code switches leaked +20 % onto code 6 at fast 125 C. Seen: sourcing excess ~0.5 uA, nearly the same
   at codes 6, 16, 35; a fit over codes gives 8.9 nA a switch that is off. Cause: MPW 1u/0.13u, gate at vdd,
   source at vdd, leaks 9.1 nA at ff 125 C. Fix: MPW 0.5u/0.5u (0.84 nA); the NMOS switches stay 0.5u/0.13u
   (2.0 nA; 0.3u and 0.5u leak more in this kit). Run: scratch op deck of single devices, then the deck of
   item 10.

## PFD and vc_preset

PFD-1 Reset delay too short, runt output pulse.
- Seen: first cut (NAND2 + 3 inverters in the reset path, no wire loads), tt, 0.5 ns error: the lagging
  output `up` peaked at 0.71 V and was 75 ps wide; the pumps would not switch fully (dead zone).
- Cause: the reset path (NAND4 + 4 stages) was barely longer than the path to the output, so reset
  arrived before the output had risen.
- Fix: a longer reset path (later retuned, PFD-2, PFD-3). Shown by: `benches/pfd.sp`, hold and width rows.

PFD-2 Overlap moved 166 -> 216 ps when the floorplan wire loads went in.
- Seen: tt, 0 error, after adding `cparasitic` on ar/br/af/bf/rs/rstd/ub/db (1.7 to 4.2 fF each).
- Cause: the delay was tuned on a bare netlist; the wire loads slow the NAND4 and the chain.
- Fix: chain retuned with the wire loads in place (tuning table in the schematic's text).

PFD-3 Transfer not linear near zero; outputs not full swing.
- Seen: tt, `updn_net_ps` vs `dt`: gain 1.25 between -200 and +200 ps, 58 ps worst error over +-2 ns;
  the lagging side's short pulse 115 ps when fb leads, 156 ps when ref leads, 169 ps at zero error;
  the output gate node `ub` fell only to 0.25 V before the reset pulled it back, so `up` peaked at 0.83 V.
- Cause: the NAND3 output gate drove the inverter, the pass gate and (through it) the inv_2 input plus
  wire, so its falling edge took ~150 ps and the short pulses were runts whose width depended on the
  state; in the NAND4 the edge input af sat low in the stack, so a late fb discharged two more internal
  nodes than a late ref.
- Fix: one inv_1 (xpr, xpf) buffers the NAND3 before the two matched paths; NAND4 inputs ordered
  ar, af (edges) on top, br, bf (already high) below; reset chain cut to xd1 + one inv_2 to keep ~165 ps.
- Shown by: `benches/pfd.sp` tt: gain 1.12, worst error 25 ps, every pulse full swing (peak 1.23 V).

PFD-4 up/up_b crossing off mid-swing.
- Seen: tt, crossings at 0.66 V (up rising) and 0.68 V (up falling) with a 0.74u/0.8u pass gate.
- Cause: the pass gate's PMOS carries the rising edge and its NMOS the falling edge; both were the wrong
  size relative to the inv_1 they stand in for.
- Fix: Mtp 1.2u, Mtn 0.5u. Shown by: `benches/pfd.sp` tt: 0.598 V and 0.608 V.

PRE-1 Preset pull-in slower than the 1 us preset slot.
- Seen: tt, 30 pF C1, pass gate 1u/0.13u: within 5 mV of 0.55 V after 1.29 us (from 0 V) and 1.61 us
  (from vdd).
- Cause: the pass gate's on resistance (~2-3 kOhm at Vgs 0.65 V) added to the divider's Thevenin 5.9 kOhm.
- Fix (partial): pass gate 4u/0.13u (leakage stays ~1 pA at tt): 0.94 us / 1.05 us at tt. What is left
  is the divider itself: a passive divider at 50 uA has R_th <= (R_top + R_bot)/4 = 6 kOhm, tau >= 180 ns.
  Open: see below.

Bench notes (ngspice 45): `.if` does not select a `.lib` section (the corner lines are edited instead);
vectors do not survive across `tran` plots in a loop, so `benches/pfd.sp` carries results in shell
variables.

## Divider: d2s, tspc_div2, counter
- **d2s duty off-centre.** Seen: with the first inverter PMOS M6 at 2u, clk duty 48.7 % at 1 GHz tt and
  45.7 % at 1.4 GHz ss (first-cut deck, raw subcircuit, ideal 100 fF). Widening M6 made it worse (2.5u:
  47.7 %, 3u: 46.8 % at tt). Cause: a wider PMOS raises the inverter's threshold, and the rising slew of
  node a crosses a higher threshold later, which delays the rising clk edge. Fix: M6 = 1.75u (1.5u gave
  50.9 % tt, 49.5 % ss 1.4 GHz). Shown by: benches/divider.sp clk_duty 49.6 % at 1 GHz tt.
- **Corner selection by `.if` does not work.** Seen: a deck with `.if (corner == n)` around the three
  `.lib cornerMOSlv.lib mos_xx` lines gave the same drain current for every n. Cause: ngspice reads `.lib`
  before it evaluates `.if`. Fix: the bench holds the tt lines; slow and fast are the same deck with the
  three `.lib` lines, `vdd_v` and `.temp` edited (header of benches/divider.sp).
- **d2s tail at I_D/2 skewed the duty (R-7 rework).** Seen: tail 12u from vbn with a 4u pair: clk duty
  52.4-56.7 % over the window in band 0 at tt (scratch deck, ring + d2s + /2 + 100 fF). Cause: node a's
  slew (I_tail / C_a) against the ring's own: at half the ring's current the mirror's slow turn-off took a
  larger share of the period. Fix: tail 24u, a 1:1 copy of the ring's tail (I_D), pair 6u, mirror 4u:
  49.5-52.8 % (1.5u first-inverter NMOS; 52.5-54.5 % with the final 2u, next entry). Run: scratch d2s
  sweep at tt, vctrl 0.47/0.6 V, band 0.
- **d2s could not swing its load at the ring's top speed.** Seen: tt, band 0, vctrl 0.1 V (3.7 GHz):
  node a and b swing rail to rail, but clk only 0.04-0.74 V, so tspc_div2 stopped (q one edge in 9 ns).
  Cause: the 6u/3u driver into 100 fF + the /2 has a ~60 ps time constant against a 135 ps half period,
  and the mirror's duty falls to 25-39 % at that current. Fix: driver 12u/6u, first inverter 3u/2u
  (1.5u still left clk at 0.91 V at slow, 2.6 GHz): clk 0.00-1.14 V at tt 0.1 V, duty 49 %; in the
  window 52.5-54.5 %. Run: scratch d2s sweeps (tt 0.1-0.6 V, slow at the pump's floor), divider bench.
- **Chain stopped short of the ring's top speed (R-6).** Seen: divider bench at tt (ring band 0 at the
  pump's floor, 3.69 GHz): one fb edge in the whole run at M = 6 and 10; forced-vctrl copies counted right
  at 2.5 GHz (0.40 V) and not at 2.94 GHz (0.35 V). Cause: the first counter alone stops between 1.2 and
  1.4 GHz at tt (its path c -> nor3 -> mux2 -> D), below the 1.85 GHz it needs; the d2s and /2 of that
  run were short too (entries beside this one), so the point of failure was not isolated. Fix: counter
  rebuilt as a five-flop Johnson ring with one a221oi of feedback (M = 6..10) and a local buf_4 clock; it
  counts alone to 3.0 GHz at ff -40 C (30 ps-edge source). Run: divider bench, tt, slow, fast.
- **tspc_div2's q stayed high 79 % of the time at 2.7 GHz.** Seen: fast -40 C, vctrl 0.1 V: the
  counter's clock high 79 % (flops stuck after one shift; the counter alone counts right to 3.0 GHz at
  ff -40 C from a 30 ps-edge source). Cause: n3 rose slowly through the 1u M15, and the 1u M19 pulled
  q down weakly. Fix: M15 and M19 2u: duty 50.1 %. Run: scratch deck, then the divider bench at fast.
- **Bench: ngspice's control language ate two names.** Seen: "RHS ne + 3 + 1 - nfb invalid" and
  "&tstep: no such variable" in the first divider bench runs. Cause: `ne` is the not-equal operator, and
  `destroy all` drops the vectors made while a tran plot is current. Fix: other names; results carried
  in shell variables (`set x = "$&vec"`). Run: divider bench tt.

## Loop model and the behavioural loop

- Bandwidth below the plan's centre. Seen: -3 dB 1.95 MHz at N = 20, tt (loop.py, first-cut constants),
  against 2.5 MHz; the deck's fit gives 1.87 MHz. Cause: |K_V| I2 R_eff / N gives a crossover of f_ref/34,
  not f_ref/30, and with zeta 1.5 the -3 dB point sits only 1.35 x above it. Fix (open): raise
  |K_V| I2 R_eff to 2.25e8 rad/s (R_eff 7.5 kOhm, or a larger pump unit), with C1 28.4 pF and C2 0.97 pF;
  the code cannot, it is at 15. Run: the R_eff sweep in this note's table of figures (loop.summary).
- N = 12 over the bandwidth row if K_V does not follow the band. Seen: -3 dB 3.69 MHz (> 3.5 MHz) at N = 12
  with K_V = -1.0 GHz/V and the N = 20 codes (loop.py; deck settles 0.24 us against 0.36). Cause: the
  crossover scales with K_V / N. Fix: the band search puts N = 12 in a slower band where K_V ~ 0.6 GHz/V
  (K_V/N constant, loop unchanged: 1.95 MHz), and the pump code follows N and band (DR-3). Run:
  `python3 dev/settle.py --param nfb=12 --param kv=-0.6e9` against `--param nfb=12`. Open until the ring
  bench measures K_V per band.
- Deck slips (tool, not design): a `.spiceinit` with the environment's PDK=sky130A loaded missing OSDI
  files (the deck has no kit devices, so none is used); XSPICE delays below 1 ps are refused (1 ps used);
  `{param}` is not expanded in a control-block `tran` (the `.tran` line sits in the netlist). Each was seen
  in the first runs of dev/loop_behavioural.sp and fixed there.
- Characterisation's ring runs did not converge. Seen: "singular matrix: check node vss", then "timestep too
  small ... node vctrl", in every ring run once C2 was added (tt). Cause: C2's line was copied from
  spice/pll.spice with its subcircuit node vss, which is no node of the bench, so C2's bottom floated. Fix:
  benches/charz.py maps vss to the bench's ground. Run: bench model at tt (charz ring runs).
- Characterisation window up to 0.84 V. Seen: with the plan's tests alone (tail, swing, each pump within
  +-20 % of code x I_D/1024, up/down x t_reset) the window reached 0.84 V at tt, where band 3 runs at 34 MHz
  and the band table took minutes. Cause: every pump tracks I_D, so a test relative to I_D does not bind.
  Fix: the ring bench's own pump tests (up/down within 10 % and 5 %) and the replica's tracking added: tt
  0.36-0.76 V. Run: bench model tt (char_window_lo_v, char_window_hi_v).
- No window at the slow corner. Seen: bench model at slow stopped with "dc: no usable window": the pumps
  deliver 16-24 % (code 1: 39 %) above code x I_D/1024 at every vctrl. Cause: cp's current ratio to the
  ring's tail, not isolated here. Fix: the test is printed (char_pump_vs_nominal_worst_pct), not applied;
  the pump's ratio is open for cp (docs/notes/model.md). Run: bench model slow.
- Lock point off its target. Seen: the N = 20 lock point ran at 1.0187 GHz at tt (one secant step, not
  re-run when within 10 mV); with a 1 % check on the +-3 uA runs' mean, slow (1.7 %) and fast (1.1 %) stopped.
  Cause: one unchecked secant step on a curved tuning curve. Fix: secant steps, each checked by a run, to
  within 0.3 % (tt 1.00004 GHz, slow 1.00002 GHz). Run: bench model tt and slow (fit_n20_f_ghz).
- Proportional path weaker, and more spread over corners, than the loop constants assume. Seen (bench model,
  1.0 GHz lock point, dF / d mean vbp with -+3 uA into iprop, vbn held): K_VP / K_V = 0.30 fast, 0.38 tt,
  0.57 slow, against 0.64 inferred from a loop transient (Loop integration, below); at pcode 48 fast peaks
  1.74-1.88 dB (zeta 0.81-0.85). Cause: with vbn held only the loads move; vctrl moves the tail current too.
  Fix: open; loop.py finds no C1 and codes that hold 2.5 MHz at every corner (docs/notes/model.md).

## Loop integration (spice/pll.spice, benches/loop.py, benches/ring.sp)

- Ring gain five times the first cut. Seen: the loop bench's characterisation at tt, band 3, gives
  K_V = -4.6 GHz/V at 1.0 GHz (vctrl 0.48 V), against the -1.0 GHz/V the first loop constants assumed.
  Cause: the self-biased stage's frequency goes as (V_sw - V_t)^2 / V_sw with V_sw = VDD - vctrl, so at this
  overdrive d(ln f)/dV ~ 4.9 /V; the band bank sets the band, not the slope. Fix: the proportional code
  from 15 to 12 and the integral code from 4 to 1, with C1 44 pF and C2 1.2 pF kept (model/loop.py with the
  measured K_V). Run: loop bench tt (char_*, kv_ghz_per_v).
- Proportional path weaker than K_V says. Seen: loop bench tt with codes 6 (proportional) and 1
  (integral): the 1 ns step fell to zero in 0.3 us, overshot to -229 ps and decayed with a ~0.6 us tail;
  after 1.2 us the error still moved 6.5 ps a cycle (lock criterion: under 5), so no lock.
  Cause: the proportional pulse moves vbp with vbn held, whose frequency gain K_VP is about 0.64 K_V;
  model/loop.py with K_VP = 0.64 K_V reproduces the run (crossover 0.98 MHz, zeta 1.06). Fix: proportional
  code 12 (crossover ~1.9 MHz, zeta ~2.1, -3 dB ~2.55 MHz by loop.py). Run: loop bench tt (README results).
- Phase error set by the release came out 0.23 ns, not 1 ns. Seen: first loop bench run, tt:
  initial_phase_error_ns = 0.227 after moving div_rst_n's release to put the first fb edge 1 ns after
  its reference edge. Cause: the counter's first fb edge follows the first clock edge after release, so
  moving the release moves the edge in whole clock periods (and the reset is asynchronous to the clock).
  Fix: the release stays where the open-loop phase run had it, and the reference is moved instead: its
  buffered edge is put 1 ns before the first fb edge the phase run measured. Run: loop bench tt,
  initial_phase_error_ns = 0.9993.
- First loop run too long for CI. Seen: 31.5 min for the first tt run (1.73 us closed loop, 87,525 time
  steps at 18.6 ms a step, 579 MOS); the counter alone is 262 of them. Cause: PSP devices cost ~7 us each
  per Newton iteration, ~3.8 iterations a step, with 50 steps a 1 GHz cycle. Fix: the closed-loop run was
  cut to 1.2 us once the loop settled in ~0.7 us, the characterisation runs to 50 ns, the phase run to
  25 ns after release; a counter of fewer transistors was studied and not found below ~175 (docs/notes/div.md).
  Run: loop bench tt, lock_run_wall_s and bench_wall_s.
- Ring bench's window empty in a first cut. Seen: the ring bench found no control window where the pumps
  match at tt -40 C (ring notes, failure 3). Cause: the pumps were measured at codes 4 and 15 with an early
  pump netlist. Fix: the bench holds the pumps at the codes in use (integral 1, proportional 12) with the
  final pump (cascoded sink legs); at tt the window is 0.23-0.62 V (-40 C) and 0.32-0.67 V (125 C).
  Run: signoff sim signoff/pll.toml ring --corner tt.
- Slow corner's operating point did not converge at -40 C. Seen: ring bench, slow at -40 C: "Transient op
  failed, timestep too small ... trouble with node vctrl", first in the dc sweep from 0.2 V with the
  integral pump sinking, then in every transient with the ring's outputs held apart by .ic. Cause: the
  operating point from the sweep's low end, and the .ic forcing outp and outn 0.57 V apart. Fix: both dc
  sweeps run from 1.0 V down; the ring is started by a 100 uA, 200 ps charge kick into outp (a bench
  stimulus standing in for the noise that starts a ring) in place of the .ic. Run: signoff sim ring --corner
  slow (docs/runs/ring_tt.txt, ring_slow.txt, ring_fast.txt).
- Slowest band too fast at the fast corner, 125 C. Seen: ring bench, fast, 125 C, with the sweeps run from
  1.0 V down and the pumps at codes 1 and 12: window 0.568-0.679 V, band 7 at its slow end 0.633 GHz
  (ring_low: at most 0.6). Cause: the window's top is set by the proportional pump's up/down match (5%),
  lower than the 0.70 V the 3.8 um unit was sized against. Fix: band capacitor unit 3.8 um -> 4.3 um square
  (21.7 -> 27.7 fF); band 7 now 0.532 GHz there, band 0 unchanged. Run: make ring-corners
  (docs/runs/ring_fast.txt).
- Lock point below the usable window. Seen: ring bench at tt with the sweeps from 1.0 V down: the window's
  low end is 0.468 V at -40 C and 0.528 V at 125 C, set by the tail's saturation in the probe stage, while the
  first lock runs put 1.0 GHz in band 3 at vctrl 0.48 V. Cause: band 3 was chosen from the tuning curves
  before the window was known; the earlier sweep from 0.2 V up had reported the window down to 0.23 V (a
  different operating point of the probe stage, from the sweep's hard first point). Fix: the loop bench
  chooses the preset band whose ring runs nearest 1.0 GHz at a set control voltage, first 0.56 V (mid-window
  at each loop corner at its own temperature: slow 125 C 0.499-0.650 V, fast -40 C 0.497-0.629 V, tt 27 C
  0.478-0.639 V by the tuning run), then 0.50 V (the entry below): the lock point then sits in the window's
  lower part, at its edge at slow and fast. Run: loop bench tt (preset_band, v_preset_v).
- Slow corner's top band short of the plan's target. Seen: ring bench, slow, 125 C: f_highest 1.098 GHz
  against the plan's design target of 1.15 GHz (the row's limit is 1.0 GHz, met). Cause: the window's low end
  at slow 125 C is 0.499 V (tail saturation), where band 0 runs 1.10 GHz. Fix: open; a faster load or a
  tail with more headroom (wider, same length) would raise it; margin to the row is 10%.
- Error held ~150 ps below zero at the mid-window lock point. Seen: loop bench tt with the preset at band 1,
  vctrl 0.541 V (codes 12 and 1, C1 44 pF): the 1 ns step crossed zero at 0.2 us and stayed between -137 and
  -159 ps from 0.5 us to the run's end at 1.2 us; the last 20 cycles' largest error was 156 ps (bound 150),
  so no lock. model/loop.py at this point predicts an undershoot of only -34 ps. Cause, from the trace: vctrl
  kept rising at ~0.19 mV/us, which is the integral pump correcting a steady -140 ps, so an offset of about
  0.15 fC a cycle (~7 nA on vctrl) acts on the 1.1 uA integral current; the open-loop runs show no leak on
  vctrl with the pumps off (0.1 uV over 65 ns), so it comes with the pumps switching (charge injection or
  the pulses' width mismatch at the PFD's ~165 ps reset pulse). Not isolated further: bench `pfdcp` (spe),
  not built yet, is where it will be measured. First fix tried: the integral code 1 -> 2 (the offset in time
  scales as 1/I1) with C1 66 pF; the ring bench then found no window at the fast corner and at tt -40 C (the
  integral pump's up/down match at code 2 stays above 10% wherever the other tests pass: least 1.7% and
  0.4% at points where the tail or the proportional pump fails), so code 2 was dropped. Fix: integral code 1,
  C1 66 pF (zeta ~2.9, model undershoot -27 ps), and the preset band chosen for 1.0 GHz at vctrl 0.50 V in
  place of 0.56 V, where I_D and so the integral current are ~25% larger; the earlier run at 0.48 V had
  locked with a 72 ps largest error. The offset itself stays open for bench pfdcp. Run: loop bench tt after
  the change (README results); the ring bench with code 2: make ring-corners of this change (not kept).
- The loop did not lock at the slow corner. Seen: the loop bench at slow (ss, 1.14 V, 125 C; a development
  run of its script, then CI's `signoff run` with the same figures), preset band 0 at vctrl 0.518 V: the 1 ns
  step crosses zero at 0.2 us, then the error drifts on to -273 ps at 1.2 us, still moving ~1 ps a cycle; tt
  settled at -78 ps and fast at about -53 ps. Cause (corrected; this entry first blamed a charge offset of
  the pumps, which was not measured): the band bank's off capacitors floated, and their bottom nodes charged
  through the switches' drain junctions on each negative swing, so the open ring drifted +0.38 % over 1.2 us
  at fixed vctrl at slow 125 C (+0.10 % at tt; design review R-1, two open-loop runs at fixed vctrl); the
  loop followed that ramp with a steady error, growing as the ramp went on. The entry above ("error held
  ~150 ps") has the same cause. Fix: keepers in cap_bank hold every off node at vdd (ring section, entry 7);
  drift bench slow 125 C now 1.3 ppm/us. Run: `signoff sim signoff/pll.toml drift --corner slow`.
- The whole-transistor lock run passed 30 minutes a corner. Seen: with the R-4 verdict (80 ps, 1 ps a cycle,
  100 ppm over 20 cycles) and the run 1.3 x the model's own time to it, the tt run needs 2.2 us (model
  verdict 1.7 us); its transistor run had not finished after 36 minutes on the loaded machine and was
  stopped by the bench's 40-minute limit (the first loop's 1.2 us took 16 minutes). Cause: ~600 PSP devices
  at 50 steps a 1 GHz cycle; the verdict's 1 ps bound needs the slow mode well settled. Fix: the split the
  specification allows: the settling run on a behavioural ring and dividers fitted at that corner (every
  other block transistors), plus ten reference cycles on transistors alone started in lock, twice (fb 100 ps
  late and early), which show N ring cycles a reference cycle and a correction of the right sign; spur and
  power come from the latter. Run: loop bench (settle_* and inlock_* figures).
- The behavioural divider first ignored the proportional pulses. Seen: with XSPICE's d_osc as the divided
  ring, the settling run's error fell to only 280 ps after 10 cycles where the model fell to 40 ps; a
  0.25 ns control pulse that should move d_osc's phase by 50 ps moved it by 0 ps (scratch deck). Cause:
  d_osc reads its control only at its own output events. Fix tried: XSPICE square, which integrates its
  frequency over every time step (the same pulse: 53.5 ps); it stalled the step control ("timestep too
  small" at its first edge, 10 ns, with 50 and 100 ps largest steps, with 0.3 and 1 ns edges, with gear; it
  ran only with its control held constant or with no kit buffer on its output; cause not isolated). Fix:
  the divided ring's phase as a quadrature pair of B-source integrators (x = sin, y = cos, dphi/dt =
  2 pi F(v_eff)/N), fb from tanh(20 x) through 1 kOhm into the kit buffer: the same pulse moves it 47.9 ps
  (50 ps expected), the free-running period reads 20 ppm long at a 50 ps step. Run: loop bench slow
  (a development run of its settling part: locked in 0.32 us, edge errors within 6.9 % of the model's).
- The settling run's edge errors carried numerical noise. Seen: loop bench tt (development run), settling
  run at a 50 ps largest step: the error jumped +-3-5 ps from cycle to cycle in its last 20 cycles (largest
  step 5.4 ps against the verdict's 1 ps), where the model moved smoothly. Cause: the run's own resolution;
  the same deck at a 20 ps largest step gives 0.69 ps (62,911 steps against 25,920). Fix: 20 ps largest step
  in the settling run. Run: the same settle deck rerun by hand at 20 ps (scratch folder).
- Loop constants from the fitted model. Seen: bench model at tt, slow and fast gives K_VP/K_V 0.30 (fast) to
  0.57 (slow), not the 0.64 the constants assumed; with proportional code 48 and C1 66 pF zeta fell to
  0.81-0.85 and peaking to 1.7-1.9 dB at fast (row 1.5 dB), and the integral current at N = 20 (code 8-13)
  sat below R-2's 5 uA. Cause: the corner spread of the proportional path (R_eff and K_VP) is not cancelled
  by the self-biased ratios in this 130 nm ring. Fix: proportional code 58, the pump-code table regenerated
  at icode 12 for N = 20 in band 2 (15 in band 1, I1 ~ 5.5 uA at tt), C1 160 pF, C2 0.6 pF (loop.py with the
  three corners' fitted figures: -3 dB 1.76-3.40 MHz, peaking <= 0.98 dB, zeta >= 1.22; a prediction, then
  rerun through bench model). Run: bench model at each corner (docs/notes/model.md).
- The drift bench's operating point at slow -40 C did not converge with the preset cell holding vctrl (gmin
  and source stepping failed; the node named moved between runs). Cause: not isolated; the same deck with
  vctrl from a source through 1 kOhm converges, and the preset cell with the bias alone converges (bench
  model's preset run). Fix: the drift bench holds vctrl at 0.50 V from a source. Run: drift bench slow.

## Logic and model (rtl/, model/pll_model.sv, benches/logic.py)

- Model stopped on a good parameter file. Seen: "garbled line for 'co'" on `corner tt`. Cause: Icarus reads
  "\r" in a string literal as a plain `r` (not a Verilog escape), so the comment stripper cut each line at
  its first r. Fix: the stripper compares byte codes 10 and 13. Run: tests/test_run_model.py (28 pass).
- Cold start at N = 12 ran at N = 20. Seen: bench logic, tt -40 C: M at the divider 10 after an M = 6 write.
  Cause: the bench wrote one cycle after rst_n rose, while the reference domain was still reset (reset_sync
  releases two edges later). Fix: the bench writes from the third edge; docs/logic.md says when the port
  takes writes. Run: bench logic, cold tt_m40 N=12: band 2, lock 9.94 us.
- Edge error at the lock flag over 150 ps. Seen: bench logic (model, typed-in tables): -26 to +548 ps at the
  flag at the nine points that lock, over 150 ps at seven; tt 125 C N = 20: +548 ps. Cause: the count-based
  detector sees frequency only (two 64-cycle windows within +-1), while the slow mode (tau 0.8-1.4 us in the
  traces, +trace of tb_logic) still walks vctrl from the preset. Fix: an acquire slot before the lock windows,
  from the slow mode's settling bound (scripts/acq_slot.py, docs/logic.md): T_ACQ = 677 cycles with C1 160 pF,
  pcode 58, icode 12 (705 since: item below). Run: bench logic, |error| <= 9.5 ps at the flag, lock
  23.44-23.60 us (limit 25 us).
- No band at the preset (R-8 reproduced). Seen: bench logic, slow -40 C (N = 12, 20; band 0 ~0.42 GHz at
  0.52 V) and fast 125 C (N = 12; band 7 ~0.79 GHz at 0.58 V): the search raises error. Cause: the preset
  level follows vdd, not the window (R-7, R-8). Fix: open, in vc_preset; listed misses in bench logic then. Later: the preset follows the window (R-8's fix);
  the tables of that loop are no longer run by bench logic (its six drawn-vco tables only).
- Model assertion 'fb edge predicted' at every down pulse. Seen: bench logic, drawn slow 125 C table, N = 12
  and 16: 1572 and 106 failures. Cause: time_to_gain's Newton extrapolated the pulse's proportional current
  past the interval's end (|K_VP| I2 R_eff 0.64 GHz > F 0.62 GHz). Fix: the edge is sought inside the interval
  (model/pll_model.sv). Run: signoff sim logic, 2026-12-23, failures = 0.
- Acquire slot short of band_search's own rule. Seen: the bound took half the ln step + 1/32 at every band.
  Cause: the end test is linear in counts and lets band 7 take 0.12 in ln F at a 1.12 step. Fix:
  scripts/acq_slot.py runs the rule; T_ACQ 677 -> 705. Run: acq_slot on 11 tables; bench logic lock
  23.98-24.24 us.
- Error at a legal point on the drawn ring's table. Seen: bench logic, drawn slow -40 C table, N = 18: error,
  where band 0 at the preset runs 1/1.19 of the target, inside its half step (1.20). Cause: band_search's
  end test was linear in counts (2 |c_r - W| > |c_neighbour - c_r|), tighter than half the step in ln F at
  band 0. Fix: the end test in ln F, W^2 c_1 > c_0^3 (band 0) and W^2 c_6 < c_7^3 (band 7), the nearest
  rule's own form; acq_slot follows it (T_ACQ 705 -> 692). Run: bench logic, 0 failures, 69 runs.
- Lock quality judged on 6 of 18 tables. Seen: bench logic listed every locked run on the twelve C1 160 pF
  tables (schematic ring, first drawing) whose only failure was the edge error at the flag (up to 2.2 ns).
  Cause: those tables' loop is superseded (C1 48 pF now; its slot is 0.68 us). Fix: the bench runs the present
  loop's six tables only, every check counted, and refuses a table above 100 pF; end-band tables made from
  them keep the end tests in closed loop. Run: signoff sim logic, 2026-12-23, 0 failures, 44 runs, 0 listed.

## Noise estimate (benches/noise.py; every jitter figure an estimate from simulated device noise)

1. Sensitivity's cycle mean wrong by up to 8x. Seen: tt, band 2, 0.50 V: the kicks' mean h -829 s/C (outp),
   -174 s/C (tail) against -99 and +429 s/C from steady +-10 uA runs. Cause (inferred): a common fitted period,
   whose error (0.12 ps over the 6 cycles between kicks gives the ~730 s/C seen) adds one drift to every kick.
   Fix: offsets against an unkicked reference run; the mean from the steady runs (20 phases still leave
   ~+-100 s/C on it). Run: development runs of rj_estimate at tt (notes/noise.md).
2. rj over the 12 ps row (open). Seen: bench model, 35.5 ps at tt, 43.3 at slow (recomputed by the present
   code); bias 34.6 / 41.7, ring 7.9 / 11.2 (notes/noise.md). Cause: the replica bias's own noise, mostly
   flicker of MR1, MR3, MR4, then MP1, MP3, MP4 and the amplifier (ngspice per-device totals), on vbn and vbp
   of all three stages (+4 to +5 and -2 GHz/V). Fix: open, in the bias (larger devices there, or the noise
   filtered); the ring's white kappa, 2.6 (tt) and 4.1e-8 sqrt(s) (slow), is also over the plan's 1.8.
3. Steady-run means off by up to ~0.3 mV. Seen: the vctrl probe moved vbp 9.7-10.3 mV for 10 mV, and vbn in
   the iprop probe by -0.09 to +0.27 mV. Cause: the window's integral, a time step short at each end, was
   divided by the whole window. Fix: divide by the span integrated; vbp now 9.9 mV, vbn under 0.03 mV (rj at
   slow 38.44 -> 38.40 ps from this alone). Run: development runs and the model bench's slow run, recomputed.
4. dF/dvbp wrong in sign at slow. Seen: a one-sided 5 uA into iprop gave +0.75 GHz/V at slow, band 0, 0.515 V,
   against -2.77 from h x gm and the model bench's -2.35. Cause: F is curved in vbp, with a minimum ~20 mV
   above the lock point (+-5 uA: +33 / +201 MHz). Fix: +-1 uA and +-5 mV vctrl pairs, central differences:
   -2.29 GHz/V; the two routes now agree within 25% at every corner run. Run: bench model slow, recomputed.

## Layout: the drawn vco (layout/vco.tcl, signoff/vco.toml)
1. The drawn ring is slower than the loop was fitted for. Seen: bench vcoring, tt -40 C, band 0 at 0.36 V:
   1.876 GHz extracted against 3.196 GHz on the schematic without wire loads and 2.768 GHz with the estimates
   (the ring bench); band 5 at 0.86 of the bare schematic. Cause: the drawn slice is 60 um wide (the sketch's 35),
   a stage output carries 12.9 fF of wiring (estimate 7.6) and the bank adds ~20 fF a side at code 0 (its bottom
   nodes' wiring in series with the off units, 8.6 fF direct; notes/layout.md). Fix: open: the loop's re-fit on
   the extracted vco (bank, preset, codes, C1/C2) before pll.toml takes the drawn vco (pending: vco_in_loop).
2. The preset no longer brackets the output range on the drawn ring. Seen: the ring bench on the extracted vco
   (5.4 um bank unit, Rset 13 um, a development configuration): preset_bracket -24.1 % at slow -40 C (band 0 at
   the preset 0.759 GHz) and -12.4 % at slow 125 C. Cause: item 1's fixed wiring (~35-42 fF a stage output)
   slows band 0 most and narrows the span f(band 0) / f(band 7) at the preset (4.15 at slow -40 C against 5.9 on
   the schematic). A faster preset alone can't mend it: in scratch decks (the extracted vco at the preset level,
   Rset 13, 10, 9, 8 um) band 0 at slow 125 C and band 7 at fast 125 C rose together (x1.15 and x1.16 from 13 to
   10 um), so slow -40 C's band 0 over fast 125 C's band 7 stays ~1.62, under the 1.0 / 0.6 = 1.67 the bracket
   needs. Fix (development configuration, notes/layout.md): the unit 5.9 x 5.9 um (5.9 x 5.4 left ~0.4 %), Rset
   7.2 um: preset_bracket 3.5 % at slow -40 C, 5.5 % at fast 125 C. Not in signoff/pll.toml: item 4.
3. Bench: a window test read nothing and passed. Seen: with a drawn delay_cell as the ring bench's window probe
   (its devices split per finger and renamed by the extraction; a development configuration), the window at tt
   -40 C reached 0.99 V, the dc sweep's top; ngspice printed 'vector @n.xpb.xm5.nsg13_lv_pmos[vgt] is not
   available' and the load-vgt test went on with whatever the unset record held. Cause: a failed `let` leaves
   no vector and the deck did not check. Fix: the probe's records start as one-point placeholders and the deck
   stops when one is shorter than the sweep (benches/ring.sp and benches/vcoring.sp). Checked on that
   configuration: the bench stops with 'the window probe's load vgt was not recorded' and signoff reports the
   rows not measured. A first form of the test, a length taken inside the if's own test, is not evaluated there
   by ngspice and printed 'vector {dc1}.xo is not available' on every run, which signoff counts as a failed run;
   each length is now a vector first.
4. The drawn ring is too slow at the slow corner for a band picked hot to hold cold. Seen: the ring bench on the
   re-fitted development configuration (item 2), slow: band_hold -22.2 mV (picked at 125 C, held at -40 C):
   0.9 GHz goes to band 1 (0.804 GHz at the preset, nearer in ratio than band 0's 1.148), and band 1 reaches only
   0.812 GHz at -40 C at the window's low end; the preset sits 9 mV above that end at 125 C. Cause: the drawn
   ring's speed at the slow corner's window low end (f_highest 1.19 GHz, against 1.79 on the schematic), where
   the tail leaves saturation (+10 mV vdss - vds at 125 C): band 0's 1.0 GHz at the preset forces the preset
   near the low end, and the nearest-band rule (DR-10) leaves up to half a band step (x1.2) of speed-up plus the
   temperature's. Fix: open (pending vco_in_loop): ~18 % more speed there. A what-if on the extracted netlist
   (notes/layout.md) ranks the levers: a 2.5x tail with the replica's MR1 and MP1 alike (+20/21 % in bands 0/1
   at slow -40 C for +22 % current, the preset bracket kept), or a 2x tail with the crossover returns moved
   apart; a wider pair loads the outputs and loses the bracket. signoff/pll.toml keeps the schematic vco.
5. The extracted vco ran three times slower than its schematic. Seen: a 30 ns ring run (tt -40 C, band 0,
   0.50 V, d2s and /2 load, all three started together on the loaded machine) took 52.4 s of CPU with Magic's
   extraction, 16.2 s with the schematic; the first re-fit's model bench at tt passed 45 minutes (8.3 on the
   schematic). Cause: Magic writes each finger as a device of its own: 252 PSP devices against the schematic's
   75. Fix: the project's extracted netlist merges each transistor's parallel fingers into one device with m = k
   (scripts/merge_parallel.py, `make extract`; signoff/vco.toml's key extracted): 74 devices, 17.4 s, the same
   frequency to ten digits (1.0440265473 GHz both). Run: scratch decks, 2026-12-23 (docs/notes/ci-time.md).
6. The ring bench's transient found no operating point on the extracted vco at slow -40 C. Seen: band 0 at
   the preset (0.431 V), "timestep too small ... vctrl" five times over, ~25 minutes each, in both slow runs on
   Magic's extraction (no summary figures). Cause not isolated beyond this: on the netlist with the fingers
   merged (the same circuit, 74 devices for 252) the same point converges at once (0.7555 GHz). Fix: the
   merged netlist (item 5). Run: ring bench on both netlists, development configurations, 2026-12-23.
7. The redrawn row (29 um slices) gained less than expected. Seen: band 0 x1.056 over the first drawing, slow
   -40 C, against the review's x1.15-1.2. Cause: the bank's bottom nodes kept 15 / 10 / 7 fF (keepers' 14 and 22 um
   drain risers to sp1, sp0; four separate switch drains on sp2); without them in the netlist, x1.25. Fix: b1's,
   b0's keepers beside their switches, one switch device a bit: x1.13 (notes/layout.md; left: each unit's own
   plate and pad, ~12 fF an output). Run: scratch point decks on the extracted vco, slow -40 C, 2026-12-23.

8. The drawn bias's wires carried several times the metals' DC limit. Seen: rt and vrep (8.7 mA at fast -40 C,
   vctrl 0.325 V) on 0.3 um bands and single cuts, the rails on 1.5 um Metal1 (13.6 mA). Cause: wires sized for
   signals. Fix: plates and bands on Metal2..Metal4 with cut fields, sized at that point to <= 80 % of the tech
   LEF's DCCURRENTDENSITY. Run: operating points of the bias at fast -40 C, cuts read from the GDS
   (docs/notes/bias.md, DC current of the drawn wires).
9. The drawn ring's and row's wires carried up to 12x the metals' DC limit. Seen: at fast -40 C, vctrl 0.325 V, the
   bias's 13.6 mA and the ring's 4.3 mA on 1.5 um Metal1 rails (vdd up to 17.9 mA), 4 via1 cuts on the vss side, the
   stage's strips on 0.26 um Metal1 (up to 0.72 mA). Cause: rails and strips drawn for signals. Fix: a TopMetal1 vdd
   trunk between the returns with a drop a half stage, m1..m4 blocks in the gap, m1 + m2 vss rail, strips doubled on
   m2 (m3); all <= 80 % of the tech LEF's figures. Run: signoff vcoring slow -40 C, band 0 -2.1 % (notes/layout.md).

## Verification time (CI)
1. CI passed 45 minutes (84-104 in the last three runs, 47.5 on a clean clone of an idle machine). Seen: the
   ring bench's six runs 15-19 minutes each, ~104 of ~270 CPU-minutes; the drift bench and its fault ~45.
   Cause: each ring point ran 17.5 periods (8 measured after 4, in periods of 1 / (0.8 x the estimate)); the
   pfd's reset pulse ran 3 ns at 2 ps; the drift run's step (6 ps) was set for the fastest corner's ring.
   Fix: 4 periods measured after 4 (0.1-0.7 % slow after only 2, so the start-up stays); the reset pulse 2.6 ns
   at 4 ps; the drift step 60 a cycle of the ring's own frequency. Run: docs/notes/ci-time.md.
2. The first clean-clone CI of these cuts took 44 min 53 s, 7 s inside the limit. Seen: pll's faults 13.9
   minutes, the fault bias_rh_decimal's three model runs two at a time (signoff gives each of four faults two
   cores), 7 minutes each. Cause: bench model ran its 59 characterisation runs one after another and its two
   60-kick transients (~2.5 minutes) beside each other only. Fix: independent charz runs side by side (a
   band's five points, the K_V and K_VP pairs), the kicks split over three runs (PARALLEL 4). Run: second CI.
3. Bench loop's runs passed 10 minutes (15.5-19.9 in CI). Seen: the settling run ran 1.3 x the model's time to
   its verdict (tt: to 1.846 us, 98,430 steps; its own verdict held from 1.24 us), the runs started in lock
   after it. Cause: the run's length was fixed before it started. Fix: the run paused every 2 reference
   cycles through ngspice's pipe from the model's lock time, ended at its own verdict; the runs in lock beside
   it. Run: docs/notes/loop-time.md (tt 12.4 -> 8.7 run-minutes, every figure the same).
4. The paused settling run failed at fast: "the record ends at 1.509014e-06 s, before the pause at
   1.509014e-06 s". Cause: the pause went to ngspice with 13 digits; its last point lay past that number but
   under the float compared with. Fix: 17 digits, the pause reached within 1 fs. Run: loop-time.md (fast2).
5. The ring bench the critical path at 48 min 49 s. Seen: 6 runs, 117.6 run-minutes, 17.6-22.5 each (CI of
   5399f8e). Cause: every transient carried both pumps, the pfd and vc_preset (~60 % of a step), and every run
   a second temperature pass. Fix: benches ring and ring_hold by row family, the pumps only in the window's dc
   part, their load on vbn in the transients; 12 runs of 2.1-3.1 minutes (docs/notes/ci-time.md). Run: signoff
   sim of both benches at tt, slow, fast, 2026-12-24 (tree d380e2d); clean-clone CI of 0564598: ring 16.8 and
   ring_hold 13.6 run-minutes, longest 3.4.
6. The settling run stopped at the first pause whose verdict passed, with the verdict's step bound barely met.
   Seen: the last window's largest step 0.84 / 0.95 / 0.80 ps at tt / slow / fast against 1 ps. Cause: stopping
   at the first pass judges the window on its threshold; nothing showed the loop held lock. Fix: the verdict
   must hold at two successive pauses (SETTLE_HOLD_PAUSES), two cycles more. Run: signoff sim loop tt, build/me/
   loop_tt, 2026-12-24: 8 pauses, last step 0.741 ps, 5.7 run-minutes; CI of 0564598: lock met at every corner.
7. Three runs over 10 minutes in the clean-clone CI of 0564598 (38 min 6 s, green). Seen: bench loop slow 11.1,
   tt 10.1; bench flow 10.8. Cause: loop's settling run and its two runs in lock side by side in one slot,
   stretched by the CI's load (tt settle 411.8 s wall for 254.5 s CPU); the flow on one thread, ~9.5 CPU-minutes.
   Fix: not made (pending ci_time); docs/notes/ci-time.md names the cuts not tried.

## Charge pump and pfdcp: lock-range levels, sink cascode headroom
13. pfdcp judged the pump where the loop does not run. Seen: levels 0.50 / 0.57 / 0.64 V at code 40 (above the
   table's 35), from a window before the band search; 219 ps at slow 0.64 V, where no band locks. Cause: the
   deck's levels predate the band search and the pump-code table. Fix: levels over each corner's lock range at
   both temperature ends (docs/runs/ring_hold_*.txt), at the table's code there; lock_cover_mv shows the reach.
   Run: signoff sim pfdcp tt / slow / fast (2026-12-23): spe_ps 8.6 / 18.0 / 13.0 ps (notes/cp.md).
14. Sink cascode MNC in triode over the slow lock range. Seen: vds - vdss -64 mV at slow 125 C, 0.406 V (pfdcp,
   code 15); in triode below ~0.45 V at 125 C, ~0.34 V at -40 C. Cause: MNB (0.15u/1.5u, ~80x MNC's density)
   held vcn flat over temperature while MNC's Vgs falls ~0.1 V to 125 C: ns sat 0.13 V over MNS's vdss. Fix:
   MNBC (3 MNC units, diode) on MNBS (17 leg units in triode), MPB 16 units: ns ~1 Ut over vdss. Run: pfdcp
   slow: worst vds - vdss +20.8 mV (MNS, -40 C), MNC +25.5 mV (125 C, 0.406 V).
15. Bench: a pfdcp level ran at -120 C. Seen: fast's first level printed temp_c = -120. Cause: ngspice's
   `compose v values -40 -40 -40` reads the list as one expression (-120), and `let x = a < b` as a
   redirection. Fix: levels set by index (`let lt[0] = -40`), `lt` in let; each run's temperature is checked
   against its level's. Run: signoff sim pfdcp fast: levels 1-3 at -40 C, 4-6 at 125 C.

16. MNC left saturation again at the drawn ring's slow low end. Seen: vds - vdss -7.9 mV at slow 125 C, 0.378 V
    (pfdcp, levels from scripts/pfdcp_levels.py). Cause: the 48u tail moved the lock range's low end ~28 mV
    down; MNBC at 5.3x MNC's density set the legs' ns too high. Fix: MNBC m=3 -> 4 (4x): worst +8.1 mV over
    the slow range, MNC +14 mV. Run: pfdcp slow, fast on a scratch copy, 2026-12-23.
17. pfdcp's figure was not the static phase error in some samples. Seen: fast seed 16 level 3 recorded -105.6
    ps, slow seed 4 level 1 90.7 ps, tt seed 9 level 1 -75.1 ps (row spe's worst). Cause: pfd_en high from
    t = 0; in those samples the PFD's operating point started with dn asserted, cycle 1 carried 14-22 fC and
    the dump node took 5-8 cycles to recover, while the deck judged cycle 2. Fix: pfd_en released 0.3 ns after
    ref's first (falling) edge, as pll_ctrl's flop does; three cycles a run, the last judged only when it and
    the one before agree within 1 ps worth (else eight cycles, else the run fails). Run: scratch decks of the
    fixed bench, slow seed 4 level 1 +51.6 ps; signoff sim pfdcp --corner tt --samples 20 (notes/cp.md).
18. Three cycles a run cost 1.5x the old two. Seen: a 100 ps largest step read the charge a cycle ~1 ps off
    (tt seed 9, -0.0061 against -0.0079 fC at 5 ps); trtol=1 with 20-100 ps steps was off too and slower;
    10 ps steps everywhere (the old deck's) are 2000 points a cycle. Cause: the error is in the ~1 ns of
    edges, reset pulse and switching; the other 19 ns are quiet. Fix: a breakpoint fixture (two PWL sources
    into 1 MOhm, connected to nothing) every 10 ps over 1.5 ns at each ref and fb edge, 100 ps elsewhere:
    -0.0087 fC, 0.85x the 10 ps run's iterations a cycle; a step of three cycles is ~0.83x the old two-cycle
    step (7526 against 8891 iterations, tt level 1). Run: scratch decks of benches/pfdcp.sp, 2026-12-23.
19. A run with fb leading failed its last measure. Seen: "pfdcp measure failed: level 3 step 1 dt -5.1E-12
    cycle 2" (signoff sim pfdcp tt). Cause: the last window ended at the run's stop time, computed the same
    way, and the measure's point fell past the last time point by rounding. Fix: each run goes 0.2 ns past
    its last window. Also: `let ne = ...` is a syntax error (ne is ngspice's not-equal); renamed.
20. Wider dn switches bought headroom at the cost of charge offset (not kept). Seen: MNO/MNU 0.5u -> 2u and MNBC
    1u x 4 -> 1.4u x 2 raised the smallest current-source margin over slow's lock range from +9 to +22 mV
    (MNS 25 mV at -40 C 0.338 V, MNC 23 mV at 125 C 0.378 V) but the integral pump's net charge a cycle at
    slow 0.378 V, dt = 0, went from 0.132 to 0.331 fC (1u: 0.312 fC), spe there from ~18 to 38 ps; at tt
    0.4075 V it fell from 0.072 to 0.056 fC. Cause: the dn switch's channel charge (~1.3 fC at 2u) is not
    split alike at its two edges; at slow's ~1.4 uA code-17 current that is the offset. At 125 C 0.378 V MNS's
    and MNC's vdss (164 + 148 mV) leave ~67 mV of y's 380 mV even with no switch drop, so 50 mV on both is
    out of reach with these legs. Fix: not fixed (cell as before). Run: scratch op and transient decks of
    benches/pfdcp.sp's circuit at slow, nominal, 2026-12-23.
21. Turning a block's mismatch off with mm_ok=0 moved every other device's draw. Seen: on a three-device
    deck, mm_ok=0 on the first gave the second the first's draw and the third the second's. Cause: the kit's
    agauss with sigma 0 draws nothing, and draws go in netlist order. Fix: scripts/spe_split.py puts a
    grounded copy (mismatch on) beside each such device; the all-block netlist then reproduces signoff's seed 1
    to the digit (I_D 615.574 uA). Run: scratch decks and spe_split tt1 seed 1, 2026-12-24.
22. spe_split's first table had spe's sign reversed. Seen: seed 10 read +44.6 ps where pfdcp reads -41.9 ps.
    Cause: spe taken as -q / slope with the slope positive; the charge falls as dt rises, so the zero is at
    +q / slope. Fix: the sign, and a test with a known answer for it. Run: tests/test_spe_split.py.
23. Larger charge-pump switches did not narrow spe's spread. Seen: MNO/MNU 1u/0.26u and MPO/MPU 2u/0.26u (4x
    area, W/L kept, same drivers): sigma 16.3 against 15.7 ps, nominal -11.9 against -4.4 ps (tt 0.5418 V, 20
    seeds). Cause: the steering's crossover error is ~sigma(Vt) over the gate's slew; 4x gate capacitance on
    the same drivers slows the edges as much as sigma(Vt) falls. Fix: not fixed (notes/cp.md 'What sets the
    settled spread'). Run: spe_split --netlists build/h1b/net_swA --out build/h1b/swA_tt3.
24. A 4x-area dump-buffer input pair cost phase margin and moved the offset. Seen: MBN1/2 2u/8u with MBN3/4
    0.5u/4u: systematic offset +7.3 -> +2.0 mV at 0.4075 V and +1.3 -> -1.8 mV at 0.5418 V, spread 15.8 -> 13.6
    ps at 0.4075 V (worst 42.0 -> 33.6) but 44.6 -> 50.9 ps worst at 0.5418 V; closed-loop peaking 0.21 -> 2.47
    dB (1.6 dB with CC 20u; the pair alone 1.8 dB). Cause: the pair's gate capacitance on dump; the offset's
    systematic part follows I_D. Fix: not kept; the buffer needs its offset and compensation redone together.
    Run: spe_split --netlists build/h1b/net_bufB (tt1, tt3) and scratch op/AC decks, 2026-12-24.

## Characterisation (benches/charz.py)
1. Bench model stopped at tt after the pump's new sink cascode. Seen: "ring ring_b0_4: no steady clock at band 0,
   vctrl 0.8300 V after 4 tries"; charz's window 0.36-0.83 V against the ring bench's 0.36-0.68 V (tt -40 C).
   Cause: charz's window top was set by the proportional pump's up/down match alone, which the cascode made hold
   to 0.83 V; it lacked the ring bench's load-overdrive test (the load PMOS below vgt 0.1 V). Fix: the same test
   in charz (window 0.36-0.71 V at tt 27 C). Run: signoff sim model at tt, 2026-12-23 (bw 1.82-2.05 MHz).

## Flow (flow/, docs/notes/flow.md)
1. rst_n's bound timed nothing. Seen: first routed run, check_setup "1 input port missing set_input_delay:
   rst_n", no path from rst_n in any report. Cause: OpenSTA leaves a set_max_delay from an unclocked input
   port untimed. Fix: rst_n gets an input delay of 0 on ref, the bound -ignore_clock_latency (5 ns, data
   path) and no hold. Run: signoff sim signoff/pll.toml flow, 2026-12-23: clean; rst_n 0.19 ns of 4.75 (slow).
2. The detailed router spent iterations 4-19 on one violation. Seen: bench flow on one thread, 12.7 minutes;
   16 of the router's 20 iterations (1.9 minutes of CPU) on a Metal3 spacing violation between VDD and the
   ref_clk pin at the die's left edge; side pins on Metal5 moved it to Metal5. Cause: the ring sits 1.26 um
   from the die's edge and each Metal1 rail meets it on the left and right through a Metal2-5 via stack; the
   IO placer put ref_clk 0.01 um below VDD's stack, with no room to jog. Fix: PLACE_PINS_ARGS keeps the pins
   off the left and right edges. Run: build/h7/run1, 2026-12-24: route 0 after 4 iterations, 9.13 minutes.

## Long sweeps (make crossings, spe-samples, model-sweep; records in docs/runs/)
1. Bench ring: no figures at ss_bcs. Seen: at the -40 C end, band 1, vctrl 0.5793 V (that end's window top), the
   transient's op failed ("trouble with node vctrl", every node NaN); the deck's rerun measured it, but ngspice's
   error voids the run. Cause: the op's start: scratch decks cut from the run fail alike after a run at 0.3817 V
   (also via a stop at 0.48 V) and converge at once after a reset; the device that misleads Newton not isolated.
   Fix: the other end's points moved to bench ring_hold, each from a reset and an op at its own band and vctrl
   (alterparam); the signed-off corners' figures within 0.11 mV of before. Run: make crossings-ss_bcs,
   2026-12-23; after the fix make crossing-ring_hold-ss_bcs and crossing-ring-ss_bcs (2026-12-24): every point
   measured, band_hold 36.4 mV, preset_bracket 27.4 %, ring's rows met.
2. Bench divider: no figure at ss_cold. Seen: M = 10's start check, "only 7 rising edges in 3 ns" (bar 8). Cause:
   the check counts the start kick (50 ps) as an edge when outp - outn starts at or below 0: M = 6 counted 8, the
   kick and 7 ring edges, M = 10 the same 7 alone (scratch decks); at 2.38 GHz 3 ns holds 7. Fix: the first
   run's first crossing never counts, and the ring is taken as started when five periods after it agree within
   1 % (3 ns lengthened to 6 and 12 ns until then; at ss_cold 3 ns gave 2.49 %, 6 ns 0.16 %); the fb count opens
   at rst_n's release. Run: make crossings-ss_cold, 2026-12-23; after the fix make crossing-divider-ss_cold
   (71db696-dirty, 2026-12-23): 0 errors, ring 2.35 GHz.
3. Bench pfdcp: no spe at ss_cold; the other crossed corners at a named corner's levels. Seen: "no lock range for
   -40 C at vdd 1.14 V"; ff_hot and ss_bcs ran slow's levels, ff_wcs fast's. Cause: the deck picks its lock-range
   levels by temperature and supply alone and holds them for tt, slow and fast only. Fix: not fixed (levels for a
   crossed corner need its ring runs, scripts/pfdcp_levels.py). Run: make crossings, 2026-12-23.
4. Static phase error with mismatch over 80 ps at slow and fast (row spe asks its 20 samples at tt only). Seen:
   slow seed 4 90.7 ps (0.378 V, 125 C, code 17), fast seed 16 105.6 ps (0.562 V, -40 C, code 12); 19 of 20 within
   at each. Cause not isolated: both samples' charge per dt at balance is low (3.54 uA against 6.84 nominal; 4.97
   against 5.61). Fix: not fixed. Run: make spe-samples-slow, spe-samples-fast, 2026-12-23.
5. Bench model: no figure at ss_cold. Seen: the characterisation's dc run (vctrl 1.0 -> 0.2 V) fails at its first
   point ("trouble with node vctrl"; gmin and source stepping fail); from 0.9 V alike. Cause: the op at high vctrl
   at ss -40 C; a scratch copy swept upwards (0.2 -> 1.0 V) converges at every point (window to 0.58 V). Fix:
   benches/charz.py sweeps upward on the same 81 points and refuses a table missing any (295849b); both
   directions agree within 4e-7 inside the window at the six other corners, bench model at tt prints the same
   figures (docs/notes/model.md). Run: make crossing-model-ss_cold, 2026-12-23; after the fix (eb37bec-dirty,
   2026-12-24) every row measured: bw_n12 5.0792, bw_n20 5.0903 MHz missed (entry below), the others met.
6. Bench model: no figure at ff_hot. Seen: "n20: band 2 does not reach 1.00 GHz inside the window": window
   0.370-0.470 V, preset 0.4835 V above it. Cause: the window's top is the proportional pump's up/down match
   (5.1 % at 0.48 V, 15 % at 0.69 V), and the band search picks at the preset. Fix: not fixed (the pump's source
   side, or the preset). Run: make crossing-model-ff_hot, 2026-12-23.
7. Bench model at ff_wcs: bw_n12 3.6238 MHz, bw_n20 3.6339 MHz (max 3.5; 3.62-4.18 MHz over N). Cause: R_eff, the
   bias's poly resistor RH with wcs passives, 5.51 kOhm against 4.53 at fast, with fast transistors' K_VP. Fix:
   not fixed. Run: make crossing-model-ff_wcs, 2026-12-23 (docs/notes/model.md, crossed corners).
8. Bench pfdcp at the crossed corners. Seen: ss_cold had no levels ("no lock range for -40 C at vdd 1.14 V");
   ff_hot ran slow's levels (same 125 C and 1.14 V). Cause: the deck told corners by temperature and supply
   alone. Fix: scripts/pfdcp_levels.py gives each crossing the levels of the nearest ring record (the named
   corner of its process, at its temperature's end: ss_cold slow's -40 C end, ff_hot fast's 125 C end, both at
   1.14 V), and the deck tells ss from ff by I_D at its first operating point (296 uA ss, 530 ff; split 400);
   ff_wcs and ss_bcs differ from fast and slow in passives alone and run their levels. Run: make
   crossing-pfdcp-CORNER, 2026-12-24: spe 17.2 / 110.5 / 6.0 / 17.1 ps at ss_cold / ff_hot / ff_wcs / ss_bcs.
9. pfdcp at ff_hot: 110.5 ps at its top level (0.6178 V, 125 C, code 12; open). Seen: the net-charge slope 0.57x
   nominal there, the dump node 12.2 mV below vctrl, smallest current-source margin +1.4 mV. Cause not
   isolated: the level is fast's 125 C top at 1.26 V; at 1.14 V the ring needs a lower vctrl for the same
   frequency, so the level may lie above ff_hot's own lock range (no ring record at ff_hot yet). Fix: not fixed;
   levels from a ring record at ff_hot first. Run: make crossing-pfdcp-ff_hot, 2026-12-24.
10. Bench model at ss_cold: bw_n12 5.0792 MHz, bw_n20 5.0903 MHz (max 3.5; 4.72-5.19 MHz over N). Seen: lock points
   low in the window (0.380 / 0.411 V, N = 20 in band 0), K_VP -2.13 / -4.00 GHz/V (tt -1.47 / -2.44), R_eff
   5.52 kOhm (wcs RH), crossover 3.07 MHz (tt 2.15), zeta 1.60-1.66. Cause not isolated beyond these figures.
   Fix: not fixed. Run: make crossing-model-ss_cold, eb37bec-dirty, 2026-12-24 (docs/notes/model.md).
11. pfdcp at ff_hot on another corner's levels (entry 9). Seen: 110.5 ps at 0.6178 V, fast's 125 C top at 1.26 V.
   Cause: at 1.14 V the ring locks ~0.1 V lower; ff_hot's own picks allow 0.4499 .. 0.5022 V (its ring record).
   Fix: scripts/pfdcp_levels.py --crossing reads a crossing's own ring and ring_hold records (one bench a file,
   the corner's temperature; a failed run or missing figure fails); ff_hot's three 125 C levels come from them,
   the other corners' blocks unchanged. Run: make crossing-pfdcp-ff_hot (af9efb4-dirty, block of 4ff55eb,
   2026-12-24): levels 0.4498 / 0.4760 / 0.5023 V, spe_ps 3.4 ps, margin >= 13.4 mV; entry 9 closed.
