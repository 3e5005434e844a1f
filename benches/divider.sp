* divider chain d2s -> tspc_div2 -> counter: division ratio, fb duty, delay inp -> fb, power per block, d2s input capacitance (datasheet divider rows)
*
* Run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2:  ngspice -b /path/to/benches/divider.sp
* Netlists come from scripts/netlist.sh (build/netlist/*.spice). One run sweeps the points in the CONTROL
* section's lists at the corner set in OPTIONS; the slow and fast corners are the same deck with the three
* corner .lib lines, vdd_v and .temp changed (slow: mos_ss res_wcs cap_wcs 1.14 V 125 C; fast: mos_ff
* res_bcs cap_bcs 1.26 V -40 C).

**** OPTIONS ****
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/d2s.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/tspc_div2.spice
.include ../build/netlist/counter.spice
.option method=trap
.temp 27

**** PARAMETERS ****
* vdd_v: supply (temperature is the .temp line in OPTIONS). f: ring (d2s input) frequency. mcode: counter ratio M (6..10).
* vlo: low level of each ring output = vctrl (swing vdd_v - vlo, common mode (vdd_v + vlo)/2).
* trise: ring output edge (0-100%). rsrc: ring output resistance (~1/gm of a symmetric load at I_D/2).
.param vdd_v=1.2 f=1e9 mcode=10 vlo=0.55 trise=60p rsrc=1k
.param tper={1/f} nrel=4 trel={(nrel+0.25)/f}
* ratio code bits, MSB first
.param b3={floor(mcode/8)} b2={floor(mcode/4)-2*floor(mcode/8)} b1={floor(mcode/2)-2*floor(mcode/4)} b0={mcode-2*floor(mcode/2)}

**** SUPPLIES AND SOURCES ****
* one supply a block, so each block's power is its own; vaux feeds bench-only cells
vd2s  vdd_d2s  0 {vdd_v}
vtspc vdd_tspc 0 {vdd_v}
vcnt  vdd_cnt  0 {vdd_v}
vaux  vdd_aux  0 {vdd_v}
* bench-only stand-in for the ring's differential output (not the device under test): complementary
* trapezoids from vdd_v down to vlo with trise edges, each through the ring's output resistance rsrc
vp sp 0 pulse({vlo} {vdd_v} 0 {trise} {trise} {tper/2-trise} {tper})
vn sn 0 pulse({vdd_v} {vlo} 0 {trise} {trise} {tper/2-trise} {tper})
rp sp inp {rsrc}
rn sn inn {rsrc}
* rst_n: released at trel (a quarter period after a rising input, mid clk-high) through a kit buffer
vr rs0 0 pwl(0 0 {trel} 0 {trel+100p} {vdd_v})
xbr rst_n rs0 vdd_aux 0 sg13g2_buf_2
* ratio code: static levels through kit tie-like buffers
vm3 ms3 0 {b3*vdd_v}
vm2 ms2 0 {b2*vdd_v}
vm1 ms1 0 {b1*vdd_v}
vm0 ms0 0 {b0*vdd_v}
xbm3 m3 ms3 vdd_aux 0 sg13g2_buf_1
xbm2 m2 ms2 vdd_aux 0 sg13g2_buf_1
xbm1 m1 ms1 vdd_aux 0 sg13g2_buf_1
xbm0 m0 ms0 vdd_aux 0 sg13g2_buf_1

**** DUT and its LOAD ****
* d2s's tail gate from the replica bias's vbn at vctrl = vlo (the bias cell, no ring on it: vbn
* is what the ring's tails would see at that vctrl; iprop left open = no proportional current)
vvc vcb 0 {vlo}
xbias vcb iprop vbn vbp vdd_aux 0 bias
xd2s  inp inn vbn clk vdd_d2s 0 d2s
* the top level's 100 fF on clk_out (kit MIM, 66.7 um2 at 1.5 fF/um2), charged from the d2s supply
xcl clk 0 cap_cmim w=8.165u l=8.165u
xdiv2 clk rst_n q vdd_tspc 0 tspc_div2
xcnt q m3 m2 m1 m0 rst_n fb vdd_cnt 0 counter
* fb load: the PFD's input (a kit NAND2, as in the pfd) and ~60 um of Metal2 to it (10 fF)
xpfd pfdo fb pfdb vdd_aux 0 sg13g2_nand2_1
vpb pfdb 0 {vdd_v}
xcw fb 0 cparasitic C=10f

**** MEASURES ****
* printed per point as name = value. Edges: inp rising = v(inp) crossing v(inn) upwards.
* div_ratio: fb period / input period (expect 2M); fb_duty: fb high / fb period; t_first_ns and
* t_delay_ns: fb rising edge after the input edge that caused it, for the first fb edge after release
* (input edge 1 after trel) and for a later one (input edge 1+2M); p_*_mw: average power over two fb
* periods; cin_ff: charge drawn through rp over one rising half period of the source / swing (d2s inp);
* clk_duty, t_d2s_ps: d2s output duty and delay from the input crossing to the clk rising edge.

**** CONTROL ****
.control
set num_threads=1
let nfail = 0
* the points: ratio M and ring frequency (edit these two lists for other points)
foreach mm 6 8 10
  foreach ff 0.6e9 0.8e9 1.0e9 1.2e9 1.4e9
    alterparam mcode = $mm
    alterparam f = $ff
    reset
    let nn = 2*$mm
    let tp = 1/$ff
    let trl = (4.25)*tp
    let tstop = trl + (3*nn + 3)*tp
    let tstep = tp/50
    tran $&tstep $&tstop
    let ta_in = -1
    let tb_in = -1
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    let tf2 = -1
    let pd = -1
    let pt = -1
    let pc = -1
    let qin = -1
    let nr = nn + 1
    meas tran vsup avg v(vdd_d2s)
    let vth = vsup/2
    meas tran ta_in when v(inp)=v(inn) rise=1 from=$&trl
    meas tran tb_in when v(inp)=v(inn) rise=$&nr from=$&trl
    meas tran t1 when v(fb)=$&vth rise=1 from=$&trl
    meas tran t2 when v(fb)=$&vth rise=2 from=$&trl
    meas tran t3 when v(fb)=$&vth rise=3 from=$&trl
    meas tran t4 when v(fb)=$&vth rise=4 from=$&trl
    meas tran tf2 when v(fb)=$&vth fall=2 from=$&trl
    meas tran pd avg i(vd2s) from=t2 to=t4
    meas tran pt avg i(vtspc) from=t2 to=t4
    meas tran pc avg i(vcnt) from=t2 to=t4
    let tq1 = 5*tp
    let tq2 = 5.5*tp
    meas tran qin integ i(vp) from=$&tq1 to=$&tq2
    let tcin = -1
    let tcr = -1
    let tcf = -1
    let tcr2 = -1
    meas tran tcin when v(inp)=v(inn) rise=1 from=$&tq1
    meas tran tcr when v(clk)=$&vth rise=1 from=$&tcin
    meas tran tcf when v(clk)=$&vth fall=1 from=$&tcr
    meas tran tcr2 when v(clk)=$&vth rise=2 from=$&tcin
    meas tran vhi max v(sp)
    meas tran vlo_in min v(sp)
    echo "point: M = $mm, f_in = $ff Hz"
    if (t1 < 0) | (t2 < 0) | (t3 < 0) | (t4 < 0) | (tf2 < 0) | (ta_in < 0) | (tb_in < 0) | (tcin < 0) | (tcr < 0) | (tcf < 0) | (tcr2 < 0)
      echo "meas_failed = 1"
      let nfail = nfail + 1
    else
      let div_ratio = (t3 - t2)/tp
      let div_ratio_b = (t4 - t3)/tp
      let fb_duty = (tf2 - t2)/(t3 - t2)
      let t_first_ns = (t1 - ta_in)*1e9
      let t_delay_ns = (t2 - tb_in)*1e9
      let p_d2s_mw = -pd*1e3*vsup
      let p_tspc_mw = -pt*1e3*vsup
      let p_cnt_mw = -pc*1e3*vsup
      let cin_ff = -qin/(vhi - vlo_in)*1e15
      let clk_duty = (tcf - tcr)/(tcr2 - tcr)
      let t_d2s_ps = (tcr - tcin)*1e12
      let p_total_mw = p_d2s_mw + p_tspc_mw + p_cnt_mw
      print div_ratio div_ratio_b fb_duty t_first_ns t_delay_ns clk_duty t_d2s_ps p_d2s_mw p_tspc_mw p_cnt_mw p_total_mw cin_ff
      if (abs(div_ratio - nn) > 0.01) | (abs(div_ratio_b - nn) > 0.01)
        echo "ratio_error = 1"
        let nfail = nfail + 1
      end
    end
    destroy all
  end
end
print nfail
.endc
.end
