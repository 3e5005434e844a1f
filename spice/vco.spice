* vco: self-biased three-stage differential ring with its replica bias and 3-bit band bank.
*
* Ports
*   vctrl    in     control voltage (integral filter node C1); frequency RISES when vctrl FALLS
*   iprop    in     proportional pump current into the bias's Vbp half-replica (bias.iprop)
*   b2 b1 b0 in     band code, MSB first; code 0 = fastest band, 7 = slowest (cap_bank)
*   outp outn out   differential ring output (stage 3), to the d2s buffer
*   vbn vbp  out    tail and load bias, shared with the charge pumps
*   vdd vss         1.2 V supply and ground
*
* Operating point (tt, 27 C, 1.2 V): I_D 0.51 mA a stage at vctrl 0.44 V, 0.41 mA at 0.47 V; each output
* swings from vdd down towards vbp (= vctrl in DC). Frequency falls as vctrl rises (K_V < 0).
* Band plan: binary cap_bank, unit 43.7 fF (cap_cmim 5.4u x 5.4u) on each stage output, against the
* device and wire load a node: band 7 runs at ~0.21 of band 0 at the preset level (vc_preset), so that
* at the preset the bands bracket 0.6 and 1.0 GHz at every corner and both temperature ends (R-8). Each
* off capacitor's bottom node is held at vdd by a keeper (R-1). Measured: docs/notes/ring.md and
* docs/runs/ring_*.txt.
*
* Floorplan (layout/vco.tcl) and the wire loads below, from the drawn vco's extraction (Magic, capacitance
* only; docs/notes/layout.md), each lumped to vss:
*   bias | 14 um gap | stage1+bank | stage2+bank | stage3+bank, one row at a 29 um pitch; each bank
*   (4 x 4 units, 29 x 29 um) under its stage (29 x 30 um), its output drop 4 um into the bank.
*   A forward output: the stage's own pair, load and strap wiring (~13 fF, most of it the finger strips
*   beside the tail and vdd strips, widened for their DC current), its bank's top plates (~4 fF) and ~28 um
*   of metal3 track to the next stage's gates: 22 fF extracted, plus 3 fF to the other output (antiphase,
*   so counted twice) and the bank's own wiring at code 0 (31 fF drawn, 15 fF in the schematic's bank):
*   ~38 fF by the sum, 35 fF from the ring's band 0. Stage 3's outputs add the crossover: two ~100 um
*   metal5 returns over the delay cells, one each side of the vdd trunk (TopMetal1) and the vbp track,
*   their risers and the 10 um stub to the d2s: 48 fF. With these loads the schematic runs band 0 within
*   -2.4 / -4.3 / -4.4 % of the drawn ring at slow -40 C (vctrl 0.30 / 0.44 / 0.52 V) and +0.8 / -0.4 /
*   -0.1 % at tt -40 C (0.32 / 0.50 / 0.60 V): scratch point decks (vcoring's load), 2026-12-23.
*   vbn: the row's track (3 x 29 um and the gap's riser) and the three tails' gate wiring, 38 fF beyond
*   the bias's own (106 fF on the net, 68 inside the drawn bias); vbp: the row's track, the loads' gates
*   and the returns beside it, 26 fF.
*   Not lumped here: the tail nodes' wiring (17 fF each, inside delay_cell; ~1 % of band 0).
*
.subckt vco vctrl iprop b2 b1 b0 outp outn vbn vbp vdd vss
* replica bias: sets vbn so that a half-replica swings to vctrl, and vbp = vctrl + R_eff * I_prop
Xbias vctrl iprop vbn vbp vdd vss bias
* ring: three stages, one crossover (stage 3 outp -> stage 1 inn) makes the odd inversion
X1 outn outp vbn vbp n1p n1n vdd vss delay_cell
X2 n1p n1n vbn vbp n2p n2n vdd vss delay_cell
X3 n2p n2n vbn vbp outp outn vdd vss delay_cell
* band bank on every stage output pair
XB1 n1p n1n b2 b1 b0 vdd vss cap_bank
XB2 n2p n2n b2 b1 b0 vdd vss cap_bank
XB3 outp outn b2 b1 b0 vdd vss cap_bank
* wire loads of the drawn block (floorplan above)
XW1p n1p vss cparasitic C=35f
XW1n n1n vss cparasitic C=35f
XW2p n2p vss cparasitic C=35f
XW2n n2n vss cparasitic C=35f
XW3p outp vss cparasitic C=48f
XW3n outn vss cparasitic C=48f
XWbn vbn vss cparasitic C=38f
XWbp vbp vss cparasitic C=26f
.ends vco
