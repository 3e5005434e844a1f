# bias: design notes

Cell `xschem/bias.sch` (18 MOS, one cap_cmim, one rppd, 7 wire loads); bench `benches/bias.sp`, run at tt and,
with the three corner lines swapped (mos/res/cap, vsup, .temp), at ss 1.14 V 125 C and ff 1.26 V -40 C.
Loop gain is not in the bench: breaking the loop needs an internal node. It was measured on a copy of
`build/netlist/bias.spice` with MA3's gate moved from `vrep` to a new port `vlg` (DC closed through 1 GH,
ac through 1 F, a dummy 4u/0.5u gate left on vrep), with the same loads as the bench.

## Design failures

Moved to docs/design-notes.md (section "Replica bias").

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
