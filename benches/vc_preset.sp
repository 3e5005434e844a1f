* vc_preset bench: preset level, replica current, pull-in of C1 and off leakage into vctrl (R-7, R-8, DR-8)
*
* A signoff-style deck: the corner (models, {vdd}, temperature) comes from the header that signoff writes,
* or, by hand, from the kit's corner lines put in front of it with the cells (docs/notes/ring.md names the
* runs). The ring bench (benches/ring.sp) measures the level again beside the ring and its window.
* Two cells pull their own C1 (66 pF cap_cmim, as in spice/pll.spice) from 0 V and from vdd; three more,
* with preset_n high, hold vctrl at 0.4, 0.55 and 0.8 V through a metering source: their currents are the
* off leakage into vctrl (those sources stand in for the loop holding vctrl, bench only).
*
*** OPTIONS
.option num_threads=1
.option method=trap
*** PARAMETERS
* preset_n: high at the operating point (leakage), low from 0.1 us to 2.1 us (preset), high again after
.param ton=100n
.param toff=2100n
*** SUPPLIES AND SOURCES
Vdd vdd 0 {vdd}
* separate supply for the cell that pulls C1 up from 0 V: its current is the replica current when on
Vdda vdda 0 {vdd}
* 100 ps edges into a kit buf_2: real edge and source impedance on preset_n
Vpn pnsrc 0 pwl(0 {vdd} {ton} {vdd} {ton+100p} 0 {toff} 0 {toff+100p} {vdd})
xbn preset_n pnsrc vdd 0 sg13g2_buf_2
*** DUT and its LOAD
* a: pulls C1 from 0 V; b: pulls C1 from vdd (C1 = 66 pF cap_cmim, 210 x 210 um, top plate on vctrl)
xa preset_n vca vdda 0 vc_preset
xc1a vca 0 cap_cmim w=210u l=210u
xb preset_n vcb vdd 0 vc_preset
xc1b vcb 0 cap_cmim w=210u l=210u
.ic v(vca)=0 v(vcb)={vdd}
* leakage: preset_n high, vctrl held at 0.4, 0.55 and 0.8 V
xl1 preset_n vl1 vdd 0 vc_preset
xl2 preset_n vl2 vdd 0 vc_preset
xl3 preset_n vl3 vdd 0 vc_preset
Vl1 vl1 0 0.4
Vl2 vl2 0 0.55
Vl3 vl3 0 0.8
*** MEASURES
* leak_*_pa: current out of vctrl into the cell (positive = the cell pulls vctrl up), preset_n high;
* idd_off_na: the first cell's supply current, preset off; vpreset_v, vpreset_from_vdd_v and ipre_ua at
* the end of the preset; t_settle_*_ns: from preset_n falling to within 5 mV (and 1 mV) of the level, from
* 0 V and from vdd; vstep_release_mv: vctrl's step at release; vdrift_1us_after_mv: 1 us after it.
*** CONTROL
.control
set num_threads=1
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
meas tran vpre FIND v(vca) AT=2090n
meas tran vpreb FIND v(vcb) AT=2090n
meas tran idd AVG i(vdda) FROM=2000n TO=2090n
let ipre_ua = -idd*1e6
echo "vpreset_v = $&vpre"
echo "vpreset_from_vdd_v = $&vpreb"
echo "ipre_ua = $&ipre_ua"
let vlo5 = vpre - 0.005
let vhi5 = vpreb + 0.005
let vlo1 = vpre - 0.001
let vhi1 = vpreb + 0.001
meas tran ta5 WHEN v(vca)=$&vlo5 RISE=1
meas tran tb5 WHEN v(vcb)=$&vhi5 FALL=1
meas tran ta1 WHEN v(vca)=$&vlo1 RISE=1
meas tran tb1 WHEN v(vcb)=$&vhi1 FALL=1
let t_settle_5mv_from_0v_ns = (ta5 - 100e-9)*1e9
let t_settle_5mv_from_vdd_ns = (tb5 - 100e-9)*1e9
let t_settle_1mv_from_0v_ns = (ta1 - 100e-9)*1e9
let t_settle_1mv_from_vdd_ns = (tb1 - 100e-9)*1e9
echo "t_settle_5mv_from_0v_ns = $&t_settle_5mv_from_0v_ns"
echo "t_settle_5mv_from_vdd_ns = $&t_settle_5mv_from_vdd_ns"
echo "t_settle_1mv_from_0v_ns = $&t_settle_1mv_from_0v_ns"
echo "t_settle_1mv_from_vdd_ns = $&t_settle_1mv_from_vdd_ns"
meas tran vrel FIND v(vca) AT=2150n
meas tran vend FIND v(vca) AT=3100n
let vstep_release_mv = (vrel - vpre)*1e3
let vdrift_1us_after_mv = (vend - vrel)*1e3
echo "vstep_release_mv = $&vstep_release_mv"
echo "vdrift_1us_after_mv = $&vdrift_1us_after_mv"
quit
.endc
.end
