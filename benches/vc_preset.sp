* vc_preset: preset level, divider current, pull-in time of C1 and off leakage into vctrl (DR-8; cold start's preset 1 us)
* Run from a folder holding the kit .spiceinit, with PDK=ihp-sg13g2 (the netlist is included relative to benches/):
*   ngspice -b benches/vc_preset.sp   (tt as written; for ss edit the CORNER lines: mos_ss res_wcs cap_wcs,
*   temp 125, vsup 1.14; fast: mos_ff res_bcs cap_bcs, temp -40, vsup 1.26)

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
* preset_n: high at the operating point (leakage), low from 0.1 us to 2.1 us (preset), high again after
.param ton=100n
.param toff=2100n
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/vc_preset.spice

*** SUPPLIES AND SOURCES ***
vdd vdd 0 {vsup}
vss vss 0 0
* separate supply for the DUT that pulls C1 up from 0 V: its current is the divider current when on
vdda vdda 0 {vsup}
* 100 ps edges into a kit buf_2: real edge and source impedance on preset_n
vpn pnsrc 0 pwl(0 {vsup} {ton} {vsup} {ton+100p} 0 {toff} 0 {toff+100p} {vsup})
xbn preset_n pnsrc vdd vss sg13g2_buf_2

*** DUT and its LOAD ***
* a: pulls C1 from 0 V; b: pulls C1 from vdd (C1 = 30 pF cap_cmim, 141 x 141 um, top plate on vctrl)
xa preset_n vca vdda vss vc_preset
xc1a vca vss cap_cmim w=141.4u l=141.4u
xb preset_n vcb vdd vss vc_preset
xc1b vcb vss cap_cmim w=141.4u l=141.4u
.ic v(vca)=0 v(vcb)={vsup}
* leakage: three more cells with preset_n high and vctrl held at 0.4, 0.55 and 0.8 V by ideal sources
* (bench only: they stand in for the loop holding vctrl; their currents are the leakage into vctrl)
xl1 preset_n vl1 vdd vss vc_preset
xl2 preset_n vl2 vdd vss vc_preset
xl3 preset_n vl3 vdd vss vc_preset
vl1 vl1 0 0.4
vl2 vl2 0 0.55
vl3 vl3 0 0.8

*** MEASURES ***
* leak_*_pa: current out of vctrl into the cell (positive = the cell pulls vctrl up) at the operating point,
* preset_n high; idd_off_na: the first DUT's supply current, preset off; vpreset_v and idiv_ua at the end
* of the preset; t_settle_*_ns: from preset_n falling to within 5 mV of the preset level, from 0 V and vdd;
* vdrop_after_mv: vctrl drift 1 us after release (leakage and charge injection on C1).

*** CONTROL ***
.control
set num_threads=1
set fails = 0
op
let leak_040_pa = i(vl1)*1e12
let leak_055_pa = i(vl2)*1e12
let leak_080_pa = i(vl3)*1e12
let idd_off_na = -i(vdda)*1e9
echo "leak_040_pa = $&leak_040_pa"
echo "leak_055_pa = $&leak_055_pa"
echo "leak_080_pa = $&leak_080_pa"
echo "idd_off_na = $&idd_off_na"
tran 1n 3100n
let vpre = -1
let idd = 0
meas tran vpre FIND v(vca) AT=2090n
meas tran vpreb FIND v(vcb) AT=2090n
meas tran idd AVG i(vdda) FROM=2000n TO=2090n
let idiv_ua = -idd*1e6
echo "vpreset_v = $&vpre"
echo "vpreset_from_vdd_v = $&vpreb"
echo "idiv_ua = $&idiv_ua"
let vlo = vpre - 0.005
let vhi = vpreb + 0.005
let ta = -1
let tb = -1
meas tran ta WHEN v(vca)=$&vlo RISE=1
meas tran tb WHEN v(vcb)=$&vhi FALL=1
if (vpre < 0) or (ta < 0) or (tb < 0)
  echo "FAIL: a measure failed"
  set fails = 1
end
let t_settle_up_ns = (ta - 100e-9)*1e9
let t_settle_down_ns = (tb - 100e-9)*1e9
echo "t_settle_from_0v_ns = $&t_settle_up_ns"
echo "t_settle_from_vdd_ns = $&t_settle_down_ns"
meas tran vrel FIND v(vca) AT=2150n
meas tran vend FIND v(vca) AT=3100n
let vdrop_after_mv = (vend - vpre)*1e3
let vstep_release_mv = (vrel - vpre)*1e3
echo "vstep_release_mv = $&vstep_release_mv"
echo "vdrift_1us_after_mv = $&vdrop_after_mv"
echo "fails = $fails"
.endc
.end
