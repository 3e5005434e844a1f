* pfd: reset overlap and up/dn widths vs phase error (DR-5; rows spe and spur budgets via the reset overlap)
* Run from a folder holding the kit .spiceinit, with PDK=ihp-sg13g2 (the netlist is included relative to benches/):
*   ngspice -b benches/pfd.sp        (tt as written; for ss/fast edit the CORNER lines below, e.g.
*   mos_ss res_wcs cap_wcs, temp 125, vsup 1.14 / mos_ff res_bcs cap_bcs, temp -40, vsup 1.26)
* Phase error dt > 0: ref leads (fb's edge comes dt after ref's), so up is the wider pulse.

*** OPTIONS ***
.option num_threads=1
.option method=trap

*** CORNER ***
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2

*** PARAMETERS ***
* tref: 50 MHz reference; the measured edge pair is the second one (ref at 25 ns), after a clean first cycle
.param tref=20n
.param t0=5n
.param dt=0
* trel: rst_n release; set beyond the run to check that rst_n low holds up and dn off
.param trel=1n
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/pfd.spice

*** SUPPLIES AND SOURCES ***
vdd vdd 0 {vsup}
vss vss 0 0
* 100 ps pulse edges, then a kit buf_2 each: real edges and source impedance into ref and fb
vref rsrc 0 pulse(0 {vsup} {t0} 100p 100p {tref/2-100p} {tref})
vfb  fsrc 0 pulse(0 {vsup} {t0+dt} 100p 100p {tref/2-100p} {tref})
vrst rsn 0 pwl(0 0 {trel} 0 {trel+100p} {vsup})
xbr ref rsrc vdd vss sg13g2_buf_2
xbf fb fsrc vdd vss sg13g2_buf_2
xbn rst_n rsn vdd vss sg13g2_buf_2

*** DUT and its LOAD ***
* the DUT has its own supply (vddp) so its current is measured alone
vddp vddp 0 {vsup}
xdut ref fb rst_n up up_b dn dn_b vddp vss pfd
* load: two cp switch-gate pairs plus ~40 um of wire per output, taken as 20 fF (bench stand-in for the
* pumps' gates; the cp netlist's up/dn inputs present ~4 fF a pump, so 20 fF is on the slow side)
cu  up   0 20f
cub up_b 0 20f
cd  dn   0 20f
cdb dn_b 0 20f

*** MEASURES ***
* per phase error: up_ps, dn_ps (widths at half supply after rst_n release, second edge pair), their
* difference updn_net_ps, and dt_meas_ps (ref to fb at the PFD pins, after the buffers); at dt = 0 the
* reset overlap pfd_reset_ps, the ref-to-up latency and the up/up_b, dn/dn_b crossing voltages;
* short_pulse_peak_min_v: the lowest peak of up or dn over all errors (full swing = no dead zone);
* p_pfd_uw: the DUT's supply power at 50 MHz with its loads (dt = 0);
* then lin_err_ps (updn_net - dt_meas) near zero (|dt| <= 200 ps) and over +-2 ns, and the rst_n hold check.

