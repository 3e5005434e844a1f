* bias bench: replica bias over the lock range: R_eff = dVbp/dIprop, tracking, saturation of its current sources, the
* vctrl -> vbn loop response, start-up, power (serves: R_eff, a model parameter; bias power)
* Run from a folder holding the kit .spiceinit, with PDK=ihp-sg13g2: ngspice -b <repo>/benches/bias.sp (netlist first).
* Other corners: swap the CORNER lines (mos/res/cap, .temp, vsup, the lock range vlo..vhi); the ranges in use:
*   slow  mos_ss res_wcs cap_wcs 1.14 V: -40 C 0.274-0.569 V, 125 C 0.314-0.669 V
*   tt    mos_tt res_typ cap_typ 1.20 V: -40 C 0.300-0.679 V, 27 C 0.320-0.715 V, 125 C 0.351-0.769 V
*   fast  mos_ff res_bcs cap_bcs 1.26 V: -40 C 0.325-0.779 V, 125 C 0.377-0.788 V
* (the drawn ring's measured windows with the 24u tail, each low end taken 60 mV down for the 48u tail)

*** OPTIONS
.option reltol=1e-4 gmin=1e-15

*** CORNER
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2 vlo=0.320 vhi=0.715
* vctrl for the operating point, the large-signal step and start-up: the 1.0 GHz lock point at tt
.param vc0=0.51

*** SUPPLIES AND SOURCES
.include ../build/netlist/bias.spice
.include ../build/netlist/delay_cell.spice
.include ../build/netlist/d2s.spice
* DUT supply on its own source so that its current is the cell's alone; ramped 0 -> vsup in 100 ns for start-up
vddb vddb 0 dc {vsup} pwl(0 0 100n {vsup})
* the loads' supply, ramped the same way
vddl vddl 0 dc {vsup} pwl(0 0 100n {vsup})
* vctrl from a 10 kOhm source impedance (the integral node's preset divider has ~20 kOhm); it follows the
* supply ramp at power-up as the preset divider does (0.46 x vdd). The loop response is read as v(vbn)/v(vctrl),
* the cell's own, since this source and the pair's gate make a pole of their own at ~13 MHz.
vc vcs 0 dc {vc0} ac 0 pwl(0 0 100n {vc0})
rc vcs vctrl 10k
* proportional pump stand-in (not the DUT): a current into iprop, dc 0, ac 1 A for R_eff
ip 0 iprop dc 0 ac 0
* the lock range's ends, read back by the control section
vlo rlo 0 dc {vlo}
vhi rhi 0 dc {vhi}
vc0 rc0 0 dc {vc0}

*** DUT and its LOAD
xdut vctrl iprop vbn vbp vddb 0 bias
* next stage: the three ring stages (contract geometry, build/netlist/delay_cell.spice, tails 48u ng=16) held in one
* switched state (inp at vdd, inn at vbp), as each stage sits for most of a cycle: 3 tails on vbn, 6 load gates on vbp
xs1 vddl vbp vbn vbp o1p o1n vddl 0 delay_cell
xs2 vddl vbp vbn vbp o2p o2n vddl 0 delay_cell
xs3 vddl vbp vbn vbp o3p o3n vddl 0 delay_cell
* the d2s's tail (48u ng=16) on vbn, its inputs held as a stage's
xd2s vddl vbp vbn clk vddl 0 d2s
* the two charge pumps' reference legs on vbn (cp: XMNR 6u/0.26u ng=2 under its cascode XMNK into the diode XMPD)
xpr1 gr1 vbn 0 0 sg13_lv_nmos w=6u l=0.26u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpk1 gp1 vddl gr1 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpd1 gp1 gp1 vddl vddl sg13_lv_pmos w=4u l=2u ng=1 m=128 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpr2 gr2 vbn 0 0 sg13_lv_nmos w=6u l=0.26u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpk2 gp2 vddl gr2 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpd2 gp2 gp2 vddl vddl sg13_lv_pmos w=4u l=2u ng=1 m=128 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the vco's vbn/vbp along the ring row (spice/vco.spice) and on to the pumps (spice/pll.spice): ~250 um Metal2 each
xwbn vbn 0 cparasitic C=42f
xwbp vbp 0 cparasitic C=42f
* C2 (the top level's ripple capacitor on vbp) is left out: the bench reports the node's own capacitance and
* the largest C2 that keeps the vbp pole >= 6 x 1.7 MHz

*** MEASURES
* operating point at vc0: v(vbn), v(vbp), replica floor - vctrl, vbp - vctrl, start-up node sx, i_bias and i_tail
*   (one ring stage's tail current) in A, p_bias_mw, n_dev (MOS in the cell)
* lock-range sweep, 7 points vlo..vhi: vbn_v, vrep_err_mv, vbp_err_mv, i_bias_ua, i_tail_ua, r_eff_ohm (ac current into
*   iprop at 1 kHz), sx_mv (start-up node, ~0 in operation), the closed loop vctrl -> vbn as v(vbn)/v(vctrl): h0 (V/V at 1 kHz), peak_vbn_db, bw_vbn_hz
*   (-3 dB); sat_*_mv = vds - vdss of each current source and pair device of the amplifier (MA1 tail, MA2/MA3 pair,
*   MA5 mirror output, MA6 second stage, MA11 vbn source) and of the two tail copies MR1, MP1 (they run as the
*   ring's own tail does); amp_worst_mv with its device, tail_worst_mv
* over the sweep: sweep_amp_worst_mv (device, vctrl), sweep_tail_worst_mv, bw_vbn_min_hz, peak_vbn_max_db
* vbp pole without C2 at vc0: f_vbp_hz (-3 dB of vbp/iprop), c_vbp_ff = 1/(2 pi R_eff f) (ring gates, wire, cell),
*   c2_max_ff = 1/(2 pi R_eff 10.2 MHz) - c_vbp_ff
* large signal at vc0: ipk_ua = 15 I_D/256 (the proportional pump at code 15); vbp_sink_mv, vbp_src_mv: vbp's move for
*   that current held dc, sunk from and sourced into iprop
* start-up: t_start_s (vbn last enters 2% of its final value; the supply ramp is 100 ns), vbn_end_v

*** CONTROL
* each meas vector is removed before it is measured again, so a failed meas shows as a missing vector
.control
set num_threads=1
set wr_singlescale
op
let lo = v(rlo)
let hi = v(rhi)
let c0 = v(rc0)
set c0s = "$&c0"
let i_bias = -i(vddb)
let i_tail = @n.xs1.xm3.nsg13_lv_nmos[ids]
echo "--- operating point at vc0"
print v(vctrl) v(vbn) v(vbp) v(xdut.vrep)-v(vctrl) v(vbp)-v(vctrl) v(xdut.sx) i_bias i_tail
let p_bias_mw = 1e3*v(vddb)*i_bias
print p_bias_mw
let n_dev = 20
print n_dev

echo "--- lock-range sweep"
* loop state in shell variables: each analysis opens a new plot, where the vectors of the last are not seen
set los = "$&lo"
set his = "$&hi"
set samp = 1e3
set stail = 1e3
set bwmin = 1e12
set pkmax = -1e3
set amp_at = none
foreach kk 0 1 2 3 4 5 6
  let vcv = $los + $kk*($his - $los)/6
  set vcs = "$&vcv"
  alter vc dc = $vcs
  op
  let vbn_v = v(vbn)
  let vrep_err_mv = 1e3*(v(xdut.vrep)-v(vctrl))
  let vbp_err_mv = 1e3*(v(vbp)-v(vctrl))
  let i_bias_ua = -1e6*i(vddb)
  let i_tail_ua = 1e6*@n.xs1.xm3.nsg13_lv_nmos[ids]
  let sx_mv = 1e3*v(xdut.sx)
  let amp_worst_mv = 1e3
  set amp_dev = none
  foreach d ma1 ma2 ma3 ma11
    let s = 1e3*(@n.xdut.x{$d}.nsg13_lv_pmos[vds] - @n.xdut.x{$d}.nsg13_lv_pmos[vdss])
    let sat_{$d}_mv = s
    if s < amp_worst_mv
      let amp_worst_mv = s
      set amp_dev = $d
    end
  end
  foreach d ma5 ma6
    let s = 1e3*(@n.xdut.x{$d}.nsg13_lv_nmos[vds] - @n.xdut.x{$d}.nsg13_lv_nmos[vdss])
    let sat_{$d}_mv = s
    if s < amp_worst_mv
      let amp_worst_mv = s
      set amp_dev = $d
    end
  end
  let sat_mr1_mv = 1e3*(@n.xdut.xmr1.nsg13_lv_nmos[vds] - @n.xdut.xmr1.nsg13_lv_nmos[vdss])
  let sat_mp1_mv = 1e3*(@n.xdut.xmp1.nsg13_lv_nmos[vds] - @n.xdut.xmp1.nsg13_lv_nmos[vdss])
  let tail_worst_mv = sat_mr1_mv
  if sat_mp1_mv < tail_worst_mv
    let tail_worst_mv = sat_mp1_mv
  end
  let w0 = $samp
  if amp_worst_mv < w0
    set samp = "$&amp_worst_mv"
    set amp_at = "$amp_dev at vctrl $vcs"
  end
  let w0 = $stail
  if tail_worst_mv < w0
    set stail = "$&tail_worst_mv"
  end
  echo "vctrl_v = $vcs"
  print vbn_v vrep_err_mv vbp_err_mv i_bias_ua i_tail_ua sx_mv
  print sat_ma1_mv sat_ma2_mv sat_ma3_mv sat_ma5_mv sat_ma6_mv sat_ma11_mv sat_mr1_mv sat_mp1_mv
  echo "amp_worst_dev = $amp_dev"
  print amp_worst_mv tail_worst_mv
  alter ip acmag=1
  ac dec 10 1k 10k
  let zr = mag(v(vbp))
  meas ac r_eff_ohm find zr at=1k
  alter ip acmag=0
  alter vc acmag=1
  ac dec 20 1k 2g
  let h = mag(v(vbn)/v(vctrl))
  meas ac h0 find h at=1k
  let hdb = db(h/h0)
  meas ac peak_vbn_db max hdb
  meas ac bw_vbn_hz when hdb=-3 fall=1
  alter vc acmag=0
  let w0 = $bwmin
  if bw_vbn_hz < w0
    set bwmin = "$&bw_vbn_hz"
  end
  let w0 = $pkmax
  if peak_vbn_db > w0
    set pkmax = "$&peak_vbn_db"
  end
end
echo "--- over the lock range"
echo "sweep_amp_worst_at = $amp_at"
let sweep_amp_worst_mv = $samp
let sweep_tail_worst_mv = $stail
let bw_vbn_min_hz = $bwmin
let peak_vbn_max_db = $pkmax
print sweep_amp_worst_mv sweep_tail_worst_mv bw_vbn_min_hz peak_vbn_max_db
alter vc dc = $c0s

echo "--- vbp pole at vc0, without C2"
op
unlet f_vbp_hz r0
alter ip acmag=1
ac dec 20 1k 1g
let zr = mag(v(vbp))
meas ac r0 find zr at=1k
let zlim = r0/sqrt(2)
meas ac f_vbp_hz when zr=zlim fall=1
let c_vbp_ff = 1e15/(2*pi*r0*f_vbp_hz)
let c2_max_ff = 1e15/(2*pi*r0*10.2e6) - c_vbp_ff
print r0 f_vbp_hz c_vbp_ff c2_max_ff
alter ip acmag=0

echo "--- large signal at vc0: the proportional pump's code-15 current 15 I_D/256, sunk and sourced"
op
let ipk_ua = 1e6*15/256*@n.xs1.xm3.nsg13_lv_nmos[ids]
set vbp0 = "$&v(vbp)"
let ipk_a = 1e-6*ipk_ua
set ipk = "$&ipk_a"
print ipk_ua
alter ip dc = -$ipk
op
let vbp_sink_mv = 1e3*(v(vbp)-$vbp0)
print vbp_sink_mv
alter ip dc = $ipk
op
let vbp_src_mv = 1e3*(v(vbp)-$vbp0)
print vbp_src_mv
alter ip dc = 0

echo "--- start-up from all nodes at 0, supply ramp 100 ns"
unlet vbn_end_v t_start_s
tran 0.1n 600n uic
meas tran vbn_end_v find v(vbn) at=600n
let vlo2 = 0.98*vbn_end_v
meas tran t_start_s when v(vbn)=vlo2 rise=last
print vbn_end_v t_start_s
.endc
.end
