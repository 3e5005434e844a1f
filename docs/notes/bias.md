# bias: design notes

Cell `xschem/bias.sch` (18 MOS, one cap_cmim, one rppd, 7 wire loads); bench `benches/bias.sp`, run at tt and,
with the three corner lines swapped (mos/res/cap, vsup, .temp), at ss 1.14 V 125 C and ff 1.26 V -40 C.
Loop gain is not in the bench: breaking the loop needs an internal node. It was measured on a copy of
`build/netlist/bias.spice` with MA3's gate moved from `vrep` to a new port `vlg` (DC closed through 1 GH,
ac through 1 F, a dummy 4u/0.5u gate left on vrep), with the same loads as the bench.

## Design failures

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

## Open
- R_eff follows 1/g_m and so moves a lot over the window: tt 3.6 / 4.1 / 5.9 / 7.4 / 9.9 / 14 kOhm at vctrl
  0.40 / 0.45 / 0.55 / 0.60 / 0.65 / 0.70 V; at 0.55 V: ss 9.6k, ff 3.5k. At the same vctrl this is the
  self-biased scaling the loop relies on; the loop bench must check it where it locks.
- vbp node capacitance without C2 ~ 266 fF (6 load gates 12u/0.26u, the bench's 16.9 fF row wire, the cell).
  Largest C2 for a vbp pole >= 10.2 MHz: 2.4 pF tt and 1.4 pF ss at 0.55 V, 0.64 pF at ss 0.65 V, 0.35 pF at
  ss 0.70 V. The 0.6 pF in spice/pll.spice holds up to ss vctrl ~0.65 V.
- The proportional path is not symmetric at full code: a held 15 I_D/256 (16 uA at tt 0.55 V) moves vbp
  -81 mV sunk and +128 mV sourced (95 mV small-signal). Short pulses in lock are well inside this.
- At the window's top the bias loop slows with I_D: UGF 10.8 MHz at tt 0.75 V, 4.2 MHz at ss 0.75 V.
- Not run: mismatch, tt at -40 C and 125 C separately, the loop inside the closed PLL.
