* cp development bench: pump current per code, up/down match over the control window, I_out/I_D,
* dump-node error, charge per 200 ps pulse (up, down, both as in lock) and power; tt, 1.2 V, 27 C.
* Serves the pump rows behind DR-4 (window by pump match) and DR-5 (static phase error).
* Run from the repository root: ngspice -b benches/cp.sp (needs build/netlist/cp.spice, PDK=ihp-sg13g2
* and the kit's .spiceinit in the run folder).

*** OPTIONS ***
.option num_threads=1
.option seed=1
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/netlist/cp.spice

*** PARAMETERS ***
* pulse width as the PFD's reset pulse at lock (~170 ps at tt), rounded up
.param wpul=200p
.param vdd=1.2

*** SUPPLIES AND SOURCES ***
vdd vdd 0 {vdd}
* separate supplies: bench drivers, bias stand-in (power of the pump alone is i(vdd))
vddd vddd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
* Bias stand-in (bench only, not the DUT): the ring tail as an NMOS diode fed I_D for vbn, a PMOS diode
* pair (2 x one load PMOS) carrying I_D for vbp; each reaches the pump through 1 kOhm.
ibn vddb vbnd 0.5m
XTN vbnd vbnd vss vss sg13_lv_nmos w=24u l=0.26u ng=8 m=1
rbn vbnd vbn 1k
ibp vbpd 0 0.5m
XTP vbpd vbpd vddb vddb sg13_lv_pmos w=12u l=0.26u ng=4 m=2
rbp vbpd vbp 1k
* up and dn: one 100 ps-edge pulse source (200 ps at half height, every 20 ns = the 50 MHz reference),
* gated by static enables in kit AND2 cells, then kit buffers; complements through kit inverters.
* A DC offset in series lets the DC part hold up or dn high.
vps ps1 0 pulse(0 {vdd} 2n 100p 100p {wpul-100p} 20n)
vpsdc ps ps1 0
vuen uen 0 {vdd}
vden den 0 {vdd}
xau ua ps uen vddd vss sg13g2_and2_1
xad da ps den vddd vss sg13g2_and2_1
vusdc us ua 0
vdsdc ds da 0
xbu up us vddd vss sg13g2_buf_2
xiu up_b up vddd vss sg13g2_inv_1
xbd dn ds vddd vss sg13g2_buf_2
xid dn_b dn vddd vss sg13g2_inv_1
* static code and enable, each through 1 kOhm (a register output)
v3 c3 0 0
v2 c2 0 {vdd}
v1 c1 0 0
v0 c0 0 0
ven ens 0 {vdd}
r3 c3 code3 1k
r2 c2 code2 1k
r1 c1 code1 1k
r0 c0 code0 1k
ren ens en 1k

*** DUT and its LOAD ***
xcp up up_b dn dn_b code3 code2 code1 code0 vbn vbp en out vdd vss cp
* Load: C1 (tens of pF) holds out within a fraction of a mV per pulse; stood in by a voltage source so
* that its current is the pump's output current (bench instrument, not part of the IP).
vo out 0 0.6

*** MEASURES ***
* DC: i_up_ua, i_dn_ua per code and out; match_pct = 100 (up - dn) / mean; ratio = I_unit x 256 / I_D
* TRAN: q_cycle_fc, net charge into out in one 20 ns cycle in steady state (3rd cycle): up pulses alone,
* dn pulses alone, both (as in lock) at three points of the window, both with en low; p_uw, pump supply
* averaged over that cycle; spe_ps = -q_cycle / I (I the code's mean DC current at 0.6 V), the phase offset
* that cancels the net charge (meaningful for the runs with both pulses).

*** CONTROL ***
.control
set num_threads=1
* ---------- DC: current per code at out = 0.6 V ----------
alter vo dc=0.6
foreach code 0 1 2 4 8 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  let b3 = b3*1.2
  let b2 = b2*1.2
  let b1 = b1*1.2
  let b0 = b0*1.2
  alter v3 dc=$&b3
  alter v2 dc=$&b2
  alter v1 dc=$&b1
  alter v0 dc=$&b0
  alter vusdc dc=1.2
  alter vdsdc dc=0
  op
  let iupa = i(vo)*1e6
  set iup_s = "$&iupa"
  alter vusdc dc=0
  alter vdsdc dc=1.2
  op
  let idna = -i(vo)*1e6
  set idn_s = "$&idna"
  alter vdsdc dc=0
  op
  let ioff = i(vo)*1e9
  let pq = -i(vdd)*1.2e6
  echo "code = $code  i_up_ua = $iup_s  i_dn_ua = $idn_s  i_off_na = $&ioff  p_static_uw = $&pq"
end
* ---------- DC: up/down match over the window at code 4 and 15 ----------
foreach code 4 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  let b3 = b3*1.2
  let b2 = b2*1.2
  let b1 = b1*1.2
  let b0 = b0*1.2
  alter v3 dc=$&b3
  alter v2 dc=$&b2
  alter v1 dc=$&b1
  alter v0 dc=$&b0
  foreach vout 0.30 0.35 0.45 0.55 0.65 0.75 0.85 0.90
    alter vo dc=$vout
    alter vusdc dc=1.2
    alter vdsdc dc=0
    op
    let iupa = i(vo)*1e6
  set iup_s = "$&iupa"
    alter vusdc dc=0
    alter vdsdc dc=1.2
    op
    let idna = -i(vo)*1e6
  set idn_s = "$&idna"
    alter vdsdc dc=0
    op
    let edump = (v(xcp.dump) - v(out))*1e3
    let mp = 200*($iup_s - $idn_s)/($iup_s + $idn_s)
    echo "code = $code  out_v = $vout  i_up_ua = $iup_s  i_dn_ua = $idn_s  match_pct = $&mp  dump_err_mv = $&edump"
  end
end
* ---------- DC: tracking of I_D (code 15, out = 0.6 V) ----------
alter vo dc=0.6
foreach idd 0.3e-3 0.4e-3 0.5e-3 0.6e-3 0.7e-3
  alter ibn dc=$idd
  alter ibp dc=$idd
  alter vusdc dc=1.2
  alter vdsdc dc=0
  op
  let iupa = i(vo)
  set iup_s = "$&iupa"
  alter vusdc dc=0
  alter vdsdc dc=1.2
  op
  let idna = -i(vo)
  set idn_s = "$&idna"
  let ru = $iup_s/15*256/$idd
  let rd = $idn_s/15*256/$idd
  echo "i_d_ma = $idd  ratio_up = $&ru  ratio_dn = $&rd  (I_code15 x 256 / 15 / I_D)"
end
alter ibn dc=0.5e-3
alter ibp dc=0.5e-3
alter vusdc dc=0
alter vdsdc dc=0
* ---------- TRAN: periodic 200 ps pulses at 50 MHz, net charge in the 3rd cycle (steady state) ----------
alter ven dc=1.2
foreach code 4 15
  let b3 = floor($code/8)*1.2
  let b2 = (floor($code/4) - 2*floor($code/8))*1.2
  let b1 = (floor($code/2) - 2*floor($code/4))*1.2
  let b0 = ($code - 2*floor($code/2))*1.2
  alter v3 dc=$&b3
  alter v2 dc=$&b2
  alter v1 dc=$&b1
  alter v0 dc=$&b0
  * the code's mean DC current at out = 0.6 V, to turn the net charge into a phase offset
  alter vo dc=0.6
  alter ven dc=1.2
  alter vuen dc=1.2
  alter vden dc=1.2
  alter vusdc dc=1.2
  op
  let iupa = i(vo)
  set iup_s = "$&iupa"
  alter vusdc dc=0
  alter vdsdc dc=1.2
  op
  let imean = 0.5*($iup_s - i(vo))
  set imean_s = "$&imean"
  alter vdsdc dc=0
  * run 1: up alone, 2: dn alone, 3-5: both at out 0.35, 0.6, 0.85, 6: both with en low (all at 0.6 V
  * unless said)
  foreach run 1 2 3 4 5 6
    let vout = 0.6
    if $run = 3
      let vout = 0.35
    end
    if $run = 5
      let vout = 0.85
    end
    alter vo dc=$&vout
    set vout_s = "$&vout"
    alter vuen dc=1.2
    alter vden dc=1.2
    alter ven dc=1.2
    if $run = 1
      alter vden dc=0
    end
    if $run = 2
      alter vuen dc=0
    end
    if $run = 6
      alter ven dc=0
    end
    tran 2p 60n 0 5p
    let q = integ(i(vo))
    let eup = integ(-i(vdd))
    let q3 = 1e30
    let q4 = 1e30
    let e3 = 1e30
    let e4 = 1e30
    meas tran q3 find q at=40n
    meas tran q4 find q at=60n
    meas tran e3 find eup at=40n
    meas tran e4 find eup at=60n
    if (q3 > 1e29) | (q4 > 1e29) | (e3 > 1e29) | (e4 > 1e29)
      echo "ERROR: a transient measure failed (code $code, $run)"
      quit 1
    end
    let qc = (q4 - q3)*1e15
    let pavg = (e4 - e3)/20n*1.2e6
    let spe = -qc*1e-15/$imean_s*1e12
    echo "code = $code  run = $run  out_v = $vout_s  q_cycle_fc = $&qc  spe_ps = $&spe  p_uw = $&pavg"
  end
end
quit 0
.endc
.end
