* cp bench: pump current per code, up/down match over the control window, I_unit/I_D, dump-node error, net charge a cycle (R-2, R-3)
* Serves the pump rows behind R-2/R-3 (window by the integral pump's up/down ratio, current within +-20 %)
* and DR-5 (static phase error; bench pfdcp judges it). The corner (models, .temp, .param vdd) comes from
* the header signoff writes; by hand, put such a header after this title line (docs/notes/cp.md says how).
* Figures: one a line, `name_unit = value`, between cp_results_begin and cp_results_end.

*** OPTIONS ***
.option num_threads=1
* noinit: the initial transient solution is not printed
.option noinit

*** PARAMETERS ***
* wpul: pulse width as the PFD's reset overlap at zero phase error (164 ps tt, 241 slow, 115 fast; pfd bench)
* rounded up; the same width at every corner so that the charges compare
.param wpul=200p

*** SUPPLIES AND SOURCES ***
vdd vdd 0 {vdd}
* separate supplies: bench drivers, bias stand-in (power of the pump alone is i(vdd))
vddd vddd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
* Bias stand-in (bench fixture, not the DUT): the ring tail fed I_D for vbn, its drain at a stage's tail
* level through one input device of the stage with its gate at vdd - 0.15 V (the ring bench's probe level;
* the pump copies the tail at that drain level, so a diode-connected tail would read the pump ~14 % low at
* tt), a PMOS diode pair (2 x one load PMOS) carrying I_D for vbp; each reaches the pump through 1 kOhm. The
* real replica bias drives the pump in bench pfdcp.
ibn vddb vbnd 0.5m
vhis vhi 0 {vdd-0.15}
XTK vbnd vhi tln vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XTN tln vbnd vss vss sg13_lv_nmos w=48u l=0.26u ng=16 m=1
rbn vbnd vbn 1k
ibp vbpd 0 0.5m
XTP vbpd vbpd vddb vddb sg13_lv_pmos w=12u l=0.26u ng=4 m=2
rbp vbpd vbp 1k
* up and dn: one 100 ps-edge pulse source (wpul at half height, every 20 ns = the 50 MHz reference),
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
* static 6-bit code and enable, each through 1 kOhm (a register output); set per run in CONTROL
v5 c5 0 0
v4 c4 0 0
v3 c3 0 0
v2 c2 0 0
v1 c1 0 0
v0 c0 0 0
ven ens 0 {vdd}
r5 c5 code5 1k
r4 c4 code4 1k
r3 c3 code3 1k
r2 c2 code2 1k
r1 c1 code1 1k
r0 c0 code0 1k
ren ens en 1k

*** DUT and its LOAD ***
xcp up up_b dn dn_b code5 code4 code3 code2 code1 code0 vbn vbp en out vdd vss cp
* Load: C1 (66 pF) holds out within a fraction of a mV a pulse; stood in by a voltage source so that its
* current is the pump's output current (bench instrument, not part of the IP).
vo out 0 0.55

*** MEASURES ***
* DC: i_up_ua, i_dn_ua per code at out 0.55 V; over out 0.30..0.85 V at codes 4, 16, 40, 48: ratio_dn_up
*   (I_dn / I_up), dump_err_mv (dump minus out, both off), and mnc_margin_mv, mns_margin_mv (vds - vdss of
*   the code's largest sink leg's cascode MNC and mirror MNS while it sinks); at codes 16 and 40 over I_D
*   0.25..0.7 mA: unit_up, unit_dn = I / (code x I_D / 1024) (1 = nominal).
* TRAN: q_cycle_fc, net charge into out in one 20 ns cycle in steady state (3rd cycle): up pulses alone, dn
*   pulses alone, both (as in lock) at out 0.42 / 0.55 / 0.68 V, both with en low; p_uw, pump supply over
*   that cycle; spe_est_ps = -q_cycle / I (I the code's mean DC current at out 0.55 V): the phase offset that
*   cancels the net charge to first order (bench pfdcp finds it with the PFD in place).

*** CONTROL ***
.control
set num_threads=1
op
let vsup = v(vdd)
set vsup_s = "$&vsup"
echo "cp_results_begin"
echo "vdd_v = $vsup_s"
* ---------- DC: current per code at out = 0.55 V ----------
foreach code 0 1 2 4 8 16 24 32 40 48 63
  let c = $code
  let b = floor(c/32)*$vsup_s
  alter v5 dc=$&b
  let b = (floor(c/16) - 2*floor(c/32))*$vsup_s
  alter v4 dc=$&b
  let b = (floor(c/8) - 2*floor(c/16))*$vsup_s
  alter v3 dc=$&b
  let b = (floor(c/4) - 2*floor(c/8))*$vsup_s
  alter v2 dc=$&b
  let b = (floor(c/2) - 2*floor(c/4))*$vsup_s
  alter v1 dc=$&b
  let b = (c - 2*floor(c/2))*$vsup_s
  alter v0 dc=$&b
  alter vo dc=0.55
  alter vusdc dc=$vsup_s
  alter vdsdc dc=0
  op
  let iupa = i(vo)*1e6
  set iup_s = "$&iupa"
  alter vusdc dc=0
  alter vdsdc dc=$vsup_s
  op
  let idna = -i(vo)*1e6
  set idn_s = "$&idna"
  alter vdsdc dc=0
  op
  let ioff = i(vo)*1e9
  let pq = -i(vdd)*$vsup_s*1e6
  echo "code = $code  i_up_ua = $iup_s  i_dn_ua = $idn_s  i_off_na = $&ioff  p_static_uw = $&pq"
end
* ---------- DC: up/down ratio over the window ----------
foreach code 4 16 40 48
  let c = $code
  let b = floor(c/32)*$vsup_s
  alter v5 dc=$&b
  let b = (floor(c/16) - 2*floor(c/32))*$vsup_s
  alter v4 dc=$&b
  let b = (floor(c/8) - 2*floor(c/16))*$vsup_s
  alter v3 dc=$&b
  let b = (floor(c/4) - 2*floor(c/8))*$vsup_s
  alter v2 dc=$&b
  let b = (floor(c/2) - 2*floor(c/4))*$vsup_s
  alter v1 dc=$&b
  let b = (c - 2*floor(c/2))*$vsup_s
  alter v0 dc=$&b
  * the code's largest leg, whose sink cascode and mirror headroom is read while it sinks
  let hk = 5
  let w = 32
  while floor(c/w) = 0
    let hk = hk - 1
    let w = w/2
  end
  set hk_s = "$&hk"
  foreach vout 0.30 0.35 0.42 0.48 0.55 0.62 0.68 0.75 0.85
    alter vo dc=$vout
    alter vusdc dc=$vsup_s
    alter vdsdc dc=0
    op
    let iupa = i(vo)*1e6
    set iup_s = "$&iupa"
    alter vusdc dc=0
    alter vdsdc dc=$vsup_s
    op
    let idna = -i(vo)*1e6
    set idn_s = "$&idna"
    let mnc = (@n.xcp.xmnc{$hk_s}.nsg13_lv_nmos[vds] - @n.xcp.xmnc{$hk_s}.nsg13_lv_nmos[vdss])*1e3
    let mns = (@n.xcp.xmns{$hk_s}.nsg13_lv_nmos[vds] - @n.xcp.xmns{$hk_s}.nsg13_lv_nmos[vdss])*1e3
    set mnc_s = "$&mnc"
    set mns_s = "$&mns"
    alter vdsdc dc=0
    op
    let edump = (v(xcp.dump) - v(out))*1e3
    let rdu = $idn_s/$iup_s
    echo "code = $code  out_v = $vout  i_up_ua = $iup_s  i_dn_ua = $idn_s  ratio_dn_up = $&rdu  dump_err_mv = $&edump  mnc_margin_mv = $mnc_s  mns_margin_mv = $mns_s"
  end
end
* ---------- DC: tracking of I_D (out = 0.55 V) ----------
alter vo dc=0.55
foreach code 16 40
  let c = $code
  let b = (floor(c/32))*$vsup_s
  alter v5 dc=$&b
  let b = (floor(c/16) - 2*floor(c/32))*$vsup_s
  alter v4 dc=$&b
  let b = (floor(c/8) - 2*floor(c/16))*$vsup_s
  alter v3 dc=$&b
  let b = (floor(c/4) - 2*floor(c/8))*$vsup_s
  alter v2 dc=$&b
  let b = (floor(c/2) - 2*floor(c/4))*$vsup_s
  alter v1 dc=$&b
  let b = (c - 2*floor(c/2))*$vsup_s
  alter v0 dc=$&b
  foreach idd 0.25e-3 0.35e-3 0.5e-3 0.7e-3
    alter ibn dc=$idd
    alter ibp dc=$idd
    alter vusdc dc=$vsup_s
    alter vdsdc dc=0
    op
    let iupa = i(vo)
    set iup_s = "$&iupa"
    alter vusdc dc=0
    alter vdsdc dc=$vsup_s
    op
    let idna = -i(vo)
    set idn_s = "$&idna"
    let ru = $iup_s/($code*$idd/1024)
    let rd = $idn_s/($code*$idd/1024)
    echo "code = $code  i_d_ma = $idd  unit_up = $&ru  unit_dn = $&rd"
  end
end
alter ibn dc=0.5e-3
alter ibp dc=0.5e-3
alter vusdc dc=0
alter vdsdc dc=0
* ---------- TRAN: periodic pulses at 50 MHz, net charge in the 3rd cycle (steady state) ----------
set tfail = 0
foreach code 16 40
  let c = $code
  let b = (floor(c/32))*$vsup_s
  alter v5 dc=$&b
  let b = (floor(c/16) - 2*floor(c/32))*$vsup_s
  alter v4 dc=$&b
  let b = (floor(c/8) - 2*floor(c/16))*$vsup_s
  alter v3 dc=$&b
  let b = (floor(c/4) - 2*floor(c/8))*$vsup_s
  alter v2 dc=$&b
  let b = (floor(c/2) - 2*floor(c/4))*$vsup_s
  alter v1 dc=$&b
  let b = (c - 2*floor(c/2))*$vsup_s
  alter v0 dc=$&b
  * the code's mean DC current at out = 0.55 V, to turn the net charge into a phase offset
  alter vo dc=0.55
  alter ven dc=$vsup_s
  alter vuen dc=$vsup_s
  alter vden dc=$vsup_s
  alter vusdc dc=$vsup_s
  op
  let iupa = i(vo)
  set iup_s = "$&iupa"
  alter vusdc dc=0
  alter vdsdc dc=$vsup_s
  op
  let imean = 0.5*($iup_s - i(vo))
  set imean_s = "$&imean"
  alter vdsdc dc=0
  * run 1: up alone, 2: dn alone, 3-5: both at out 0.42, 0.55, 0.68, 6: both with en low (0.55 V unless said)
  foreach run 1 2 3 4 5 6
    let vout = 0.55
    if $run = 3
      let vout = 0.42
    end
    if $run = 5
      let vout = 0.68
    end
    alter vo dc=$&vout
    set vout_s = "$&vout"
    alter vuen dc=$vsup_s
    alter vden dc=$vsup_s
    alter ven dc=$vsup_s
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
      echo "ERROR: a transient measure failed (code $code, run $run)"
      set tfail = 1
    else
      let qc = (q4 - q3)*1e15
      let pavg = (e4 - e3)/20n*$vsup_s*1e6
      let spe = -qc*1e-15/$imean_s*1e12
      echo "code = $code  run = $run  out_v = $vout_s  q_cycle_fc = $&qc  spe_est_ps = $&spe  p_uw = $&pavg"
    end
  end
end
echo "cp_results_end"
if $tfail = 1
  quit 1
end
quit 0
.endc
.end