*** CONTROL ***
.control
set num_threads=1
* shell variables carry results across runs (each tran opens a new plot)
set fails = 0
set emax0 = 0
set emax2 = 0
set pkmin = 9
* phase errors in ps: ref leads for dt > 0
foreach dtp -2000 -1000 -500 -200 -100 -50 -20 0 20 50 100 200 500 1000 2000
  let dtv = $dtp*1e-12
  alterparam dt = $&dtv
  reset
  tran 5p 40n
  let vh = 0.5*v(vdd)[0]
  let wup = -1
  let wdn = -1
  let tr = -1
  let tf = -1
  meas tran tr WHEN v(ref)=$&vh RISE=2
  meas tran tf WHEN v(fb)=$&vh RISE=2
  meas tran wup TRIG v(up) VAL=$&vh RISE=1 TD=21n TARG v(up) VAL=$&vh FALL=1 TD=21n
  meas tran wdn TRIG v(dn) VAL=$&vh RISE=1 TD=21n TARG v(dn) VAL=$&vh FALL=1 TD=21n
  meas tran pku MAX v(up) FROM=21n TO=40n
  meas tran pkd MAX v(dn) FROM=21n TO=40n
  let pk = pku
  if pkd < pku
    let pk = pkd
  end
  let pkmin = $pkmin
  if pk < pkmin
    set pkmin = $&pk
  end
  if (wup < 0) or (wdn < 0) or (tr < 0) or (tf < 0)
    echo "FAIL: a measure failed at dt = $dtp ps"
    let nf = $fails + 1
    set fails = $&nf
  end
  let dtm = (tf - tr)*1e12
  let up_ps = wup*1e12
  let dn_ps = wdn*1e12
  let net_ps = up_ps - dn_ps
  let err_ps = abs(net_ps - dtm)
  echo "dt_in_ps = $dtp dt_meas_ps = $&dtm up_ps = $&up_ps dn_ps = $&dn_ps updn_net_ps = $&net_ps"
  let m2 = $emax2
  if err_ps > m2
    set emax2 = $&err_ps
  end
  let m0 = $emax0
  if (abs(dtm) < 250) and (err_ps > m0)
    set emax0 = $&err_ps
  end
  if $dtp = -200
    set netm = $&net_ps
    set dtmm = $&dtm
  end
  if $dtp = 200
    set netp = $&net_ps
    set dtmp = $&dtm
  end
  if $dtp = 0
    let reset_ps = 0.5*(up_ps + dn_ps)
    let x1 = -1
    let x2 = -1
    let x3 = -1
    let x4 = -1
    let tdup = -1
    meas tran x1 WHEN v(up)=v(up_b) CROSS=3
    meas tran x2 WHEN v(up)=v(up_b) CROSS=4
    meas tran x3 WHEN v(dn)=v(dn_b) CROSS=3
    meas tran x4 WHEN v(dn)=v(dn_b) CROSS=4
    meas tran tdup TRIG v(ref) VAL=$&vh RISE=2 TARG v(up) VAL=$&vh RISE=2
    if (x1 < 0) or (x2 < 0) or (x3 < 0) or (x4 < 0) or (tdup < 0)
      echo "FAIL: a crossing measure failed"
      let nf = $fails + 1
      set fails = $&nf
    end
    meas tran vx1 FIND v(up) AT=$&x1
    meas tran vx2 FIND v(up) AT=$&x2
    meas tran vx3 FIND v(dn) AT=$&x3
    meas tran vx4 FIND v(dn) AT=$&x4
    meas tran iddp AVG i(vddp) FROM=20n TO=40n
    let p_pfd_uw = -iddp*v(vddp)[0]*1e6
    echo "p_pfd_uw = $&p_pfd_uw"
    let lat = tdup*1e12
    echo "pfd_reset_ps = $&reset_ps"
    echo "pfd_latency_ref_to_up_ps = $&lat"
    echo "cross_up_rise_v = $&vx1 cross_up_fall_v = $&vx2 cross_dn_rise_v = $&vx3 cross_dn_fall_v = $&vx4"
  end
end
* transfer: the ideal gain is 1 (net width = input error), taken between -200 and +200 ps
let gain_near0 = ($netp - $netm)/($dtmp - $dtmm)
echo "gain_near0 = $&gain_near0"
echo "short_pulse_peak_min_v = $pkmin"
echo "lin_err_ps_near0 = $emax0"
echo "lin_err_ps_2ns = $emax2"
* rst_n held low for the whole run: up and dn must stay off
alterparam trel = 100e-9
alterparam dt = 0
reset
tran 5p 40n
meas tran upmax MAX v(up) FROM=2n TO=40n
meas tran dnmax MAX v(dn) FROM=2n TO=40n
echo "hold_up_max_v = $&upmax"
echo "hold_dn_max_v = $&dnmax"
echo "fails = $fails"
.endc
.end
