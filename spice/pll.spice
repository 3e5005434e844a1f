* pll: bioclockring, the self-biased ring PLL (top level, hand-written SPICE over the xschem leaf cells)
*
* Ports
*   ref          in   50 MHz reference (CMOS)
*   clk_out      out  0.6-1.0 GHz clock, d2s output, drives the clock tree's 100 fF
*   fb           out  divided clock at the PFD (observation)
*   vdd vss           1.2 V supply
*   band2..0     in   band of the ring's switched-capacitor bank (0 fastest .. 7 slowest)
*   icode5..0    in   integral pump code, 6-bit binary (unit I_D/1024)
*   pcode5..0    in   proportional pump code, 6-bit binary (unit I_D/1024)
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
* Sized for: 1.0 GHz at N = 20 at every corner, loop constants from bench model's fit at each corner (K_V,
* K_VP = dF/dVbp with vbn held, R_eff, pump unit; schematic): at the 1.0 GHz lock point K_V is -4.2 to -5.3
* GHz/V and K_VP only 0.30 (fast) to 0.57 (slow) of it, so the crossover spreads over the corners; C1, C2 and
* the proportional code are set for zeta >= 1.2 and a -3 dB bandwidth inside 1.5-3.5 MHz at every corner
* (docs/notes/model.md). The integral code follows N and band (rtl/pump_code_table.svh, DR-3).
*
* Floorplan sketch (for the wire loads below): PFD and pumps in a 60 x 40 um strip beside the bias; C1
* (cap_cmim, two 126.5 um squares, ~255 x 130 um) and C2 beside the pumps; the vco (ring, bank, bias) 120 x 80 um; d2s, /2 and the
* counter in a 80 x 30 um strip under the ring; clk_out leaves at the strip's edge.

.subckt pll ref clk_out fb vdd vss band2 band1 band0 icode5 icode4 icode3 icode2 icode1 icode0 pcode5 pcode4
+ pcode3 pcode2 pcode1 pcode0 m3 m2 m1 m0 preset_n pfd_en div_rst_n

* phase-frequency detector; pfd_en low holds it reset
xpfd ref fb pfd_en up up_b dn dn_b vdd vss pfd

* integral pump into C1: pfd.up -> cp.dn (sink: vctrl falls, ring speeds up), pfd.dn -> cp.up
xcpi dn dn_b up up_b icode5 icode4 icode3 icode2 icode1 icode0 vbn vbp pfd_en vctrl vdd vss cp
* proportional pump into the Vbp half-replica (iprop), code from the pcode port; in use 58 (111010, pll_ctrl's
* PCODE) in bands 1..7, I2 = 58 I_D/1024 ~ 21 uA at tt, and 63 (111111, PCODE_B0) in band 0, where only the
* slow corner locks (N = 18, 20) at the lowest I_D.
* The crossover is |K_VP| I2 R_eff / N, with K_VP = dF/dVbp at fixed vbn, about 0.64 of the ring's K_V: at a
* first lock point (band 3, vctrl 0.48 V, K_V -4.6 GHz/V) code 24 gave a crossover of ~1.1 MHz and a 230 ps
* overshoot of the 1 ns step, as model/loop.py predicts with K_VP; code 48 doubles the crossover
xcpp dn dn_b up up_b pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 vbn vbp pfd_en iprop vdd vss cp

* ring: replica bias, three symmetric-load stages, band banks
xvco vctrl iprop band2 band1 band0 outp outn vbn vbp vdd vss vco

* differential-to-CMOS buffer, then the divider: TSPC /2 and the /M counter
* d2s's tail from vbn: it carries I_D, so its delay and duty follow the ring (R-7)
xd2s outp outn vbn clk_out vdd vss d2s
xdiv2 clk_out div_rst_n q2 vdd vss tspc_div2
xcnt q2 m3 m2 m1 m0 div_rst_n fb vdd vss counter

* preset of vctrl (both gate senses inside, DR-8): a load replica at a resistor-set I_D (R-8), 0.43-0.61 V
* over the corner ends, 1 mV in <= 0.7 us on C1 (docs/notes/ring.md)
xpre preset_n vctrl vdd vss vc_preset

* C1: integrating capacitor on vctrl, 48 pF (cap_cmim 1.5 fF/um2, two 126.5 um squares, top plate on vctrl).
*     I1 from the offset budget (0.2 fC a cycle costs <= 40 ps when I1 >= 5 uA; the pump-code table gives
*     icode 16 at N = 20 in band 1, I1 ~ 5.5 uA at tt). On the drawn vco with the rebuilt bias the corners'
*     damping agrees within 1.2x (zeta 2.15-2.63 with 160 pF, bench model at every corner), so C1 is set for
*     zeta ~1.2 where lowest: 48 pF gives zeta 1.16-1.44 and 0.78-1.12 dB of peaking over N = 12..20 and the
*     three corners, and the slow mode (tau = kvp_ratio C1 R_eff pcode / icode) a third of 160 pF's
*     (docs/notes/model.md).
xc1 vctrl vss cap_cmim w=126.5u l=126.5u m=2
* C2: ripple capacitor on vbp, 0.6 pF (20 um square); with the ~0.5 pF of load gates and wire on vbp the
*     pole 1/(2 pi R_eff C) stays >= 10 x the crossover at every corner (bench model's fitted vbp pole and
*     R_eff); 1.2 pF left it at ~6 x with the crossover raised by the proportional code 58
xc2 vbp vss cap_cmim w=20u l=20u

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
