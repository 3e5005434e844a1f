* pll: bioclockring, the self-biased ring PLL (top level, hand-written SPICE over the xschem leaf cells)
*
* Ports
*   ref          in   50 MHz reference (CMOS)
*   clk_out      out  0.6-1.0 GHz clock, d2s output, drives the clock tree's 100 fF
*   fb           out  divided clock at the PFD (observation)
*   vdd vss           1.2 V supply
*   band2..0     in   band of the ring's switched-capacitor bank (0 fastest .. 7 slowest)
*   icode3..0    in   integral pump code (unit I_D/256); the proportional pump's code is tied here
*   m3..m0       in   counter ratio M = 6..10; N = 2 M
*   preset_n     in   low: vctrl held at the preset divider mid-window; high: vctrl free (DR-8)
*   pfd_en       in   low: PFD held reset, both pumps steered to their dumps
*   div_rst_n    in   low: /2 and counter held reset; its release sets the divider's phase (DR-9)
*
* The technique (Maneatis, "Low-Jitter Process-Independent DLL and PLL Based on Self-Biased Techniques"):
* both pumps take their currents from the replica bias as ratios of the tail current I_D; the integral pump
* charges C1 on vctrl; the proportional pump drives bias.iprop, the Vbp half-replica outside the bias
* amplifier's loop (DR-11), so R_eff ~ 1/g_m of that half-replica stands in for the filter resistor.
* The ring speeds up when vctrl falls: pfd.up (ref leads) drives the pumps' dn (sink) inputs.
*
* Sized for: tt, 1.2 V, 27 C, 1.0 GHz at N = 20 in band 2 at vctrl ~ 0.50 V (loop bench tt); loop constants
* from model/loop.py with the ring's measured K_V (-5.0 GHz/V there) and K_VP ~ 0.64 K_V: crossover ~2.1 MHz
* (f_ref/24), -3 dB ~2.9 MHz, zeta ~2.9; the plan's first cut (crossover f_ref/30, zeta 1.5) assumed a
* K_V of -1 GHz/V (dev/loop_behavioural.sp). Not yet fitted by bench `model`.
*
* Floorplan sketch (for the wire loads below): PFD and pumps in a 60 x 40 um strip beside the bias; C1
* (cap_cmim, 210 um square) and C2 beside the pumps; the vco (ring, bank, bias) 120 x 80 um; d2s, /2 and the
* counter in a 80 x 30 um strip under the ring; clk_out leaves at the strip's edge.

.subckt pll ref clk_out fb vdd vss band2 band1 band0 icode3 icode2 icode1 icode0 m3 m2 m1 m0 preset_n pfd_en
+ div_rst_n

* phase-frequency detector; pfd_en low holds it reset
xpfd ref fb pfd_en up up_b dn dn_b vdd vss pfd

* integral pump into C1: pfd.up -> cp.dn (sink: vctrl falls, ring speeds up), pfd.dn -> cp.up
xcpi dn dn_b up up_b icode3 icode2 icode1 icode0 vbn vbp pfd_en vctrl vdd vss cp
* proportional pump into the Vbp half-replica (iprop); code tied to 12 (1100): I2 = 12 I_D/256 ~ 17 uA at tt.
* The crossover is |K_VP| I2 R_eff / N, with K_VP = dF/dVbp at fixed vbn, about 0.64 of the ring's K_V: at a
* first lock point (band 3, vctrl 0.48 V, K_V -4.6 GHz/V) code 6 gave a crossover of ~1.1 MHz and a 230 ps
* overshoot of the 1 ns step, as model/loop.py predicts with K_VP; code 12 doubles the crossover
xcpp dn dn_b up up_b vdd vdd vss vss vbn vbp pfd_en iprop vdd vss cp

* ring: replica bias, three symmetric-load stages, band banks
xvco vctrl iprop band2 band1 band0 outp outn vbn vbp vdd vss vco

* differential-to-CMOS buffer, then the divider: TSPC /2 and the /M counter
xd2s outp outn clk_out vdd vss d2s
xdiv2 clk_out div_rst_n q2 vdd vss tspc_div2
xcnt q2 m3 m2 m1 m0 div_rst_n fb vdd vss counter

* preset of vctrl (both gate senses inside, DR-8)
xpre preset_n vctrl vdd vss vc_preset

* C1: integrating capacitor on vctrl, 66 pF (cap_cmim 1.5 fF/um2, 210 um square, top plate on vctrl):
*     zeta ~ 2.9 at the tt lock point (vctrl ~ 0.50 V) with I1 = I_D/256 ~ 1.4 uA (icode 1) and I2 ~ 17 uA
*     (code 12) into R_eff ~ 4.9 kOhm (model/loop.py with the measured K_V and K_VP ~ 0.64 K_V). 44 pF at a
*     0.54 V lock point left a 1 ns step ~150 ps below zero for the whole run; icode 2 would halve that but
*     leaves the pumps' up/down match outside 10% at the fast corner (ring bench), see docs/design-notes.md
xc1 vctrl vss cap_cmim w=210u l=210u
* C2: ripple capacitor on vbp, 1.2 pF (28.3 um square); with the ~0.27 pF of load gates and wire on vbp the
*     pole 1/(2 pi R_eff C) is ~18 MHz at tt (R_eff 5.9 kOhm at vctrl 0.55 V), ~12 x the crossover; bias's
*     bench allows at most 2.4 pF at tt and 1.4 pF at ss for a pole >= 10 MHz
xc2 vbp vss cap_cmim w=28.3u l=28.3u

* estimated wire loads (Metal2, 0.169 fF/um, the flow platform's setRC.tcl)
* vctrl: ~150 um from the integral pump past C1 and the preset to the bias amplifier
xw_vctrl vctrl vss cparasitic C=25f
* vbp / iprop: ~120 um from the proportional pump to the bias and the ring's loads
xw_vbp vbp vss cparasitic C=20f
* vbn: ~120 um from the bias to both pumps' legs
xw_vbn vbn vss cparasitic C=20f
* up/up_b/dn/dn_b: ~40 um each from the PFD to the two pumps
xw_up up vss cparasitic C=7f
xw_upb up_b vss cparasitic C=7f
xw_dn dn vss cparasitic C=7f
xw_dnb dn_b vss cparasitic C=7f
* clk_out: ~60 um from d2s to /2 and the port
xw_clk clk_out vss cparasitic C=10f
* q2: ~30 um from /2 to the counter
xw_q2 q2 vss cparasitic C=5f
* fb: ~100 um from the counter to the PFD
xw_fb fb vss cparasitic C=17f
* ref: ~100 um from the port to the PFD
xw_ref ref vss cparasitic C=17f
.ends pll
