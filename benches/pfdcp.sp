* pfdcp bench: static phase error of the PFD and the integral pump at the control window's ends and middle (rows spe, spe_corners)
* DUT: pfd, the integral cp (dump buffer inside) on C1, with the replica bias making vbn and vbp from the
* held vctrl; the proportional cp on the bias's iprop; both pumps load the PFD as at the top level.
* At each held vctrl level a secant search on the ref-to-fb offset dt finds where the integral pump's net
* charge in one reference cycle, in periodic steady state (the second 20 ns cycle), is zero; spe_ps is the
* largest magnitude over the three levels, and the signed values are printed too.
* The corner (models, .temp, .param vdd) and, for row spe, the mismatch sample come from signoff's header.
* Sign: dt > 0 when fb's edge comes after ref's (ref leads). In lock the loop sits at the dt where the net
* charge is zero; that dt is the static phase error.

*** OPTIONS ***
.option num_threads=1
* noinit: the initial transient solution is not printed (each secant step would list every node)
.option noinit

*** PARAMETERS ***
* dt: ref-to-fb offset (s); vhold: vctrl held on C1 (V); t0: first ref edge; tref: 50 MHz reference
.param dt=0 vhold=0.55
.param t0=2n tref=20n
* integral code 40 = 101000: above the highest the pump-code table picks (35, rtl/pump_code_table.svh), where
* the pump's switches and mirror carry the most current (I1 = 40 I_D/1024, ~20 uA at I_D 0.5 mA);
* proportional code 58 = 111010, pll_ctrl's PCODE, as at the top level

*** SUPPLIES AND SOURCES ***
vdd vdd 0 {vdd}
* the drivers' own supply, so that the DUT's supply is the IP's
vddd vddd 0 {vdd}
* ref and fb: 100 ps pulse edges, then a kit buf_2 each (real edges and source impedance), as in the loop,
* where ref comes from a pad buffer and fb from the counter's flop
vref rsrc 0 pulse(0 {vdd} {t0} 100p 100p {tref/2-100p} {tref})
vfb fsrc 0 pulse(0 {vdd} {t0+dt} 100p 100p {tref/2-100p} {tref})
xbr ref_i rsrc vddd 0 sg13g2_buf_2
xbf fb_i fsrc vddd 0 sg13g2_buf_2
* static controls through 1 kOhm (register outputs): PFD and pumps enabled, preset released, the codes
ven ens 0 {vdd}
ren ens pfd_en 1k
rpre ens preset_n 1k
ri5 ens ic5 1k
ri3 ens ic3 1k
rp5 ens pc5 1k
rp4 ens pc4 1k
rp3 ens pc3 1k
rp1 ens pc1 1k

*** DUT and its LOAD ***
* as in spice/pll.spice: pfd.up (ref leads) -> cp.dn (sink), pfd.dn -> cp.up
xpfd ref_i fb_i pfd_en up up_b dn dn_b vdd 0 pfd
xcpi dn dn_b up up_b ic5 0 ic3 0 0 0 vbn vbp pfd_en vcp vdd 0 cp
xcpp dn dn_b up up_b pc5 pc4 pc3 0 pc1 0 vbn vbp pfd_en iprop vdd 0 cp
* ammeter between the integral pump and C1 (measurement fixture): its current is the pump's output current
vmeas vcp vctrl 0
* C1 160 pF as at the top level (spice/pll.spice), started at vhold (.ic): over the run it moves by under 0.1 mV
xc1 vctrl 0 cap_cmim w=163.5u l=163.5u m=4
.ic v(vctrl)={vhold}
* the rest of the loop on vctrl: the replica bias's amplifier input and the released preset divider
xbias vctrl iprop vbn vbp vdd 0 bias
xpre preset_n vctrl vdd 0 vc_preset
* C2 on vbp as at the top level
xc2 vbp 0 cap_cmim w=20u l=20u
* the ring's load on vbn and vbp: its three stages, held in one switched state (inp at vdd, inn at vbp) as in
* the bias bench: 3 tails on vbn, 6 load gates on vbp
* xs1's supply is metered: its current is the tail current I_D at the held level (its tail is saturated)
vmid vdd vdds1 0
xs1 vdds1 vbp vbn vbp o1p o1n vdds1 0 delay_cell
xs2 vdd vbp vbn vbp o2p o2n vdd 0 delay_cell
xs3 vdd vbp vbn vbp o3p o3n vdd 0 delay_cell
* wire loads as at the top level (spice/pll.spice, spice/vco.spice)
xw_vctrl vctrl 0 cparasitic C=25f
xw_vbp vbp 0 cparasitic C=42f
xw_vbn vbn 0 cparasitic C=42f
xw_up up 0 cparasitic C=7f
xw_upb up_b 0 cparasitic C=7f
xw_dn dn 0 cparasitic C=7f
xw_dnb dn_b 0 cparasitic C=7f
xw_fb fb_i 0 cparasitic C=17f
xw_ref ref_i 0 cparasitic C=17f

