# Design notes

One entry per design failure: what was seen (figure, corner), its cause, its fix, and the run that shows the
fix. All figures are schematic (xschem leaf cells with junction areas and estimated wire loads) unless an
entry says otherwise; no layout is drawn. Each block's measured figures stay in docs/notes/BLOCK.md.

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
- The loop does not lock at the slow corner (open). Seen: the loop bench at slow (ss, 1.14 V, 125 C; a
  development run of its script, then CI's `signoff run` with the same figures), preset band 0 at vctrl
  0.518 V: the 1 ns step crosses zero at 0.2 us, then the error drifts on to -273 ps at 1.2 us, still
  moving ~1 ps a cycle; tt settles at -78 ps and fast at about -53 ps
  (largest errors of the last 20 cycles). Cause, from the three runs: the same charge offset a cycle as at
  tt (the entry above), larger at 125 C and acting on a smaller integral current (~0.9 uA at slow). Fix:
  open; it needs the pump's offset measured by bench pfdcp (static phase error, rows spe and spe_corners)
  and then a pump whose switching charge cancels, or a larger integral current with the pump's up/down
  match held inside 10% at code 2 and above. Row lock_corners stays pending.
