* ring bench: rows ring_low, ring_high, band_overlap (usable window, every band at both ends, tuning data)
*
* DUT: vco (replica bias, 3 x delay_cell, 3 x cap_bank, wire loads) loaded by d2s, whose clk drives the
* tspc_div2; both charge pumps sit at their in-use codes on the swept vctrl (integral, code 1) and on
* iprop (proportional, code 12), with their outputs held at the node voltage (DR-4).
* Part 1 (dc): the usable control window, vctrl where all hold, the widest contiguous run:
*   - integral pump up/down currents match within 10 %: |Iup - Idn| / mean <= 0.10
*   - proportional pump up/down currents match within 5 %
*   - tail in saturation: in a probe stage steered at the ring's levels, the tail's drain stays at or
*     above the tail device's saturation voltage (vdss of a copy at the same bias)
*   - full swing: that probe's low output within 10 % of the swing (vdd - vctrl) of vctrl, and the
*     stage's small-signal gain at the ring's balanced point >= 2.4 (a three-stage ring needs 2 to
*     start, kept with 20 % margin)
* Part 2 (tran): each band at NPT points from the window's low end (fast) to its high end (slow);
*   frequency from d2s.clk, at least 50 steps a cycle, 10 periods after 4 periods (>= 4 ns) of start-up.
*   Writes ring_tuning.dat (band vctrl_v f_ghz) in the run folder for scripts/plot_tuning.py.
*
*** OPTIONS
.option num_threads=1
*** PARAMETERS
* vdd: from the corner ({vdd}); vc: swept control; bb2..bb0: band code; pup / pdn: pump states (dc part)
.param vc=0.55 bb2=0 bb1=0 bb0=0 pup=0 pdn=0
*** SUPPLIES AND SOURCES
Vdd vdd 0 {vdd}
* control voltage through 1 kOhm (the pump current measured in the dc part flows here; < 15 mV drop)
Vc vcs 0 {vc}
Rc vcs vctrl 1k
* band code: static levels through 1 kOhm
Vb2 b2s 0 {bb2*vdd}
Rb2 b2s b2 1k
Vb1 b1s 0 {bb1*vdd}
Rb1 b1s b1 1k
Vb0 b0s 0 {bb0*vdd}
Rb0 b0s b0 1k
* pump inputs: static levels through 1 kOhm (dc part: up alone, then dn alone; tran part: both off)
Vup ups 0 {pup*vdd}
Rup ups up 1k
Vupb upbs 0 {(1-pup)*vdd}
Rupb upbs up_b 1k
Vdn dns 0 {pdn*vdd}
Rdn dns dn 1k
Vdnb dnbs 0 {(1-pdn)*vdd}
Rdnb dnbs dn_b 1k
Ven ens 0 {vdd}
Ren ens en 1k
Rrst ens rst_n 1k
* integral code 1 = 0001 (icode of the loop bench)
Vk0 k0s 0 {vdd}
Rk0 k0s k0 1k
* proportional pump output held at the iprop node's own voltage (= vbp with no pump current): the
* bench's holding source (measurement fixture, not part of the IP); its current is the pump's
Eip ipx 0 vbp 0 1
Vip ipx iprop 0
*** DUT and its LOAD
* the level above the leaf cells (signoff supplies the cells and models; ROOT is the project's folder)
.include $ROOT/spice/vco.spice
Xvco vctrl iprop b2 b1 b0 outp outn vbn vbp vdd 0 vco
Xd2s outp outn clk vdd 0 d2s
Xdiv clk rst_n q vdd 0 tspc_div2
* integral pump (code 1) on vctrl, proportional pump (code 12 = 1100, tied as in spice/pll.spice) on iprop
Xcpi up up_b dn dn_b 0 0 0 k0 vbn vbp en vctrl vdd 0 cp
Xcpp up up_b dn dn_b vdd vdd 0 0 vbn vbp en iprop vdd 0 cp
* d2s output wire to the divider (~60 um Metal2, as at the top level)
XWclk clk 0 cparasitic C=10f
* window probes (measurement fixtures, not IP): a copy of the stage steered statically with its
* inputs at the ring's levels (high 0.15 V below vdd: the ring's outputs top out there at tt; low at
* vctrl), supply metered (its current is I_D); and a copy of the tail device whose drain follows the
* probe's tail node, read for its saturation voltage vdss
Vhi phi 0 {vdd-0.15}
Vpb vdd vpb 0
Xpb phi vctrl vbn vbp pb_p pb_n vpb 0 delay_cell
Etd ntd 0 xpb.tail 0 1
XTS ntd vbn 0 0 sg13_lv_nmos w=24u l=0.26u ng=8 m=1 as=5.46p ad=4.56p ps=33.64u pd=27.04u
* small-signal gain probe: a copy of the stage driven +-5 mV about the ring's own dc (balanced) level
Egp gp 0 outp 0 1
Vgp gpp gp 5m
Vgn gp gpn 5m
Xpg gpp gpn vbn vbp pg_p pg_n vdd 0 delay_cell
* start-up kick (bench stimulus, not IP): a 100 uA, 200 ps charge into outp at 50 ps stands in for the noise
* that starts a ring in silicon; an .ic holding outp and outn apart made the slow corner's operating point
* fail to converge at -40 C
Ikick 0 outp pulse(0 100u 50p 20p 20p 200p 1)
*** MEASURES
* printed: window_lo_v window_hi_v, f_b<k>_lo_ghz f_b<k>_hi_ghz, f_lowest_ghz f_highest_ghz overlap_min_pct
*** CONTROL
.control
set num_threads=1
* points a band across the window, both ends included (2 for sign-off; the tuning curves of
* docs/plots/tuning_tt.png come from a run of this deck with npt = 4)
set npt = 2
save all @n.xts.nsg13_lv_nmos[vdss]
* ---- part 1: usable window (dc), up alone (plot dc1) then dn alone ----
alterparam pup=1
alterparam pdn=0
reset
dc Vc 1.0 0.2 -0.01
* (this first analysis makes plot dc1, read back below as dc1.iiu and dc1.ipu)
let iiu = abs(i(vc))
let ipu = abs(i(vip))
alterparam pup=0
alterparam pdn=1
reset
dc Vc 1.0 0.2 -0.01
let vsup = mean(v(vdd))
let vcn = v(vctrl)
let iiu = dc1.iiu
let ipu = dc1.ipu
let iid = abs(i(vc))
let ipd = abs(i(vip))
let mi = abs(iiu - iid) / (0.5 * (iiu + iid) + 1e-15)
let mp = abs(ipu - ipd) / (0.5 * (ipu + ipd) + 1e-15)
let sat = @n.xts.nsg13_lv_nmos[vdss] - v(xpb.tail)
let swg = (v(pb_n) - vcn) / (vsup - vcn)
let gain = (v(pg_p) - v(pg_n)) / 0.01
let ok = (mi le 0.10) * (mp le 0.05) * (sat le 0) * (swg le 0.10) * (gain ge 2.4)
let n = length(ok)
let k = 0
let run = 0
let best = 0
let bend = -1
while k < n
  if ok[k] > 0.5
    let run = run + 1
    if run > best
      let best = run
      let bend = k
    end
  else
    let run = 0
  end
  let k = k + 1
