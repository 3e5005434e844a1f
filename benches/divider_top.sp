* divider bench: row divider_top (divider.count_errors): the divider chain counts right at the ring's top speed
*
* DUT: d2s -> tspc_div2 -> counter, clocked by the real ring (vco) in its fastest band (0) with vctrl at
* the lowest level the loop can drive it to (R-6): the integral pump at its full code (63) holds its dn
* (sink) input on, against nothing but C1, the bias amplifier's gate and the preset cell held open, so
* vctrl sits where the pump's sink runs out of headroom (the dc operating point, then the transient).
* Below ~0.2 V the bias amplifier's vbn stops rising and the ring's frequency is flat, so the floor's
* exact value does not move the top speed. The proportional pump is idle (iprop open: no current). The clk
* node carries the top level's 100 fF and wire; fb drives the PFD's input gate and wire.
* Each run: M = 6 then M = 10. First, the ring's top period: a run of 3 ns, lengthened to 6 and 12 ns until
* the last five periods of the ring (outp crossing outn upwards, the d2s input) agree within 1 %, the run's
* first crossing (the start kick's, or the ring's first swing) never counted; none steady in 12 ns fails the
* run. Then a run to 3 ns plus 2 M (nper + 2) + 4 ring periods: from div_rst_n's release (seen on rst_n),
* every rising ring edge is counted between consecutive rising fb edges over the first 3 full fb periods
* (nper); each period that is not 2 M ring edges, and each fb edge that never came, is a count error.
* Printed: vctrl_top_v, f_ring_top_ghz, count_m6, count_m10 (ring edges in the last fb period),
* count_errors (both M together; the row's figure), fb_periods (periods judged, both M together).
*
*** OPTIONS
.option method=trap
*** PARAMETERS
* mcode: counter ratio M; its bits, MSB first, as static levels
.param mcode=6
.param b3={floor(mcode/8)} b2={floor(mcode/4)-2*floor(mcode/8)} b1={floor(mcode/2)-2*floor(mcode/4)} b0={mcode-2*floor(mcode/2)}
* trel: div_rst_n release (after ~8 ring periods at the slowest top speed of the corners)
.param trel=3n
*** SUPPLIES AND SOURCES
Vdd vdd 0 {vdd}
* band code 0 (fastest): static lows through 1 kOhm
Rb2 b2 0 1k
Rb1 b1 0 1k
Rb0 b0 0 1k
* pump controls through 1 kOhm: dn (sink) on, up off, enable on, code 63 (every leg on)
Rtie vdd hi 1k
Rlo lo 0 1k
* div_rst_n: released at trel through a kit buffer, 50 ps edge at its input
Vr rs0 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
Xbr rst_n rs0 vdd 0 sg13g2_buf_2
* ratio code through kit buffers (the register port's outputs)
Vm3 ms3 0 {b3*vdd}
Vm2 ms2 0 {b2*vdd}
Vm1 ms1 0 {b1*vdd}
Vm0 ms0 0 {b0*vdd}
Xbm3 m3 ms3 vdd 0 sg13g2_buf_1
Xbm2 m2 ms2 vdd 0 sg13g2_buf_1
Xbm1 m1 ms1 vdd 0 sg13g2_buf_1
Xbm0 m0 ms0 vdd 0 sg13g2_buf_1
*** DUT and its LOAD
.include $ROOT/spice/vco.spice
Xvco vctrl iprop b2 b1 b0 outp outn vbn vbp vdd 0 vco
* integral pump sinking at full code on vctrl; C1 48 pF as at the top level
Xcpi lo hi hi lo hi hi hi hi hi hi vbn vbp hi vctrl vdd 0 cp
Xc1 vctrl 0 cap_cmim w=126.5u l=126.5u m=2
* preset cell held open (preset_n high), as in the loop after the search
Xpre hi vctrl vdd 0 vc_preset
XWvc vctrl 0 cparasitic C=25f
Xd2s outp outn vbn clk vdd 0 d2s
* clk_out: the top level's 100 fF (kit MIM, 66.7 um2) and ~60 um of Metal2 to the /2 and the port
Xcl clk 0 cap_cmim w=8.165u l=8.165u
XWclk clk 0 cparasitic C=10f
Xdiv2 clk rst_n q2 vdd 0 tspc_div2
XWq2 q2 0 cparasitic C=5f
Xcnt q2 m3 m2 m1 m0 rst_n fb vdd 0 counter
* fb load: the PFD's input (a kit NAND2) and ~100 um of Metal2 to it
Xpfd pfdo fb hi vdd 0 sg13g2_nand2_1
XWfb fb 0 cparasitic C=17f
* start-up kick (bench stimulus, as in the ring bench): 100 uA for 200 ps into outp at 50 ps
Ikick 0 outp pulse(0 100u 50p 20p 20p 200p 1)
*** MEASURES
* ring edges: rising crossings of v(outp) - v(outn); fb edges: v(fb) rising through vdd/2
*** CONTROL
* Picks: the code between '* pick NAME: begin' and '* pick NAME: end' reads only vectors and variables set
* before it (tests/test_divider_deck.py runs each block on planted values).
.control
set num_threads=1
* results travel in shell variables: vectors die with their plot (destroy all)
* fb periods judged per M
set nper = 3
set nerr = 0
set nper_all = 0
set ftop = 0
set vtop = 0
set count_m6 = -1
set count_m10 = -1
foreach mm 6 10
  alterparam mcode = $mm
  reset
  * first runs: the ring's top period, from a run lengthened (3, 6, 12 ns) until it is in steady state
  set tfirst = 3n
  set steady = 0
  foreach ntry 1 2 3
    if $steady = 0
      destroy all
      tran 5p $tfirst
      let vt = v(vctrl)[length(v(vctrl)) - 1]
      set vtop = "$&vt"
      let d = v(outp) - v(outn)
      let tm = time
* pick ring_start: begin
*     rising crossings of d (ring output, outp - outn) at interpolated times, the last seven kept; the first
*     crossing of the run (the start kick's, or the ring's first swing) never counts: steady when there
*     are six ring edges after it and their five periods agree within 1 %; tp: their mean period
      let chk = d + tm
      let nd = length(d)
      if length(tm) <> nd
        echo "divider: ring_start: d and tm differ in length"
        quit 1
      end
      let tx = vector(7) * 0
      let nx = 0
      let k = 0
      while k < nd - 1
        if d[k] le 0
          if d[k + 1] gt 0
            let j = 0
            while j < 6
              let tx[j] = tx[j + 1]
              let j = j + 1
            end
            let tx[6] = tm[k] - d[k] * (tm[k + 1] - tm[k]) / (d[k + 1] - d[k])
            let nx = nx + 1
          end
        end
        let k = k + 1
      end
      let tp = 0
      let spread_pct = 100
      let ok = 0
      if nx >= 7
        let per = tx[2,6] - tx[1,5]
        let tp = mean(per)
        let spread_pct = 100 * (vecmax(per) - vecmin(per)) / tp
        if spread_pct <= 1
          let ok = 1
        end
      end
* pick ring_start: end
      echo "divider: M = $mm, run to $tfirst s: $&nx rising ring crossings, last five periods spread $&spread_pct %"
      if ok > 0.5
        set steady = 1
      else
        let tnext = 2 * $tfirst
        set tfirst = "$&tnext"
      end
    end
  end
  if $steady = 0
    echo "divider: the ring reached no steady state (five ring periods within 1 % after its first crossing) in 12 ns"
    quit 1
  end
  let ft = 1 / tp
  set ftop = "$&ft"
  let nn = 2 * $mm
  let tstop = 3n + (nn * ($nper + 1) + nn + 4) * tp
  let tstep = tp / 50
  set tstopv = "$&tstop"
  set tstepv = "$&tstep"
  destroy all
  tran $tstepv $tstopv 0 $tstepv
  let vth = v(vdd)[0] / 2
  let nn = 2 * $mm
  let d = v(outp) - v(outn)
  let n = length(d)
  let rup = (d[1,n-1] gt 0) * (d[0,n-2] le 0)
  let f = v(fb)
  let fup = (f[1,n-1] gt vth) * (f[0,n-2] le vth)
  let rsn = v(rst_n)[1,n-1]
* pick fb_count: begin
*     walk the samples once from div_rst_n's release (rsn over vth): count ring edges (rup) since the last
*     fb edge (fup), close a period at each fb edge; the first fb edge opens the first full period, and the
*     first nper periods are judged: each that is not nn ring edges, and each fb edge that never came, is
*     an error
      let chk = rup + fup + rsn + nn + vth + $nper
      let m = length(rup)
      if length(fup) <> m
        echo "divider: fb_count: rup and fup differ in length"
        quit 1
      end
      if length(rsn) <> m
        echo "divider: fb_count: rup and rsn differ in length"
        quit 1
      end
      let i = 0
      let armed = 0
      let nfb = 0
      let cnt = 0
      let last = -1
      let nerrs = 0
      let npers = 0
      while i < m
        if rsn[i] > vth
          let armed = 1
        end
        if armed > 0.5
          if rup[i] > 0.5
            let cnt = cnt + 1
          end
          if fup[i] > 0.5
            let nfb = nfb + 1
            if nfb > 1
              if nfb <= $nper + 1
                let npers = npers + 1
                if cnt <> nn
                  let nerrs = nerrs + 1
                end
              end
              let last = cnt
            end
            let cnt = 0
          end
        end
        let i = i + 1
      end
      if nfb < $nper + 1
        let nerrs = nerrs + $nper + 1 - nfb
        let npers = npers + $nper + 1 - nfb
      end
* pick fb_count: end
  let nerrs = nerrs + $nerr
  let npers = npers + $nper_all
  set nerr = "$&nerrs"
  set nper_all = "$&npers"
  if $mm = 6
    set count_m6 = "$&last"
  else
    set count_m10 = "$&last"
  end
  echo "divider: M = $mm, fb edges $&nfb, last period $&last ring edges (expect $&nn), run to $tstopv s"
  destroy all
end
let f_ring_top_ghz = $ftop / 1e9
echo "vctrl_top_v = $vtop"
echo "f_ring_top_ghz = $&f_ring_top_ghz"
echo "count_m6 = $count_m6"
echo "count_m10 = $count_m10"
echo "fb_periods = $nper_all"
echo "count_errors = $nerr"
.endc
.end
