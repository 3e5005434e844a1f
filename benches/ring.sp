* ring bench: rows ring_low, ring_high, band_overlap, band_hold, preset_bracket (window, bands, preset, temperature)
* (open-loop drift has a bench of its own, benches/drift.sp)
*
* DUT: vco (replica bias, 3 x delay_cell, 3 x cap_bank, wire loads) loaded by d2s, whose clk drives the
* tspc_div2; both charge pumps on the swept vctrl and iprop with their outputs held at the node voltage
* (DR-4); vc_preset on a node of its own (its level is read, then applied to vctrl); the pfd for its reset
* pulse t_reset. The run's temperature is T (signoff's), the other end of -40/125 C is T2.
* Part 1 (dc, at T and again at T2): the usable control window (R-3 as RR-3 corrects it), the widest
*   contiguous run of vctrl where all hold:
*   - tail in saturation: in a probe stage steered at the ring's levels, the tail's drain stays at or above
*     the tail device's saturation voltage (vdss of a copy at the same bias)
*   - full swing: that probe's low output within 10 % of the swing (vdd - vctrl) of vctrl, above or below it
*     (a tail that outpulls its loads pulls the output below vctrl), and the stage's
*     small-signal gain at the ring's balanced point >= 2.4 (a three-stage ring needs 2, kept with 20 %)
*   - symmetric load in strong inversion: the probe's load PMOS at the low output (Vsg = vdd - vctrl) has
*     an overdrive vgt >= 0.1 V; below it the load's I-V is exponential, not the symmetric square law that
*     the replica bias and the loop's K_V rely on (with the pumps' +-20 % alone the window ran to 1.0 V,
*     where the ring carries I_D ~ 5 uA)
*   - each pump at its code delivers within +-20 % of code x I_D / 1024 (I_D: the probe stage's supply
*     current), up and down: integral at the code tied on Xcpi (icode below, 15), proportional at 58 (Xcpp).
*     Not at the pump-code table's other integral codes (6..35 over N = 12..20): one code a run, tied on
*     Xcpi (a third pump as a code probe made the ops fail or take minutes, docs/notes/ring.md)
*   - the integral pump's |I_dn / I_up - 1| x t_reset <= 40 ps (the static-phase-error design budget);
*     t_reset is the pfd's reset pulse (up and dn both high at zero phase error) measured here at the same
*     temperature, its outputs loaded with 20 fF as in benches/pfd.sp
* Part 2 (tran, at T): every band at the window's low end, the preset level and the high end; frequency
*   from d2s.clk, at least 50 steps a cycle, 4 periods after 4 periods (>= 2 ns) of start-up. Rows from
*   the ends; for each target 0.6 .. 1.0 GHz the band the search picks at the preset (nearest in ratio), the
*   vctrl move from preset to lock in it (lock vctrl interpolated in ln f between the three points) and
*   the preset's bracket of the targets (R-8).
* Part 3 (at T2): window and preset there, the picked bands at its ends and preset, and each target's lock
*   vctrl at T2 in the band picked at T: band_hold_margin_mv, its distance to the nearer window end (C-2;
*   negative = out). The run at -40 C checks cold-to-hot, the run at 125 C hot-to-cold.
*
*** OPTIONS
* itl1, itl2: Newton iteration limits of an op and of a dc sweep point (ngspice's 100 and 50 by default).
* At slow -40 C the ring's bias nears cut-off at the window's top; at the default limits the first op and
* the dc sweep with the pumps sinking (vctrl 0.63 V) fell through gmin and source stepping and failed;
* at 1000 both converge (design-notes, ring 14). The limits change no solution that converges.
.option num_threads=1 itl1=1000 itl2=1000
*** PARAMETERS
* vdd: from the corner ({vdd}); vc: swept control; bb2..bb0: band code; pup / pdn: pump states (dc part);
.param vc=0.55 bb2=0 bb1=0 bb0=0 pup=0 pdn=0
*** SUPPLIES AND SOURCES
Vdd vdd 0 {vdd}
* control voltage through 1 kOhm (the pump currents of the dc part flow here; < 15 mV drop)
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
* pump codes, static high bits through 1 kOhm (register outputs): integral code 15 = 001111, the pump-code
* table's code at N = 20 (M = 10) in band 1, the band the search picks for 1.0 GHz at tt (ring tt -40 C);
* proportional code 58 = 111010, pll_ctrl's PCODE (bands 1..7; band 1 here)
Vk ks 0 {vdd}
Rk3 ks k3 1k
Rk2 ks k2 1k
Rk1 ks k1 1k
Rk0 ks k0 1k
Rp5 ks p5 1k
Rp4 ks p4 1k
Rp3 ks p3 1k
Rp1 ks p1 1k
* proportional pump output held at the iprop node's own voltage (= vbp with no pump current): the
* bench's holding source (measurement fixture, not part of the IP); its current is the pump's
Eip ipx 0 vbp 0 1
Vip ipx iprop 0
* preset: preset_n low through 1 kOhm; the cell's output node vpre carries C1 (48 pF, as in spice/pll.spice)
Vpn pns 0 0
Rpn pns preset_n 1k
* pfd inputs: one rising edge each at 1 ns (bench stimulus, 50 ps edges) through kit buf_2 drivers
Vref refs 0 pulse(0 {vdd} 1n 50p 50p 1 2)
xbref refd refs vdd 0 sg13g2_buf_2
Vfb fbs 0 pulse(0 {vdd} 1n 50p 50p 1 2)
xbfb fbd fbs vdd 0 sg13g2_buf_2
* temperature read-out (the run's own temperature, for the switch to the other end)
Btk tk 0 V=temper
Rtk tk 0 1meg
*** DUT and its LOAD
* the level above the leaf cells (signoff supplies the cells and models; ROOT is the project's folder)
.include $ROOT/spice/vco.spice
Xvco vctrl iprop b2 b1 b0 outp outn vbn vbp vdd 0 vco
Xd2s outp outn vbn clk vdd 0 d2s
Xdiv clk rst_n q vdd 0 tspc_div2
* integral pump (code 15) on vctrl, proportional pump (code 58) on iprop
Xcpi up up_b dn dn_b 0 0 k3 k2 k1 k0 vbn vbp en vctrl vdd 0 cp
Xcpp up up_b dn dn_b p5 p4 p3 0 p1 0 vbn vbp en iprop vdd 0 cp
* d2s output wire to the divider (~60 um Metal2, as at the top level)
XWclk clk 0 cparasitic C=10f
* preset cell and its load C1 (cap_cmim, two 126.5 um squares: 48 pF, as at the top level)
Xpre preset_n vpre vdd 0 vc_preset
XC1 vpre 0 cap_cmim w=126.5u l=126.5u m=2
* pfd, outputs loaded with 20 fF (two pumps' inputs and their wires, as in benches/pfd.sp)
Xpfd refd fbd rst_n pu pub pd pdb vdd 0 pfd
XWpu pu 0 cparasitic C=20f
XWpub pub 0 cparasitic C=20f
XWpd pd 0 cparasitic C=20f
XWpdb pdb 0 cparasitic C=20f
* window probes (measurement fixtures, not IP): a copy of the stage steered statically with its
* inputs at the ring's levels (high 0.15 V below vdd: the ring's outputs top out there at tt; low at
* vctrl), supply metered (its current is I_D); and a copy of the tail device whose drain follows the
* probe's tail node, read for its saturation voltage vdss
Vhi phi 0 {vdd-0.15}
Vpb vdd vpb 0
Xpb phi vctrl vbn vbp pb_p pb_n vpb 0 delay_cell
Etd ntd 0 xpb.tail 0 1
XTS ntd vbn 0 0 sg13_lv_nmos w=48u l=0.26u ng=16 m=1 as=10.02p ad=9.12p ps=60.68u pd=54.08u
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
* printed (T: the run's temperature; T2 the other end):
*   window_lo_v window_hi_v, t_reset_ps, preset_v, preset_margin_mv (preset above the window's low end),
*   f_b<k>_lo_ghz f_b<k>_hi_ghz, f_lowest_ghz f_highest_ghz overlap_min_pct, f_b<k>_preset_ghz,
*   preset_bracket_pct (worst over 0.6 and 1.0 GHz of the fastest band's excess over 1.0 GHz and the slowest
*   band's room under 0.6 GHz at the preset, in %; negative = not bracketed), pick_<t>_band and move_<t>_mv
*   for t = 0p6 .. 1p0 (GHz), lock_margin_mv (worst distance of a lock vctrl at T to the nearer window end),
*   window2_lo_v window2_hi_v preset2_v (at T2), hold_<t>_mv, band_hold_margin_mv
*** CONTROL
* The dc sweeps start each from a fresh op at 1.0 V after a reset (an op reached from another pump state
* failed at slow -40 C). A reset drops the save list and puts the temperature back to the netlist's, so both
* are set again after it. The transient runs change sources with alter and no reset, so that each op starts
* from the last solution (an op from scratch at each point took most of a run's time).
* Picks: the code between '* pick NAME: begin' and '* pick NAME: end' reads only vectors and variables set
* before it and prints its figures (tests/test_deck_picks.py runs each block on planted values).
.control
set num_threads=1
* extra evenly spaced points a band over the window at T, for the tuning plot only (0 for sign-off)
set nplot = 0
* passes: 1 = this run's temperature T only; 2 (sign-off) adds the other temperature end T2 and the band-hold
* check (C-2, band_hold_margin_mv). Two passes take 25-31 minutes a run with eight runs side by side (signoff
* sim at tt, slow and fast together, 2026-12-22), so the bench is given 75 minutes in signoff/pll.toml
set passes = 2
* the integral code tied on Xcpi (its ties belong to the pump's lines above)
set icode = 15
op
let t0 = v(tk)
set t0s = "$&t0"
let vddv = v(vdd)
set vddvs = "$&vddv"
setplot new
set keep = $curplot
let tvals = vector(2)
let wlo = vector(2)
let whi = vector(2)
let vpre = vector(2)
let treset = vector(2)
let fpt = vector(8 * 3)
let vpt = vector(8 * 3)
let fpt2 = vector(8 * 3)
let vpt2 = vector(8 * 3)
let tgt = vector(5)
let tgt[0] = 0.6
let tgt[1] = 0.7
let tgt[2] = 0.8
let tgt[3] = 0.9
let tgt[4] = 1.0
let pick = vector(5)
let vlock = vector(5)
let nbad = 0
shell rm -f ring_tuning.dat
let t0 = $t0s
let t1 = 125
if t0 > 50
  let t1 = -40
end
let tvals[0] = t0
let tvals[1] = t1
set t1s = "$&t1"
echo "ring: run at $t0s C, other end $t1s C"
let pass = 0
while pass < $passes
* ---- part 1: usable window (dc) at this pass's temperature ----
* both pumps sourcing (up alone), then sinking (dn alone); each state in two sweeps that start from a fresh
* op near 0.55 V (an op at 1.0 V from scratch failed at slow -40 C with the pumps on), one up to 1.0 V and
* one down to 0.2 V, joined into one table from 1.0 V down in 10 mV steps (index k: vctrl source 1.0 - 0.01 k)
  let nsw = 81
  let cxq = vector(81)
  let cxp = vector(81)
  let idd = vector(81)
  let iqu = vector(81)
  let iqd = vector(81)
  let ipu = vector(81)
  let ipd = vector(81)
  let vcn = vector(81)
  let sat = vector(81)
  let swg = vector(81)
  let gain = vector(81)
  let vov = vector(81)
  let st = 0
  while st < 2
    let pu1 = 1 - st
    alterparam pup = $&pu1
    alterparam pdn = $&st
    let hf = 0
    while hf < 2
*     up to three starts: an op that fails from scratch at one level often converges 30 mV away
      let tr = 0
      while tr < 3
        reset
        setplot $keep
        if pass = 1
          option temp=$t1s
        end
        save all @n.xts.nsg13_lv_nmos[vdss] @n.xpb.xm5.nsg13_lv_pmos[vgt]
        setplot $keep
        let lastlen = 0
        if hf = 0
          let vs = 0.55 - 0.03 * tr
          dc Vc $&vs 1.0 0.01
        else
          let vs = 0.55 + 0.03 * tr
          dc Vc $&vs 0.2 -0.01
        end
*       a failed dc leaves no plot or an empty one: judged by the length of the swept source's vector (a
*       failed let keeps lastlen at 0)
        set ph = $curplot
*       placeholders: a record that can't be read (a probe device renamed, a node gone) leaves its placeholder,
*       one point long, and the length test below stops the bench rather than judge without it
        let xs = vector(1) - 99
        let xo = vector(1) - 99
        let xc = v(vcs)
        let xq = abs(i(vc))
        let xp = abs(i(vip))
        let xi = abs(i(vpb))
        let xv = v(vctrl)
        let xs = @n.xts.nsg13_lv_nmos[vdss] - v(xpb.tail)
        let xw = (v(pb_n) - v(vctrl)) / (mean(v(vdd)) - v(vctrl))
        let xg = (v(pg_p) - v(pg_n)) / 0.01
        let xo = @n.xpb.xm5.nsg13_lv_pmos[vgt]
        let xr = mean(v(vpre))
        setplot $keep
        strcmp same $ph $keep
        if $same = 0
          let lastlen = 0
        else
          let lastlen = length({$ph}.xc)
        end
        if lastlen > 29
*         (a length taken inside an if's test is not evaluated there: each is a vector first)
          let lxo = length({$ph}.xo)
          let lxs = length({$ph}.xs)
          if lxo ne lastlen
            echo "ring: the window probe's load vgt was not recorded (@n.xpb.xm5.nsg13_lv_pmos[vgt])"
            quit
          end
          if lxs ne lastlen
            echo "ring: the window probe's tail vdss - vds was not recorded"
            quit
          end
        end
        if lastlen < 30
          echo "ring: a dc sweep found no operating point from $&vs V; next start"
          if $same <> 0
            destroy $ph
          end
          let tr = tr + 1
        else
          let tr = 9
        end
      end
      if tr < 5
        echo "ring: no dc operating point at three starts (pass $&pass)"
        quit
      end
      let npt = length({$ph}.xc)
      let m = 0
      while m < npt
        let k = floor((1.0 - {$ph}.xc[m]) * 100 + 0.5)
        if st = 0
          let iqu[k] = {$ph}.xq[m]
          let ipu[k] = {$ph}.xp[m]
        else
          let iqd[k] = {$ph}.xq[m]
          let ipd[k] = {$ph}.xp[m]
          let idd[k] = {$ph}.xi[m]
          let vcn[k] = {$ph}.xv[m]
          let sat[k] = {$ph}.xs[m]
          let swg[k] = {$ph}.xw[m]
          let gain[k] = {$ph}.xg[m]
          let vov[k] = {$ph}.xo[m]
          let vpre[pass] = {$ph}.xr
        end
        let m = m + 1
      end
      destroy $ph
      let hf = hf + 1
    end
    let st = st + 1
  end
* ---- pumps off; from here on no reset (sources by alter): each op starts from the last solution ----
  alterparam pup = 0
  alterparam pdn = 0
  reset
  setplot $keep
  if pass = 1
    option temp=$t1s
  end
* ---- the pfd's reset pulse at this temperature ----
  tran 4p 2.6n 0 4p
  set tp = $curplot
  let vh = 0.5 * mean(v(vdd))
  meas tran tur when v(pu)=vh rise=1
  meas tran tuf when v(pu)=vh fall=1
  meas tran tdr when v(pd)=vh rise=1
  meas tran tdf when v(pd)=vh fall=1
  let tres = 0.5 * ((tuf - tur) + (tdf - tdr))
  set tress = "$&tres"
  setplot $keep
  destroy $tp
  let tres = $tress
  let treset[pass] = tres
* ---- window: all tests ----
  let inp = 58 / 1024 * idd
  let inq = $icode / 1024 * idd
  let okp = (abs(ipu / inp - 1) le 0.2) * (abs(ipd / inp - 1) le 0.2)
  let okq = (abs(iqu / inq - 1) le 0.2) * (abs(iqd / inq - 1) le 0.2)
  let spe = abs(iqd / iqu - 1) * tres
  let okr = spe le 40e-12
  let ok = (sat le 0) * (abs(swg) le 0.10) * (gain ge 2.4) * (vov ge 0.1) * okq * okp * okr
* pick window_run: begin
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
    let a1 = tvals[pass]
    echo "ring: no usable window at $&a1 C (longest run $&best points)"
    let c1 = mean(sat le 0) * n
    let c2 = mean(abs(swg) le 0.10) * n
    let c3 = mean(gain ge 2.4) * n
    let c4 = mean(vov ge 0.1) * n
    let c5 = mean(okq) * n
    let c6 = mean(okp) * n
    let c7 = mean(okr) * n
    let c8 = vecmax(iqu / inq)
    let c9 = vecmin(iqu / inq)
    let c0 = vecmin(iqd / inq)
    echo "ring: points passing (of $&n): tail $&c1, swing $&c2, gain $&c3, load vgt $&c4, integral pump $&c5, proportional pump $&c6, ratio $&c7; integral up / nominal $&c9 .. $&c8, dn / nominal from $&c0"
    quit
  end
* the sweeps run from 1.0 V down, so the run's first index is its high end
  let ilo = bend - best + 1
  let wlo[pass] = vcn[bend]
  let whi[pass] = vcn[ilo]
  let a1 = wlo[pass]
  let a2 = whi[pass]
  let a3 = vpre[pass]
  let a4 = 1000 * (vpre[pass] - wlo[pass])
  let a5 = tres * 1e12
  if pass = 0
    echo "ring: pump codes: integral $icode (Xcpi), proportional 58 (Xcpp), LSB I_D/1024"
    echo "window_lo_v = $&a1"
    echo "window_hi_v = $&a2"
    echo "t_reset_ps = $&a5"
    echo "preset_v = $&a3"
    echo "preset_margin_mv = $&a4"
  else
    echo "ring: at $t1s C: window $&a1 .. $&a2 V, t_reset $&a5 ps, preset $&a3 V ($&a4 mV above the low end)"
    echo "window2_lo_v = $&a1"
    echo "window2_hi_v = $&a2"
    echo "preset2_v = $&a3"
  end
* pick window_run: end
* what bounds each end (the first failing test just outside it)
  let kl = ilo - 1
  let kh = bend + 1
  if kl >= 0
    let c1 = sat[kl]
    let c2 = swg[kl]
    let c3 = gain[kl]
    let c4 = iqu[kl] / inq[kl] - 1
    let c5 = iqd[kl] / inq[kl] - 1
    let c6 = ipu[kl] / inp[kl] - 1
    let c7 = ipd[kl] / inp[kl] - 1
    let c8 = spe[kl] * 1e12
    let c0 = vov[kl]
    echo "ring: above the window: tail vdss - vds $&c1, swing floor $&c2, gain $&c3, load vgt $&c0, int up $&c4, int dn $&c5, prop up $&c6, prop dn $&c7, int ratio x t_reset $&c8 ps"
  end
  if kh < n
    let c1 = sat[kh]
    let c2 = swg[kh]
    let c3 = gain[kh]
    let c4 = iqu[kh] / inq[kh] - 1
    let c5 = iqd[kh] / inq[kh] - 1
    let c6 = ipu[kh] / inp[kh] - 1
    let c7 = ipd[kh] / inp[kh] - 1
    let c8 = spe[kh] * 1e12
    let c0 = vov[kh]
    echo "ring: below the window: tail vdss - vds $&c1, swing floor $&c2, gain $&c3, load vgt $&c0, int up $&c4, int dn $&c5, prop up $&c6, prop dn $&c7, int ratio x t_reset $&c8 ps"
  end
  let a1 = idd[ilo]
  let a2 = idd[bend]
  echo "ring: stage tail current I_D $&a1 A (high end) .. $&a2 A (low end)"
* ---- part 2 / part 3: bands at the window's ends and the preset ----
  let nb = 8
  if pass = 1
*   the distinct bands picked at T
    let blist = vector(8) * 0 - 1
    let nb = 0
    let j = 0
    while j < 5
      let seen = 0
      let m = 0
      while m < nb
        if blist[m] = pick[j]
          let seen = 1
        end
        let m = m + 1
      end
      if seen = 0
        let blist[nb] = pick[j]
        let nb = nb + 1
      end
      let j = j + 1
    end
  end
  let npts = 3
  if pass = 0
    let npts = 3 + $nplot
  end
  let ib = 0
  while ib < nb
    let bd = ib
    if pass = 1
      let bd = blist[ib]
    end
    let c2 = floor(bd / 4)
    let c1 = floor((bd - 4 * c2) / 2)
    let c0 = bd - 4 * c2 - 2 * c1
    let q2 = c2 * $vddvs
    let q1 = c1 * $vddvs
    let q0 = c0 * $vddvs
    alter vb2 dc = $&q2
    alter vb1 dc = $&q1
    alter vb0 dc = $&q0
    let p = 0
    let fprev = 0
    while p < npts
*     points: the window's low end, the preset, the high end; then (plot runs only) evenly spaced points
      if p = 0
        let vcp = wlo[pass]
      end
      if p = 1
        let vcp = vpre[pass]
      end
      if p = 2
        let vcp = whi[pass]
      end
      if p > 2
        let vcp = wlo[pass] + (whi[pass] - wlo[pass]) * (p - 2) / ($nplot + 1)
      end
      alter vc dc = $&vcp
*     frequency estimate, biased low (speed only; each run is checked below): from the band before at
*     the same point scaled by this band's own first point, or from the first pass's run of this band
      let fest = 3.5e9
      if pass = 0
        if bd > 0
          let fest = 0.85e9 * fpt[(bd - 1) * 3]
          if p > 0
            let fest = 0.9e9 * fpt[(bd - 1) * 3 + p] * fpt[bd * 3] / fpt[(bd - 1) * 3]
          end
        else
          if p = 1
            let fest = 0.45 * fprev
          end
          if p = 2
            let fest = 0.25 * fprev
          end
        end
        if p > 2
          let fest = 0.9e9 * fpt[bd * 3 + 2]
        end
      else
        let fest = 0.7e9 * fpt[bd * 3 + p]
        if p > 0
          let fest = 0.9e9 * fpt[bd * 3 + p] * fpt2[bd * 3] / fpt[bd * 3]
        end
      end
      if fest < 2e7
        let fest = 2e7
      end
*     step: 50 a cycle of 1.15 x the estimate; run length in periods of 1 / (0.8 x the estimate): the
*     estimates from the band before run up to ~1.2x high, and a run one period of 1 / estimate long
*     gave too few edges and a rerun (design-notes, ring 15). The step is at most 100 ps: d2s's output clk
*     switches in ~30 ps (80-20 %: 26 ps rising, 31 ps falling at slow -40 C), and at 367 ps steps (a 52
*     MHz point) the trapezoidal rule rang on clk and the divider's nodes from step to step until the next
*     edge stopped the run (design-notes, ring 16). Frequency from 4 periods after 4 of start-up (>= 2 ns):
*     after only 2 the ring still ran 0.1-0.7 % slow (tt -40 C, bands 0 and 1; most at the window's top)
      let tmx = 1 / (1.15 * fest) / 50
      if tmx > 1e-10
        let tmx = 1e-10
      end
      let tper = 1 / (0.8 * fest)
      let tries = 0
      let fok = 0
      while tries < 5
        let tset = 4 * tper
        if tset < 2e-9
          let tset = 2e-9
        end
        let tstop = tset + 7 * tper
        set tmxv = "$&tmx"
        set tstopv = "$&tstop"
        set tsetv = "$&tset"
        tran $tmxv $tstopv 0 $tmxv
        set tp = $curplot
        let vh = 0.5 * mean(v(vdd))
        let ta = -1
        let tb = -1
*       count clk's rising crossings after start-up first, so that no meas is asked for a missing edge
        let abv = v(clk) gt vh
        let nn1 = length(abv) - 1
        let nn2 = length(abv) - 2
        let rse = (abv[1,$&nn1] - abv[0,$&nn2]) gt 0.5
        let late = time[1,$&nn1] gt $tsetv
        let nrise = mean(rse * late) * length(rse)
        if nrise >= 6
          meas tran ta when v(clk)=vh rise=1 td=$tsetv > /dev/null
          meas tran tb when v(clk)=vh rise=5 td=$tsetv > /dev/null
        end
        set tav = "$&ta"
        set tbv = "$&tb"
        setplot $keep
        destroy $tp
        let tries = tries + 1
        if $tav > 0
          if $tbv > $tav
*           measured: keep it if the step gave at least 50 points a cycle, else rerun finer
            let tmeas = ($tbv - $tav) / 4
            if tmeas >= 50 * tmx
              let fok = 1
              let tries = 9
            else
              let tmx = tmeas / 55
              if tmx > 1e-10
                let tmx = 1e-10
              end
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
        let f = 4 / ($tbv - $tav)
        let fprev = f
        let fg = f / 1e9
        let a1 = tvals[pass]
        echo "ring: $&a1 C band $&bd vctrl $&vcp f_ghz $&fg"
        if pass = 0
          echo "$&bd $&vcp $&fg" >> ring_tuning.dat
        end
      else
        let a1 = tvals[pass]
        echo "ring: $&a1 C band $&bd vctrl $&vcp no clock edges"
        let nbad = nbad + 1
        let fg = 1e-3
        let fprev = 0
      end
      if p < 3
        if pass = 0
          let fpt[bd * 3 + p] = fg
          let vpt[bd * 3 + p] = vcp
        else
          let fpt2[bd * 3 + p] = fg
          let vpt2[bd * 3 + p] = vcp
        end
      end
      let p = p + 1
    end
    let ib = ib + 1
  end
  if nbad > 0
    echo "ring: $&nbad runs without a clock; no summary figures"
    quit
  end
  if pass = 0
*   ---- rows from the window's ends ----
    let k = 0
    while k < 8
      let a1 = fpt[k * 3]
      let a2 = fpt[k * 3 + 2]
      let a3 = fpt[k * 3 + 1]
      set bs = "$&k"
      echo "f_b{$bs}_lo_ghz = $&a1"
      echo "f_b{$bs}_hi_ghz = $&a2"
      echo "f_b{$bs}_preset_ghz = $&a3"
      let k = k + 1
    end
* pick band_ends: begin
    let flo = fpt[7 * 3 + 2]
    if fpt[7 * 3] < flo
      let flo = fpt[7 * 3]
    end
    let fhi = fpt[0]
    if fpt[2] > fhi
      let fhi = fpt[2]
    end
    echo "f_lowest_ghz = $&flo"
    echo "f_highest_ghz = $&fhi"
* pick band_ends: end
* pick overlap_min_pct: begin
    let ovm = 1e9
    let k = 0
    while k < 7
      let ov = 100 * (fpt[(k + 1) * 3] - fpt[k * 3 + 2]) / fpt[k * 3 + 2]
      echo "ring: overlap of band $&k with the next: $&ov %"
      if ov < ovm
        let ovm = ov
      end
      let k = k + 1
    end
    echo "overlap_min_pct = $&ovm"
* pick overlap_min_pct: end
*   band frequency ratios at the preset (for the pump-code table)
    let k = 1
    while k < 8
      let a1 = fpt[k * 3 + 1] / fpt[1]
      echo "ring: f(band $&k) / f(band 0) at the preset: $&a1"
      let k = k + 1
    end
*   ---- the preset's bracket of 0.6 and 1.0 GHz (R-8) ----
* pick preset_bracket_pct: begin
    let fmaxp = fpt[1]
    let fminp = fpt[1]
    let k = 0
    while k < 8
      if fpt[k * 3 + 1] > fmaxp
        let fmaxp = fpt[k * 3 + 1]
      end
      if fpt[k * 3 + 1] < fminp
        let fminp = fpt[k * 3 + 1]
      end
      let k = k + 1
    end
    let br1 = 100 * (fmaxp / 1.0 - 1)
    let br2 = 100 * (1 - fminp / 0.6)
    let brk = br1
    if br2 < brk
      let brk = br2
    end
    echo "ring: at the preset the fastest band makes $&fmaxp GHz, the slowest $&fminp GHz"
    echo "preset_bracket_pct = $&brk"
* pick preset_bracket_pct: end
  end
* ---- lock vctrl of each target in its band: ln f linear between the three points (sorted by vctrl) ----
* pick lock_margins: begin
  let lmin = 1e9
  let j = 0
  while j < 5
    if pass = 0
*     the band the search picks: nearest in ratio at the preset
      let bestd = 1e9
      let k = 0
      while k < 8
        let d = abs(ln(fpt[k * 3 + 1] / tgt[j]))
        if d < bestd
          let bestd = d
          let pick[j] = k
        end
        let k = k + 1
      end
    end
    let bd = pick[j]
    let xv = vector(3)
    let yv = vector(3)
    let u = 0
    while u < 3
      if pass = 0
        let xv[u] = vpt[bd * 3 + u]
        let yv[u] = ln(fpt[bd * 3 + u])
      else
        let xv[u] = vpt2[bd * 3 + u]
        let yv[u] = ln(fpt2[bd * 3 + u])
      end
      let u = u + 1
    end
*   sort the three points by vctrl (the preset may fall outside the window)
    let s = 0
    while s < 2
      let u = 0
      while u < 2
        if xv[u] > xv[u + 1]
          let tx = xv[u]
          let xv[u] = xv[u + 1]
          let xv[u + 1] = tx
          let ty = yv[u]
          let yv[u] = yv[u + 1]
          let yv[u + 1] = ty
        end
        let u = u + 1
      end
      let s = s + 1
    end
    let tj = tgt[j]
    let yt = ln(tj)
*   segment: the first if the target is at or above the middle point's frequency, else the second; beyond
*   the ends the end segment's line is extended (a lock outside the measured range)
    let sg = 1
    if yt >= yv[1]
      let sg = 0
    end
    let xa = xv[sg]
    let xb = xv[sg + 1]
    let ya = yv[sg]
    let yb = yv[sg + 1]
    let vl = xa + (yt - ya) * (xb - xa) / (yb - ya)
    let mg = 1000 * (vl - wlo[pass])
    let mh = 1000 * (whi[pass] - vl)
    if mh < mg
      let mg = mh
    end
    if mg < lmin
      let lmin = mg
    end
    let tg10 = floor(tj * 10 + 0.5)
    set ts = "0p$&tg10"
    if tg10 > 9.5
      set ts = "1p0"
    end
    if pass = 0
      let vlock[j] = vl
      let mv = 1000 * (vl - vpre[0])
      let pb = pick[j]
      echo "pick_{$ts}_band = $&pb"
      echo "move_{$ts}_mv = $&mv"
      echo "ring: $&tj GHz at $t0s C: band $&pb, lock vctrl $&vl V"
    else
      echo "hold_{$ts}_mv = $&mg"
      echo "ring: $&tj GHz in band $&bd at $t1s C: lock vctrl $&vl V"
    end
    let j = j + 1
  end
  if pass = 0
    echo "lock_margin_mv = $&lmin"
  else
    echo "band_hold_margin_mv = $&lmin"
  end
* pick lock_margins: end
  let pass = pass + 1
end
quit
.endc
.end