end
if best < 2
  let a1 = vecmin(mi)
  let a2 = vecmin(mp)
  echo "ring: no usable window (longest run $&best points); least integral mismatch $&a1, least proportional $&a2"
  quit
end
* the sweeps run from 1.0 V down (from the low end the slow corner's operating point at -40 C does not
* converge with the pump sinking), so the run's first index is its high end
let ilo = bend - best + 1
let wlo = vcn[bend]
let whi = vcn[ilo]
echo "window_lo_v = $&wlo"
echo "window_hi_v = $&whi"
* what bounds each end (the first failing test just outside it)
let kl = ilo - 1
let kh = bend + 1
if kl >= 0
  let a1 = mi[kl]
  let a2 = mp[kl]
  let a3 = sat[kl]
  let a4 = swg[kl]
  let a5 = gain[kl]
  echo "ring: above the window: int mismatch $&a1, prop mismatch $&a2, tail vdss - vds $&a3, swing floor $&a4, stage gain $&a5"
end
if kh < n
  let a1 = mi[kh]
  let a2 = mp[kh]
  let a3 = sat[kh]
  let a4 = swg[kh]
  let a5 = gain[kh]
  echo "ring: below the window: int mismatch $&a1, prop mismatch $&a2, tail vdss - vds $&a3, swing floor $&a4, stage gain $&a5"
