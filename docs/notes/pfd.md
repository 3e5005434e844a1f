# pfd and vc_preset: design notes

Figures from `benches/pfd.sp` and `benches/vc_preset.sp` (tt as written; ss and ff with the CORNER lines
changed to mos_ss/res_wcs/cap_wcs 125 C 1.14 V and mos_ff/res_bcs/cap_bcs -40 C 1.26 V).

## Figures (final netlists)

| figure | tt | ss 1.14 V 125 C | ff 1.26 V -40 C | deck |
|---|---|---|---|---|
| reset overlap at zero error (pfd_reset_ps) | 164 | 241 (limit 250) | 115 | benches/pfd.sp |
| lagging short pulse, fb / ref leading, ps | 129 / 148 | 191 / 219 | 88 / 103 | benches/pfd.sp |
| lowest peak of any up/dn pulse, V | 1.196 | 1.146 | 1.243 | benches/pfd.sp |
| transfer gain -200..+200 ps (ideal 1) | 1.12 | 1.14 | 1.09 | benches/pfd.sp |
| worst transfer error over +-2 ns, ps | 25 | 32 | 20 | benches/pfd.sp |
| up/up_b crossing (rise / fall), V | 0.598 / 0.608 | 0.567 / 0.575 | 0.621 / 0.636 | benches/pfd.sp |
| ref to up latency, ps | 357 | 506 | 259 | benches/pfd.sp |
| PFD power at 50 MHz, 20 fF loads, uW | 22 | 19 | 24 | benches/pfd.sp |
| rst_n low: up, dn peak, uV | 8 | 6 | 10 | benches/pfd.sp |
| preset level, V | 0.550 | 0.519 (tracks vdd) | 0.582 | benches/vc_preset.sp |
| divider current, uA | 49.8 | 41.7 | 59.2 | benches/vc_preset.sp |
| off leakage at vctrl 0.4/0.55/0.8 V, pA | 1.5/0.8/-0.3 | 289/232/138 | 3.4/2.0/-0.4 | benches/vc_preset.sp |
| pull-in of 30 pF to 5 mV from 0 V / vdd, us | 0.94 / 1.05 | 1.18 / 1.35 | 0.74 / 0.80 | benches/vc_preset.sp |
| step on vctrl at release (charge injection), mV | 0.007 | 0.003 | 0.014 | benches/vc_preset.sp |

Device counts: pfd 21 kit cells + 4 MOS = 74 transistors, 8 wire
loads; vc_preset 1 kit inverter + 4 MOS = 6 transistors, 2 rppd, 1 wire load.

## Design failures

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

## Open
- Preset slot: 5 mV pull-in is 0.94/1.05 us at tt, 1.18/1.35 us at ss 125 C, 0.74/0.80 us at ff (from
  0 V / from vdd). The 1 us slot needs ~1.5 us, or the divider at ~100 uA, or an active buffer.
- The lagging side's short pulse is 129 ps when fb leads and 148 ps when ref leads (tt): the NAND4 stack
  still favours ar (ss 191 / 219 ps); with matched pumps this is inside the 25-32 ps transfer error, not an offset at lock.
- The bench loads each output with 20 fF; the cp netlist presents ~4 fF a pump on up/dn and nothing on
  up_b/dn_b (unused there now); rerun with two cp instances as the load once cp is frozen.
