* drift bench: row drift (R-1): open-loop drift of the ring's frequency at fixed vctrl, band 0, over 1.0 us
*
* DUT: vco (replica bias, 3 x delay_cell, 3 x cap_bank with every bank node off, wire loads) loaded by its d2s,
* whose clk drives the tspc_div2 and the top level's wire; vctrl held at 0.50 V (the 1.0 GHz lock points lie
* at 0.49-0.58 V over the corners; R-1's case was 0.518 V at slow) by a source through 1 kOhm on the loop's
* C1. (Held by the preset cell itself, the operating point at slow -40 C did not converge: docs/design-notes.md.)
* Band 0 switches every bank capacitor off: each off node is then held only by its keeper (cap_bank), the
* case of the first bank, whose floating nodes charged through the switches' drain junctions and moved the
* ring +0.38 % over 1.2 us at slow 125 C. A short bench of its own (the ring bench's other parts take many
* minutes), so that the planted fault bank_keeper_missing reruns only this.
* Measure: the frequency of d2s.clk from its rising edges over 0.10-0.55 us and 0.60-1.05 us of a 1.05 us run
* (the first 0.1 us is the ring's start), at 60 time steps a cycle of the ring's own frequency (at 23
* steps a cycle a development deck's windows wobbled by +-300 ppm, at 39 by +-2 ppm: docs/notes/ring.md);
* drift_ppm_per_us = |f2 - f1| / f1 / (time between the windows' centres).
*
*** OPTIONS
.option num_threads=1 method=trap
*** PARAMETERS
* vdd: from the corner ({vdd})
*** SUPPLIES AND SOURCES
Vdd vdd 0 {vdd}
* vctrl: a static level through 1 kOhm
Vc vcs 0 0.50
Rc vcs vctrl 1k
* band 0: every bank bit low, through 1 kOhm
Rb2 b2 0 1k
Rb1 b1 0 1k
Rb0 b0 0 1k
Rrst vdd rst_n 1k
* iprop: the proportional pump's node with no pump current (a zero current source, as the idle pump's output
* is); the pumps are left out: their legs load only vbn and vbp, which sit at DC here
Iip 0 iprop dc 0
*** DUT and its LOAD
.include $ROOT/spice/vco.spice
Xvco vctrl iprop b2 b1 b0 outp outn vbn vbp vdd 0 vco
Xd2s outp outn vbn clk vdd 0 d2s
Xdiv clk rst_n q vdd 0 tspc_div2
XWclk clk 0 cparasitic C=10f
XC1 vctrl 0 cap_cmim w=126.5u l=126.5u m=2
* start-up kick (bench stimulus, not IP): 100 uA for 200 ps into outp stands in for the noise that starts a ring
Ikick 0 outp pulse(0 100u 50p 20p 20p 200p 1)
*** MEASURES
* printed: drift_f1_ghz, drift_f2_ghz, drift_vctrl_v, drift_ppm_per_us
*** CONTROL
.control
set num_threads=1
op
let vcv = v(vctrl)
echo "drift_vctrl_v = $&vcv"
* step: 60 a cycle of the ring's own frequency, read from a 25 ns run at 6 ps (band 0 at 0.50 V runs
* 1.3-2.9 GHz over the corners; 6 ps is 57 steps a cycle at 2.9 GHz)
tran 6p 25n 0 6p
let vh = 0.5 * mean(v(vdd))
let pa = -1
let pb = -1
meas tran pa when v(clk)=vh rise=3 > /dev/null
meas tran pb when v(clk)=vh rise=13 > /dev/null
let fest = 0
if (pa > 0) and (pb > pa)
  let fest = 10 / (pb - pa)
end
if (fest < 0.3e9) or (fest > 6e9)
  echo "drift: the ring's frequency from the first 25 ns is not in 0.3-6 GHz: the ring did not run"
  quit
end
let tstp = 1 / (60 * fest)
if tstp > 15e-12
  let tstp = 15e-12
end
set tstpv = "$&tstp"
let a0 = fest / 1e9
echo "drift: ring at $&a0 GHz in the first 25 ns; step $tstpv s"
tran $tstpv 1.05u 0 $tstpv
let vh = 0.5 * mean(v(vdd))
let abv = v(clk) gt vh
let nn1 = length(abv) - 1
let nn2 = length(abv) - 2
let rse = (abv[1,$&nn1] - abv[0,$&nn2]) gt 0.5
let w1 = (time[1,$&nn1] gt 100n) * (time[1,$&nn1] lt 550n)
let w2 = (time[1,$&nn1] gt 600n) * (time[1,$&nn1] lt 1050n)
let n1 = mean(rse * w1) * length(rse)
let n2 = mean(rse * w2) * length(rse)
if (n1 < 40) or (n2 < 40)
  echo "drift: too few clock edges ($&n1, $&n2): the ring did not run"
  quit
end
let e1 = floor(n1) - 1
let e2 = floor(n2) - 1
meas tran da when v(clk)=vh rise=1 td=100n
meas tran db when v(clk)=vh rise=$&e1 td=100n
meas tran dcc when v(clk)=vh rise=1 td=600n
meas tran dd when v(clk)=vh rise=$&e2 td=600n
let fd1 = (e1 - 1) / (db - da)
let fd2 = (e2 - 1) / (dd - dcc)
let dtm = 0.5 * (dcc + dd) - 0.5 * (da + db)
let drift = abs(fd2 - fd1) / fd1 / (dtm * 1e6) * 1e6
let a1 = fd1 / 1e9
let a2 = fd2 / 1e9
echo "drift_f1_ghz = $&a1"
echo "drift_f2_ghz = $&a2"
echo "drift_ppm_per_us = $&drift"
quit
.endc
.end
