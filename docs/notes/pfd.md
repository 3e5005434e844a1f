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

Moved to docs/design-notes.md (section "PFD and vc_preset").

## Open
- Preset slot: 5 mV pull-in is 0.94/1.05 us at tt, 1.18/1.35 us at ss 125 C, 0.74/0.80 us at ff (from
  0 V / from vdd). The 1 us slot needs ~1.5 us, or the divider at ~100 uA, or an active buffer.
- The lagging side's short pulse is 129 ps when fb leads and 148 ps when ref leads (tt): the NAND4 stack
  still favours ar (ss 191 / 219 ps); with matched pumps this is inside the 25-32 ps transfer error, not an offset at lock.
- The bench loads each output with 20 fF; the cp netlist presents ~4 fF a pump on up/dn and nothing on
  up_b/dn_b (unused there now); rerun with two cp instances as the load once cp is frozen.
