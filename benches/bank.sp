* bank bench: row bank_dnl: the band bank's steps, every code 0..7, in units of its mean step
*
* DUT: one cap_bank (both outputs), its outputs held at the ring's mid-swing level and loaded by the stage
* they sit on (a delay_cell's outputs and inputs of the next: here a copy of the stage at the ring's levels,
* so that its junction and gate capacitance load the node as in the vco).
* Band code: static register levels through 1 kOhm. Each output is driven at its dc level through 100 Ohm
* from an ac source of 1 mV (measurement fixture, not part of the IP); the capacitance it sees at 1 GHz is
* C = Im(I / V) / (2 pi f), with I the current into the node and V the node's own ac voltage.
* Figures (outp side, the outn side printed alike, the worse of the two judged):
*   (each code's capacitance at either node, bank plus stage, on a line 'bank: code k ...')
*   bank_lsb_ff: the mean step (C7 - C0) / 7
*   bank_dnl_lsb: the largest |step(k -> k+1) / mean step - 1| over k = 0..6, on either side. A binary
*   bank's steps are even when each bit's on-minus-off capacitance is 1, 2, 4 units; the step from code 3
*   to 4 carries the 4x bit's error against the two lower bits (the ring's bands move in even steps of
*   capacitance, the band search and the overlap budget assume it).
* A short bench of its own (an ac sweep a code), so that a fault in the bank reruns seconds, not the ring bench.
*
*** OPTIONS
.option num_threads=1
*** PARAMETERS
* vdd from the corner; vc: a control level inside every corner's window (0.50 V); the ring's outputs swing
* between vdd and about vc, so the node is held at their middle; bb2..bb0: band code
.param vc=0.50 vmid={(vdd+vc)/2} bb2=0 bb1=0 bb0=0
*** SUPPLIES AND SOURCES
Vdd vdd 0 {vdd}
Vb2 b2s 0 {bb2*vdd}
Rb2 b2s b2 1k
Vb1 b1s 0 {bb1*vdd}
Rb1 b1s b1 1k
Vb0 b0s 0 {bb0*vdd}
Rb0 b0s b0 1k
* the outputs: dc at the ring's mid-swing, ac 1 mV, through 100 Ohm; ammeters Vmp / Vmn in series
Vsp sp 0 dc {vmid} ac 1m
Rsp sp spm 100
Vmp spm outp 0
Vsn sn 0 dc {vmid} ac 1m
Rsn sn snm 100
Vmn snm outn 0
* the stage's bias: vbn and vbp from a static source through 1 kOhm at levels near the ring's (the load is a
* capacitance here; its value moves little with the bias)
Vbn vbns 0 0.55
Rbn vbns vbn 1k
Vbp vbps 0 {vc}
Rbp vbps vbp 1k
*** DUT and its LOAD
XB outp outn b2 b1 b0 vdd 0 cap_bank
* the stage whose outputs carry the bank (drain junctions of its loads and input pair)
Xst inp inn vbn vbp outp outn vdd 0 delay_cell
Vip inp 0 {vmid}
Vin inn 0 {vmid}
* the next stage's inputs on the same nodes (gate load)
Xnx outp outn vbn vbp nxp nxn vdd 0 delay_cell
*** CONTROL
.control
set num_threads=1
* results are kept in a plot of their own; each ac run's plot is read, then destroyed
setplot new
set keep = $curplot
let cp = vector(8)
let cn = vector(8)
let code = 0
while code < 8
  let c2 = floor(code / 4)
  let c1 = floor((code - 4 * c2) / 2)
  let c0 = code - 4 * c2 - 2 * c1
  alterparam bb2 = $&c2
  alterparam bb1 = $&c1
  alterparam bb0 = $&c0
  reset
  ac lin 1 1e9 1e9
  set tp = $curplot
  let cpv = imag(i(vmp) / v(outp)) / (2 * pi * 1e9)
  let cnv = imag(i(vmn) / v(outn)) / (2 * pi * 1e9)
  set cps = "$&cpv"
  set cns = "$&cnv"
  setplot $keep
  destroy $tp
  let cp[code] = $cps
  let cn[code] = $cns
  let a1 = cp[code] * 1e15
  let a2 = cn[code] * 1e15
  echo "bank: code $&code outp $&a1 fF outn $&a2 fF"
  let code = code + 1
end
let lsbp = (cp[7] - cp[0]) / 7
let lsbn = (cn[7] - cn[0]) / 7
if (lsbp <= 0) | (lsbn <= 0)
  echo "ERROR: bank: the capacitance does not rise from code 0 to 7 (outp step $&lsbp F, outn $&lsbn F)"
  quit 1
end
let dnl = 0
let k = 0
while k < 7
  let dp = abs((cp[k + 1] - cp[k]) / lsbp - 1)
  let dn = abs((cn[k + 1] - cn[k]) / lsbn - 1)
  if dp > dnl
    let dnl = dp
  end
  if dn > dnl
    let dnl = dn
  end
  let a1 = (cp[k + 1] - cp[k]) / lsbp - 1
  let a2 = (cn[k + 1] - cn[k]) / lsbn - 1
  echo "bank: step $&k to next: outp $&a1 LSB off, outn $&a2 LSB off"
  let k = k + 1
end
let a1 = lsbp * 1e15
echo "bank_lsb_ff = $&a1"
echo "bank_dnl_lsb = $&dnl"
quit 0
.endc
.end