end
let a1 = iiu[ilo]
let a2 = iiu[bend]
let a3 = abs(i(vpb))[ilo]
let a4 = abs(i(vpb))[bend]
echo "ring: integral pump current $&a1 A .. $&a2 A; stage tail current I_D $&a3 A .. $&a4 A"
set wlo = "$&wlo"
set whi = "$&whi"
* ---- part 2: every band at npt points from the window's low end (fast) to its high end (slow) ----
alterparam pup=0
alterparam pdn=0
setplot new
set keep = $curplot
let fmin = vector(8) * 0
let fmax = vector(8) * 0
let fgrid = vector(8 * $npt) * 0
let nbad = 0
shell rm -f ring_tuning.dat
let bd = 0
while bd < 8
  let c2 = floor(bd / 4)
  let c1 = floor((bd - 4 * c2) / 2)
  let c0 = bd - 4 * c2 - 2 * c1
  alterparam bb2 = $&c2
  alterparam bb1 = $&c1
  alterparam bb0 = $&c0
  let p = 0
  while p < $npt
    let vcp = $wlo + ($whi - $wlo) * p / ($npt - 1)
    alterparam vc = $&vcp
    reset
*   estimate the frequency from the runs already made (speed only; each run is checked below)
    let fest = 4e9
    if bd > 0
      let fest = 0.85 * fgrid[(bd - 1) * $npt]
      if p > 0
        let fest = fgrid[(bd - 1) * $npt + p] * fgrid[bd * $npt] / fgrid[(bd - 1) * $npt]
      end
    else
      if p > 0
        let fest = 0.45 * fgrid[p - 1]
      end
    end
    let tmx = 1 / (1.15 * fest) / 50
    let tper = 1 / (0.8 * fest)
    let tries = 0
    let fok = 0
    while tries < 4
      let tset = 4 * tper
      if tset < 4e-9
        let tset = 4e-9
      end
      let tstop = tset + 12 * tper
      set tmxv = "$&tmx"
      set tstopv = "$&tstop"
      set tsetv = "$&tset"
      tran $tmxv $tstopv 0 $tmxv
      set tp = $curplot
      let vh = 0.5 * mean(v(vdd))
      let ta = -1
      let tb = -1
*     count clk's rising crossings after start-up first, so that no meas is asked for a missing edge
      let abv = v(clk) gt vh
      let nn1 = length(abv) - 1
      let nn2 = length(abv) - 2
      let rse = (abv[1,$&nn1] - abv[0,$&nn2]) gt 0.5
      let late = time[1,$&nn1] gt $tsetv
      let nrise = mean(rse * late) * length(rse)
      if nrise >= 12
        meas tran ta when v(clk)=vh rise=1 td=$tsetv > /dev/null
        meas tran tb when v(clk)=vh rise=11 td=$tsetv > /dev/null
      end
      set tav = "$&ta"
      set tbv = "$&tb"
      setplot $keep
      destroy $tp
      let tries = tries + 1
      if $tav > 0
        if $tbv > $tav
*         measured: keep it if the step gave at least 50 points a cycle, else rerun finer
          let tmeas = ($tbv - $tav) / 10
          if tmeas >= 50 * tmx
            let fok = 1
            let tries = 9
          else
            let tmx = tmeas / 55
            let tper = tmeas
          end
        else
          let tper = 2 * tper
        end
      else
        let tper = 2 * tper
      end
    end
    if fok > 0.5
      let f = 10 / ($tbv - $tav)
      let fgrid[bd * $npt + p] = f
      let fg = f / 1e9
      echo "ring: band $&bd vctrl $&vcp f_ghz $&fg"
      echo "$&bd $&vcp $&fg" >> ring_tuning.dat
      if p = 0
        let fmax[bd] = fg
        set bs = "$&bd"
        echo "f_b{$bs}_lo_ghz = $&fg"
      end
      if p = $npt - 1
        let fmin[bd] = fg
        set bs = "$&bd"
        echo "f_b{$bs}_hi_ghz = $&fg"
      end
    else
      echo "ring: band $&bd vctrl $&vcp no clock edges"
      let nbad = nbad + 1
      let fgrid[bd * $npt + p] = fest
    end
    let p = p + 1
  end
  let bd = bd + 1
end
if nbad > 0
  echo "ring: $&nbad runs without a clock; no summary figures"
  quit
end
* slowest band at whichever window end is lower; fastest band at whichever end is higher
let flo = fmin[7]
if fmax[7] < flo
  let flo = fmax[7]
end
let fhi = fmax[0]
if fmin[0] > fhi
  let fhi = fmin[0]
end
echo "f_lowest_ghz = $&flo"
echo "f_highest_ghz = $&fhi"
let ovm = 1e9
let bd = 0
while bd < 7
  let ov = 100 * (fmax[bd + 1] - fmin[bd]) / fmin[bd]
  echo "ring: overlap of band $&bd with the next: $&ov %"
  if ov < ovm
    let ovm = ov
  end
  let bd = bd + 1
end
echo "overlap_min_pct = $&ovm"
quit
.endc
.end