*** MEASURES ***
* each step: the operating point at t = 0 (vctrl_start_v, i_d_ua: I_D from xs1's supply, vgp_mv and vgn_mv:
*   the integral pump's mirror gates, which differ between mismatch samples, vbn_v); dt_ps; q_cycle2_fc and
*   q_cycle1_fc, the net charge into C1 in the second and first cycles; vctrl_move_mv over the run.
* Two cycles: in a 60 ns version of this deck (sign-off run of 2026-12-22: tt, slow, fast and the 20 tt
* samples), at each level's last step the second and third cycles' charges differed by at most 0.13 ps worth
* at the level's slope (slow, 0.64 V; 0.06 ps elsewhere), against the search's 0.5 ps stop.
* each level: spe_signed_ps (the dt of zero net charge), i_slope_ua (charge per dt near zero),
*   i_nominal_ua (40 I_D/1024), slope_over_nominal, dt_left_ps (what the charge left at the last step is
*   worth in time; the search stops under 0.5 ps).
* Figures: spe_lo_ps, spe_mid_ps, spe_hi_ps (signed, at 0.50 / 0.57 / 0.64 V), dt_left_*_ps and spe_ps (the
*   largest magnitude), between pfdcp_results_begin and pfdcp_results_end.

*** CONTROL ***
.control
set num_threads=1
set fails = 0
set spemax = 0
* The net charge falls as dt rises, at a slope (fC/ps) of about ratio x 40 I_D / 1024: the pump current of
* the wider pulse's side times the PFD-and-switch gain near zero error (~1.55 at tt). The first level starts
* from ratio 1.55, each later level from the ratio the level before measured.
set ratio = 1.55
* window ends and middle, held at every corner: each corner runs at one temperature (tt 27 C, slow 125 C,
* fast -40 C), where the ring bench's windows are slow 0.499..0.650 V, fast 0.497..0.629 V and tt ~0.49..0.64 V
* (interpolated between its -40 C and 125 C runs); 0.50 V is the highest low end, 0.64 V tt's top. The
* ring's window over both temperature ends (0.42..0.68 V) is wider: at tt 27 C, 0.68 V leaves I_D at 82 uA.
set li = 0
foreach vh 0.50 0.57 0.64
  let nli = $li + 1
  set li = "$&nli"
  alterparam vhold = $vh
  * secant on dt: a at 0, b where the slope says the charge is zero, then secant steps until the charge
  * left is worth under 0.5 ps (|q| / slope); at most 6 steps
  set dta = 0
  set dtb = 0
  set qa = 0
  set qb = 0
  set done = 0
  set step = 0
  while $done = 0
    if $step = 0
      set dtx = $dta
    end
    if $step = 1
      set dtx = $dtb
    end
    if $step > 1
      let dn = $dtb - ($qb)*(($dtb) - ($dta))/(($qb) - ($qa))
      set dta = $dtb
      set qa = $qb
      set dtb = "$&dn"
      set dtx = $dtb
    end
    * a step past +-2 ns means the charge does not follow dt: the pump or the detector is not working
    let dtabs = abs($dtx)
    if dtabs > 2e-9
      echo "ERROR: pfdcp: level $li step $step asks for dt = $dtx s: the net charge does not follow dt"
      set fails = 1
      break
    end
    alterparam dt = $dtx
    reset
    tran 2p 40n 0 10p
    * the operating point at t = 0 (before the first edge): the same at every step of a level when the
    * sample's mismatch is kept across reset; different between samples
    let vgp = v(xcpi.gp)[0]*1e3
    let vgn = v(xcpi.gn)[0]*1e3
    let vbnv = v(vbn)[0]
    let vc0 = v(vctrl)[0]
    let idua = i(vmid)[0]*1e6
    echo "pfdcp: level $li step $step vhold_v = $vh vctrl_start_v = $&vc0 i_d_ua = $&idua vgp_mv = $&vgp vgn_mv = $&vgn vbn_v = $&vbnv"
    if abs(vc0 - $vh) > 1e-3
      echo "ERROR: pfdcp: vctrl started at $&vc0 V, not at the held $vh V"
      set fails = 1
      break
    end
    if $step = 0
      set idua = "$&idua"
    end
    let q = integ(i(vmeas))
    let q2 = 1e30
    let q3 = 1e30
    meas tran q2 find q at=20n
    meas tran q3 find q at=40n
    if (q2 > 1e29) | (q3 > 1e29)
      echo "ERROR: pfdcp measure failed: level $li step $step dt $dtx"
      set fails = 1
      break
    end
    let qc = (q3 - q2)*1e15
    let qc1 = q2*1e15
    let dtp = $dtx*1e12
    let vce = (v(vctrl)[length(v(vctrl))-1] - v(vctrl)[0])*1e3
    echo "pfdcp: level $li step $step dt_ps = $&dtp q_cycle2_fc = $&qc q_cycle1_fc = $&qc1 vctrl_move_mv = $&vce"
    if $step = 0
      set qa = "$&qc"
      let sl = $ratio*40*$idua/1024*1e-3
      let dn = $&qc/sl*1e-12
      set dtb = "$&dn"
    else
      set qb = "$&qc"
      * slope of the last two points, and the time the charge left is worth
      let sl = (($qa) - ($qb))/((($dtb) - ($dta))*1e12)
      let left = abs($qb/sl)
      set left = "$&left"
      if left < 0.5
        set done = 1
      end
    end
    let nstep = $step + 1
    set step = "$&nstep"
    if ($done = 0) & ($step > 6)
      echo "ERROR: pfdcp secant did not converge at level $li (charge left worth >= 0.5 ps after 6 steps)"
      set fails = 1
      break
    end
  end
  if $fails = 1
    break
  end
  let spe = $dtb*1e12
  * the slope over the code's nominal current 40 I_D / 1024 seeds the next level
  let isl = sl*1e3
  let inom = 40*$idua/1024
  let rnom = isl/inom
  if (rnom > 0.3) & (rnom < 5)
    set ratio = "$&rnom"
  end
  echo "pfdcp: level $li spe_signed_ps = $&spe i_slope_ua = $&isl i_nominal_ua = $&inom slope_over_nominal = $&rnom dt_left_ps = $left"
  if $li = 1
    set spe_lo = "$&spe"
    set left_lo = $left
  end
  if $li = 2
    set spe_mid = "$&spe"
    set left_mid = $left
  end
  if $li = 3
    set spe_hi = "$&spe"
    set left_hi = $left
  end
  let sm = $spemax
  if abs(spe) > sm
    let sa = abs(spe)
    set spemax = "$&sa"
  end
end
if $fails = 1
  echo "pfdcp: FAILED, no figures"
  quit 1
end
echo "pfdcp_results_begin"
echo "spe_lo_ps = $spe_lo"
echo "spe_mid_ps = $spe_mid"
echo "spe_hi_ps = $spe_hi"
echo "dt_left_lo_ps = $left_lo"
echo "dt_left_mid_ps = $left_mid"
echo "dt_left_hi_ps = $left_hi"
echo "spe_ps = $spemax"
echo "pfdcp_results_end"
quit 0
.endc
.end
