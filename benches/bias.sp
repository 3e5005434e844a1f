* bias bench: replica bias operating point, R_eff = dVbp/dIprop, bias loop response, start-up, power (serves: R_eff, a model parameter, DR-11; bias power)
* Run from a folder holding the kit .spiceinit, with PDK=ihp-sg13g2: ngspice -b <repo>/benches/bias.sp (netlist first)

*** OPTIONS
.option num_threads=1
.option reltol=1e-4 gmin=1e-15
.temp 27

*** PARAMETERS
.param vsup=1.2
* vctrl at mid-window for the operating point and the loop response
.param vc0=0.55

*** SUPPLIES AND SOURCES
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../build/netlist/delay_cell.spice
* DUT supply on its own source so that its current is the cell's alone; ramped 0 -> vsup in 100 ns for start-up
vddb vddb 0 dc {vsup} pwl(0 0 100n {vsup})
* the loads' supply, ramped the same way
vddl vddl 0 dc {vsup} pwl(0 0 100n {vsup})
* vctrl from a 10 kOhm source impedance (the integral node's preset divider has ~20 kOhm); it follows the
* supply ramp at power-up as the preset divider does (0.46 x vdd)
vc vcs 0 dc {vc0} ac 0 pwl(0 0 100n {vc0})
rc vcs vctrl 10k
* proportional pump stand-in (not the DUT): a current into iprop, dc 0, ac 1 A for R_eff
ip 0 iprop dc 0 ac 0

*** DUT and its LOAD
xdut vctrl iprop vbn vbp vddb 0 bias
* next stage: the three ring stages (contract geometry, build/netlist/delay_cell.spice) held in one switched
* state (inp at vdd, inn at vbp), as each stage sits for most of a cycle: 3 tails on vbn, 6 load gates on vbp
xs1 vddl vbp vbn vbp o1p o1n vddl 0 delay_cell
xs2 vddl vbp vbn vbp o2p o2n vddl 0 delay_cell
xs3 vddl vbp vbn vbp o3p o3n vddl 0 delay_cell
* the two charge pumps' reference legs on vbn (cp: XMNR 1.5u/0.26u each), drains on a diode-like load
xpl1 gp1 vbn 0 0 sg13_lv_nmos w=1.5u l=0.26u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpl2 gp1 gp1 vddl vddl sg13_lv_pmos w=3u l=0.26u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpl3 gp2 vbn 0 0 sg13_lv_nmos w=1.5u l=0.26u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpl4 gp2 gp2 vddl vddl sg13_lv_pmos w=3u l=0.26u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* the vco's vbn/vbp runs along the ring row (spice/vco.spice): ~100 um Metal2 each -> 16.9 fF
xwbn vbn 0 cparasitic C=16.9f
xwbp vbp 0 cparasitic C=16.9f
* C2 (the top level's ripple capacitor on vbp) is left out: the bench reports the node's own capacitance and
* the largest C2 that keeps the vbp pole >= 6 x 1.7 MHz

*** MEASURES
* operating point at vc0: v(vbn), v(vbp), replica floor - vctrl, vbp - vctrl, start-up node sx, i_bias and i_tail
*   (one ring stage's tail) in A, p_bias_mw, n_dev (MOS in the cell)
* window sweep (vctrl 0.40 .. 0.80 V): vbn_v, vrep_err_mv, vbp_err_mv, i_bias_ua, i_tail_ua, and r_eff_ohm from an
*   ac current into iprop at 1 kHz
* vbp pole without C2: f_vbp_hz (-3 dB of vbp/iprop), c_vbp_ff = 1/(2 pi R_eff f) (ring gates, wire, cell),
*   c2_max_ff = 1/(2 pi R_eff 10.2 MHz) - c_vbp_ff
* large signal: ipk_ua = 15 I_D/256 (the proportional pump at code 15); vbp_sink_mv, vbp_src_mv: vbp's move for
*   that current held dc, sunk from and sourced into iprop (R_eff x ipk_ua is the small-signal figure)
* bias loop: vctrl -> vbn closed loop: h0 (dc gain, V/V), peak_vbn_db, bw_vbn_hz (-3 dB)
* start-up: t_start_s (vbn last enters 2% of its final value; the supply ramp is 100 ns), vbn_end_v

*** CONTROL
* each meas vector is removed before it is measured again, so a failed meas shows as a missing vector
.control
set num_threads=1
set wr_singlescale
op
let i_bias = -i(vddb)
let i_tail = -i(vddl)/3
echo "--- operating point, tt, vctrl = 0.55 V"
print v(vbn) v(vbp) v(xdut.vrep)-v(vctrl) v(vbp)-v(vctrl) v(xdut.sx) i_bias i_tail
let p_bias_mw = 1e3*1.2*i_bias
print p_bias_mw
let n_dev = 18
print n_dev

echo "--- window sweep"
foreach vcv 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80
  alter vc dc=$vcv
  op
  let vbn_v = v(vbn)
  let vrep_err_mv = 1e3*(v(xdut.vrep)-v(vctrl))
  let vbp_err_mv = 1e3*(v(vbp)-v(vctrl))
  let i_bias_ua = -1e6*i(vddb)
  let i_tail_ua = -1e6*i(vddl)/3
  echo "vctrl_v = $vcv"
  print vbn_v vrep_err_mv vbp_err_mv i_bias_ua i_tail_ua
  unlet r_eff_ohm f_vbp_hz
  alter ip acmag=1
  ac dec 20 1k 1g
  let zr = mag(v(vbp))
  meas ac r_eff_ohm find zr at=1k
  let zlim = r_eff_ohm/sqrt(2)
  meas ac f_vbp_hz when zr=zlim fall=1
  let c_vbp_ff = 1e15/(2*pi*r_eff_ohm*f_vbp_hz)
  let c2_max_ff = 1e15/(2*pi*r_eff_ohm*10.2e6) - c_vbp_ff
  print r_eff_ohm f_vbp_hz c_vbp_ff c2_max_ff
  alter ip acmag=0
end
alter vc dc=0.55

echo "--- large signal at vctrl = 0.55 V: the proportional pump's code-15 current 15 I_D/256, sunk and sourced"
op
let ipk_ua = 1e6*15/256*(-i(vddl)/3)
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

echo "--- bias loop closed: vctrl -> vbn"
alter vc acmag=1
unlet h0 peak_vbn_db bw_vbn_hz
ac dec 20 1k 10g
let h = mag(v(vbn))
meas ac h0 find h at=1k
let hdb = db(h/h0)
meas ac peak_vbn_db max hdb
meas ac bw_vbn_hz when hdb=-3 fall=1
print h0 peak_vbn_db bw_vbn_hz
alter vc acmag=0

echo "--- start-up from all nodes at 0, supply ramp 100 ns"
unlet vbn_end_v t_start_s
tran 0.1n 600n uic
meas tran vbn_end_v find v(vbn) at=600n
let vlo = 0.98*vbn_end_v
meas tran t_start_s when v(vbn)=vlo rise=last
print vbn_end_v t_start_s
.endc
.end
