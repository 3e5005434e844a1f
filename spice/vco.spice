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
* Band plan: binary cap_bank, unit 43.7 fF (cap_cmim 5.4u x 5.4u) on each stage output, against ~75 fF
* of device and wire load a node: band 7 runs at ~0.21 of band 0 at the preset level (vc_preset), so that
* at the preset the bands bracket 0.6 and 1.0 GHz at every corner and both temperature ends (R-8). Each
* off capacitor's bottom node is held at vdd by a keeper (R-1). Measured: docs/notes/ring.md and
* docs/runs/ring_*.txt.
*
* Floorplan sketch (for the wire loads below, Metal2 at 0.169 fF/um):
*   bias | stage1+bank | stage2+bank | stage3+bank, in one row at a 35 um pitch (a bank side is seven
*   4.3 um units in a row, ~35 um); each bank sits under its stage, its tap ~10 um. A forward output
*   line runs ~35 um to the next stage's gates plus the 10 um tap: 45 um -> 7.6 fF. The crossover
*   returns from stage 3 over two pitches (70 um) and ~15 um into stage 1, plus the tap and a ~10 um
*   stub to the d2s at the block edge: 105 um -> 17.7 fF. vbn and vbp run along the row from the
*   bias past the three tails and loads: ~130 um -> 22 fF.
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
* estimated wire loads (floorplan sketch above)
XW1p n1p vss cparasitic C=7.6f
XW1n n1n vss cparasitic C=7.6f
XW2p n2p vss cparasitic C=7.6f
XW2n n2n vss cparasitic C=7.6f
XW3p outp vss cparasitic C=17.7f
XW3n outn vss cparasitic C=17.7f
XWbn vbn vss cparasitic C=22f
XWbp vbp vss cparasitic C=22f
.ends vco
