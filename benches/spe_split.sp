* spe_split bench: the integral pump's settled net charge a reference cycle at one held vctrl, dt = 0
* DUT: pfd, the integral cp (dump buffer inside) on C1, the replica bias making vbn and vbp from the held
* vctrl, the proportional cp on the bias's iprop; the same circuit as benches/pfdcp.sp at one level.
* pfd_en is low through the first reference edge and rises 1 ns after it, as the logic's register
* releases it on a reference edge; the pumps' en is the same net. Then ncyc cycles of 20 ns at dt = 0
* (or the dt asked), each cycle's net charge into C1 printed, and the settled charge: the mean of the
* last two cycles, judged settled when they agree within qtol.
* The corner, temperature, supply and mismatch sample come from a header put above this deck
* (scripts/spe_split.py writes signoff's form of it); the level comes from the marked .param line.
* Sign: dt > 0 when fb's edge comes after ref's; a positive charge raises vctrl. spe ~ -q / slope.

*** OPTIONS ***
.option num_threads=1
.option noinit

*** PARAMETERS ***
* level: held vctrl (V), integral and proportional codes (set by scripts/spe_split.py)
* dt: ref-to-fb offset (s)
.param vhold=0.5418 code=17 pcode=58 dt=0
* t0: first ref edge; tref: 50 MHz reference
.param t0=2n tref=20n
.param c5={floor(code/32)} c4={floor(code/16)-2*floor(code/32)} c3={floor(code/8)-2*floor(code/16)}
.param c2={floor(code/4)-2*floor(code/8)} c1={floor(code/2)-2*floor(code/4)} c0={code-2*floor(code/2)}
.param p5={floor(pcode/32)} p4={floor(pcode/16)-2*floor(pcode/32)} p3={floor(pcode/8)-2*floor(pcode/16)}
.param p2={floor(pcode/4)-2*floor(pcode/8)} p1={floor(pcode/2)-2*floor(pcode/4)} p0={pcode-2*floor(pcode/2)}

*** SUPPLIES AND SOURCES ***
vdd vdd 0 {vdd}
* the drivers' own supply
vddd vddd 0 {vdd}
* ref and fb: 100 ps pulse edges, then a kit buf_2 each (real edges and source impedance)
vref rsrc 0 pulse(0 {vdd} {t0} 100p 100p {tref/2-100p} {tref})
vfb fsrc 0 pulse(0 {vdd} {t0+dt} 100p 100p {tref/2-100p} {tref})
xbr ref_i rsrc vddd 0 sg13g2_buf_2
xbf fb_i fsrc vddd 0 sg13g2_buf_2
* pfd_en (register output, 1 kOhm): released 1 ns after the first ref edge, 100 ps edge
ven ens 0 pwl(0 0 {t0+1n} 0 {t0+1.1n} {vdd})
ren ens pfd_en 1k
* preset released from t = 0
vpre pres 0 {vdd}
rpre pres preset_n 1k
vi5 is5 0 {c5*vdd}
vi4 is4 0 {c4*vdd}
vi3 is3 0 {c3*vdd}
vi2 is2 0 {c2*vdd}
vi1 is1 0 {c1*vdd}
vi0 is0 0 {c0*vdd}
ri5 is5 ic5 1k
ri4 is4 ic4 1k
ri3 is3 ic3 1k
ri2 is2 ic2 1k
ri1 is1 ic1 1k
ri0 is0 ic0 1k
vp5 ps5 0 {p5*vdd}
vp4 ps4 0 {p4*vdd}
vp3 ps3 0 {p3*vdd}
vp2 ps2 0 {p2*vdd}
vp1 ps1 0 {p1*vdd}
vp0 ps0 0 {p0*vdd}
rp5 ps5 pc5 1k
rp4 ps4 pc4 1k
rp3 ps3 pc3 1k
rp2 ps2 pc2 1k
rp1 ps1 pc1 1k
rp0 ps0 pc0 1k

*** DUT and its LOAD ***
* as in spice/pll.spice: pfd.up (ref leads) -> cp.dn (sink), pfd.dn -> cp.up
xpfd ref_i fb_i pfd_en up up_b dn dn_b vdd 0 pfd
xcpi dn dn_b up up_b ic5 ic4 ic3 ic2 ic1 ic0 vbn vbp pfd_en vcp vdd 0 cp
xcpp dn dn_b up up_b pc5 pc4 pc3 pc2 pc1 pc0 vbn vbp pfd_en iprop vdd 0 cp
* ammeter between the integral pump and C1 (measurement fixture)
vmeas vcp vctrl 0
* C1 48 pF as at the top level, started at vhold
xc1 vctrl 0 cap_cmim w=126.5u l=126.5u m=2
.ic v(vctrl)={vhold}
xbias vctrl iprop vbn vbp vdd 0 bias
xpre preset_n vctrl vdd 0 vc_preset
xc2 vbp 0 cap_cmim w=20u l=20u
* the ring's load on vbn and vbp: three stages in one switched state; xs1's supply metered (I_D)
vmid vdd vdds1 0
xs1 vdds1 vbp vbn vbp o1p o1n vdds1 0 delay_cell
xs2 vdd vbp vbn vbp o2p o2n vdd 0 delay_cell
xs3 vdd vbp vbn vbp o3p o3n vdd 0 delay_cell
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
* i_d_ua, vgp_mv, vgn_mv: operating point at t = 0 (I_D from xs1's supply; the integral pump's mirror gates,
*   which differ between mismatch samples); q_cycle_K_fc: net charge into C1 in cycle K (K-1..K x 20 ns),
*   K = 2..ncyc+1 (cycle 1 holds the release); q_settled_fc: mean of the last two; q_agree_fc: their
*   difference; settled = 1 when it is under qtol (fC); vctrl_move_mv over the run.

*** CONTROL ***
.control
set num_threads=1
* cycles after the release, and the agreement that counts as settled (fC; 0.01 fC ~ 1.7 ps at 5.8 uA).
* Three: in 40 runs of six cycles (tt 0.5418 V, seeds 1..20, mismatch on every MOS and on the PFD's alone,
* 2026-12-23) cycles 3 and 4 differed by <= 0.0011 fC and cycle 4 from cycle 7 by <= 0.0005 fC
let ncyc = 3
let qtol = 0.01
let tstop = (ncyc + 1) * 20e-9
set tstops = "$&tstop"
tran 2p $tstops 0 10p
let idua = i(vmid)[0]*1e6
let vgp = v(xcpi.gp)[0]*1e3
let vgn = v(xcpi.gn)[0]*1e3
let q = integ(i(vmeas))
let qb = vector(ncyc + 2)
let k = 1
while k <= ncyc + 1
  let tk = k*20e-9
  set tks = "$&tk"
  let qx = 1e30
  meas tran qx find q at=$tks
  if qx > 1e29
    echo "ERROR: spe_split: charge at $tks s not read"
    quit 1
  end
  let qb[k] = qx
  let k = k + 1
end
echo "spe_split_begin"
echo "i_d_ua = $&idua"
echo "vgp_mv = $&vgp"
echo "vgn_mv = $&vgn"
let k = 2
while k <= ncyc + 1
  let qc = (qb[k] - qb[k-1])*1e15
  set ks = "$&k"
  echo "q_cycle_{$ks}_fc = $&qc"
  let k = k + 1
end
let n1 = ncyc + 1
let qlast = (qb[n1] - qb[n1-1])*1e15
let qprev = (qb[n1-1] - qb[n1-2])*1e15
let qset = (qlast + qprev)/2
let qag = abs(qlast - qprev)
let sett = 0
if qag < qtol
  let sett = 1
end
echo "q_settled_fc = $&qset"
echo "q_agree_fc = $&qag"
echo "settled = $&sett"
let vce = (v(vctrl)[length(v(vctrl))-1] - v(vctrl)[0])*1e3
echo "vctrl_move_mv = $&vce"
echo "spe_split_end"
quit 0
.endc
.end
