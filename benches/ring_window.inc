* ring_window.inc: the ring benches' circuit and their usable-window part (benches/ring.sp, benches/ring_hold.sp)
*
* DUT: vco (the drawn one, extracted, as signoff supplies it: replica bias, 3 x delay_cell, 3 x cap_bank, wire
* loads) loaded by d2s, whose clk drives the tspc_div2. Two forms of the rest, chosen by the parameter act
* (a deck changes it with alterparam and a reset):
*   act = 1 (the window, dc): both charge pumps on the swept vctrl and iprop with their outputs held at the
*     node voltage (DR-4); vc_preset on a node of its own with C1 (its level is read); the pfd for its reset
*     pulse t_reset
*   act = 0 (the band transients): in place of the pumps, their load on vbn and vbp: each pump hangs one
*     device on vbn, its mirror's input XMNR (W 6u, L 0.26u, ng 2), on its own bias branch (cascode XMNK,
*     diode XMPD m = 128), copied here with the cell's sizes and junctions; vbp is a pin of the pump that no
*     device uses; the pump cell draws no wire load on either. The pfd and the preset load neither vbn, vbp
*     nor the ring. The pumps are off in every transient (up and dn low): their outputs carry no current
* The window (a .control part at the end of this file), at the temperature of pass `pass` (0: the run's own
* temperature T, 1: the other end T2), the widest contiguous run of vctrl where all hold:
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
* It expects from the deck's .control part before it: the plot name keep, pass, t1s (T2), icode, and the
* vectors tvals, wlo, whi, vpre, treset (2 each); it leaves wlo, whi, vpre, treset [pass] and tres set, the
* pumps off (pup = pdn = 0) and act = 1.
*** OPTIONS
* itl1, itl2: Newton iteration limits of an op and of a dc sweep point (ngspice's 100 and 50 by default).
* At slow -40 C the ring's bias nears cut-off at the window's top; at the default limits the first op and
* the dc sweep with the pumps sinking (vctrl 0.63 V) fell through gmin and source stepping and failed;
* at 1000 both converge (design-notes, ring 14). The limits change no solution that converges.
.option num_threads=1 itl1=1000 itl2=1000
*** PARAMETERS
* vdd: from the corner ({vdd}); vc: swept control; bb2..bb0: band code; pup / pdn: pump states (dc part);
* act: 1 with the pumps, pfd and preset (window), 0 with the pumps' load alone (transients)
.param vc=0.55 bb2=0 bb1=0 bb0=0 pup=0 pdn=0 act=1
*** SUPPLIES AND SOURCES
* (with act = 1 the devices stand in the order of the ring deck before its split: the dc sweeps' Newton
* path, which turns on the matrix's order, converges as it did there at slow -40 C)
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
.if (act == 1)
* pump inputs: static levels through 1 kOhm (dc part: up alone, then dn alone)
Vup ups 0 {pup*vdd}
Rup ups up 1k
Vupb upbs 0 {(1-pup)*vdd}
Rupb upbs up_b 1k
Vdn dns 0 {pdn*vdd}
Rdn dns dn 1k
Vdnb dnbs 0 {(1-pdn)*vdd}
Rdnb dnbs dn_b 1k
.endif
* pumps' enable and the divider's reset high through 1 kOhm
Ven ens 0 {vdd}
.if (act == 1)
Ren ens en 1k
.endif
Rrst ens rst_n 1k
.if (act == 1)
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
.endif
* proportional pump output held at the iprop node's own voltage (= vbp with no pump current): the
* bench's holding source (measurement fixture, not part of the IP); its current is the pump's
Eip ipx 0 vbp 0 1
Vip ipx iprop 0
.if (act == 1)
* preset: preset_n low through 1 kOhm; the cell's output node vpre carries C1 (48 pF, as in spice/pll.spice)
Vpn pns 0 0
Rpn pns preset_n 1k
* pfd inputs: one rising edge each at 1 ns (bench stimulus, 50 ps edges) through kit buf_2 drivers
Vref refs 0 pulse(0 {vdd} 1n 50p 50p 1 2)
xbref refd refs vdd 0 sg13g2_buf_2
Vfb fbs 0 pulse(0 {vdd} 1n 50p 50p 1 2)
xbfb fbd fbs vdd 0 sg13g2_buf_2
.endif
* temperature read-out (the run's own temperature, for the switch to the other end)
Btk tk 0 V=temper
Rtk tk 0 1meg
*** DUT and its LOAD
* the level above the leaf cells (signoff supplies the cells and models; ROOT is the project's folder)
.include $ROOT/spice/vco.spice
Xvco vctrl iprop b2 b1 b0 outp outn vbn vbp vdd 0 vco
Xd2s outp outn vbn clk vdd 0 d2s
Xdiv clk rst_n q vdd 0 tspc_div2
.if (act == 1)
* integral pump (code 15) on vctrl, proportional pump (code 58) on iprop
Xcpi up up_b dn dn_b 0 0 k3 k2 k1 k0 vbn vbp en vctrl vdd 0 cp
Xcpp up up_b dn dn_b p5 p4 p3 0 p1 0 vbn vbp en iprop vdd 0 cp
.else
* the pumps' load on vbn (as in cp: XMNR, its cascode XMNK with the gate at vdd, the diode XMPD), one
* branch a pump
XLRi lri vbn 0 0 sg13_lv_nmos w=6u l=0.26u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XLKi lgi vdd lri 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLDi lgi lgi vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=128 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLRp lrp vbn 0 0 sg13_lv_nmos w=6u l=0.26u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XLKp lgp vdd lrp 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XLDp lgp lgp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=128 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.endif
* d2s output wire to the divider (~60 um Metal2, as at the top level)
XWclk clk 0 cparasitic C=10f
.if (act == 1)
* preset cell and its load C1 (cap_cmim, two 126.5 um squares: 48 pF, as at the top level)
Xpre preset_n vpre vdd 0 vc_preset
XC1 vpre 0 cap_cmim w=126.5u l=126.5u m=2
* pfd, outputs loaded with 20 fF (two pumps' inputs and their wires, as in benches/pfd.sp)
Xpfd refd fbd rst_n pu pub pd pdb vdd 0 pfd
XWpu pu 0 cparasitic C=20f
XWpub pub 0 cparasitic C=20f
XWpd pd 0 cparasitic C=20f
XWpdb pdb 0 cparasitic C=20f
.endif
* window probes (measurement fixtures, not IP): a copy of the stage steered statically with its
* inputs at the ring's levels (high 0.15 V below vdd: the ring's outputs top out there at tt; low at
* vctrl), supply metered (its current is I_D); and a copy of the tail device whose drain follows the
* probe's tail node, read for its saturation voltage vdss. Kept in the transients as in the window part,
* so that vbn, vbp and vctrl see the same load there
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
*** CONTROL: the usable window at pass `pass`'s temperature
* The dc sweeps start each from a fresh op after a reset (an op reached from another pump state failed at
* slow -40 C). A reset drops the save list and puts the temperature back to the netlist's, so both are set
* again after it.
.control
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
.endc
