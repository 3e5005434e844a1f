* vcoring bench: row vco_high (signoff/vco.toml): the drawn vco's highest frequency over its own control range
*
* DUT: the vco alone as drawn (ring, band bank, replica bias; signoff supplies its extracted netlist), loaded as
* at the top level: outp/outn drive d2s, whose clk drives the tspc_div2, ~60 um of wire (10 fF) and the clock
* tree (100 fF, the pll's clk_out load). d2s and tspc_div2 are the schematic netlists of the next stages
* (build/netlist, made by `make netlists`); they are not part of the drawn block.
* vctrl from a static level through 1 kOhm; band bits static through 1 kOhm; iprop idle (no pump current: a
* zero current source, as an idle pump's output is, with its wire).
* The ring's own range (every tail saturated, full swing), from a dc sweep of vctrl 0.20 .. 1.00 V in 10 mV
* steps with the ring bench's static tests (benches/ring.sp, part 1) on a probe stage, a copy of delay_cell's
* schematic steered statically with its inputs at the ring's levels (high 0.15 V below vdd, low at vctrl) and
* biased by the drawn vco's own vbn and vbp (a measurement fixture, not IP; extraction adds capacitance only, so
* the drawn stage's dc is the schematic's):
*   - tail saturated: the probe's tail node at or above the tail device's vdss (a copy of the tail device, the
*     kit nmos w 48u l 0.26u ng 16, gate vbn, drain following the probe's tail node);
*   - full swing: the probe's low output within 10 % of the swing (vdd - vctrl) of vctrl, above or below it,
*     and the stage's
*     small-signal gain at the ring's balanced point >= 2.4 (a three-stage ring needs 2, kept with 20 %), and
*     the probe's load pmos at the low output in strong inversion (vgt >= 0.1 V; below it the load's I-V is
*     exponential, not the symmetric law the replica bias relies on): the ring bench's own window tests.
* The range is the longest run of consecutive points where all hold. Then one transient a point: band 0 at the
* range's low end gives f_highest_ghz (the frequency falls as vctrl rises), and every band at the range's two
* ends gives f_b<k>_lo_ghz and f_b<k>_hi_ghz.
* Frequency: clk's rising edges, 4 periods after 4 periods (>= 2 ns) of start-up, at >= 50 steps a cycle and at
* most 100 ps a step (ring bench: design-notes, ring 16).
*
*** OPTIONS
* itl1, itl2 as in the ring bench (its dc sweeps at slow -40 C needed them; design-notes, ring 14)
.option num_threads=1 method=trap itl1=1000 itl2=1000
*** PARAMETERS
* vdd: from the corner ({vdd}); temperature: from signoff (at = -40 and 125 C)
*** SUPPLIES AND SOURCES
Vdd vdd 0 {vdd}
Vc vcs 0 0.5
Rc vcs vctrl 1k
Vb2 b2s 0 0
Rb2 b2s b2 1k
Vb1 b1s 0 0
Rb1 b1s b1 1k
Vb0 b0s 0 0
Rb0 b0s b0 1k
Rrst vdd rst_n 1k
Iip 0 iprop dc 0
XWip iprop 0 cparasitic C=5f
* start-up kick (bench stimulus, not IP): 100 uA for 200 ps into outp stands in for the noise that starts a ring
Ikick 0 outp pulse(0 100u 50p 20p 20p 200p 1)
*** DUT and its LOAD
Xvco vctrl iprop b2 b1 b0 outp outn vbn vbp vdd 0 vco
.include $ROOT/build/netlist/d2s.spice
.include $ROOT/build/netlist/tspc_div2.spice
Xd2s outp outn vbn clk vdd 0 d2s
Xdiv clk rst_n q vdd 0 tspc_div2
XWclk clk 0 cparasitic C=10f
XCtree clk 0 cparasitic C=100f
* window probe (measurement fixture, not IP): delay_cell's schematic, steered statically, supply metered
.include $ROOT/build/netlist/delay_cell.spice
Vhi phi 0 {vdd-0.15}
Vpb vdd vpb 0
Xpb phi vctrl vbn vbp pb_p pb_n vpb 0 delay_cell
Etd ntd 0 xpb.tail 0 1
XTS ntd vbn 0 0 sg13_lv_nmos w=48u l=0.26u ng=16 m=1 as=10.02p ad=9.12p ps=60.68u pd=54.08u
* small-signal gain probe: a copy of the stage driven +-5 mV about the ring's own dc (balanced) level
Egp gp 0 outp 0 1
Vgp gpp gp 5m
Vgn gp gpn 5m
Xpg gpp gpn vbn vbp pg_p pg_n vdd 0 delay_cell
*** MEASURES
* printed: window_lo_v, window_hi_v, f_highest_ghz, f_b<k>_lo_ghz, f_b<k>_hi_ghz (k = 0..7)
*** CONTROL
.control
set num_threads=1
op
let vddv = v(vdd)
set vddvs = "$&vddv"
setplot new
set keep = $curplot
* ---- the ring's own range (dc): two sweeps from 0.55 V, up to 1.0 V and down to 0.2 V, joined in one table
* (index k: vctrl source 1.0 - 0.01 k) ----
let sat = vector(81) + 1
let swg = vector(81) + 1
let gain = vector(81)
let vov = vector(81)
let vcn = vector(81)
let hf = 0
while hf < 2
  reset
  save all @n.xts.nsg13_lv_nmos[vdss] @n.xpb.xm5.nsg13_lv_pmos[vgt]
  setplot $keep
  if hf = 0
    dc Vc 0.55 1.0 0.01
  else
    dc Vc 0.55 0.2 -0.01
  end
  set ph = $curplot
* placeholders: a record that can't be read (a probe device renamed, a node gone) keeps its one-point
* placeholder, and the length test below stops the bench rather than judge the window without it
  let xs = vector(1) - 99
  let xo = vector(1) - 99
  let xc = v(vcs)
  let xv = v(vctrl)
  let xs = @n.xts.nsg13_lv_nmos[vdss] - v(xpb.tail)
  let xw = (v(pb_n) - v(vctrl)) / (mean(v(vdd)) - v(vctrl))
  let xg = (v(pg_p) - v(pg_n)) / 0.01
  let xo = @n.xpb.xm5.nsg13_lv_pmos[vgt]
  setplot $keep
* strcmp gives 0 for equal names: the sweep made no plot of its own
  strcmp same $ph $keep
  if $same = 0
    echo "vcoring: a dc sweep gave no plot"
    quit
  end
  let npt = length({$ph}.xc)
  if npt < 30
    echo "vcoring: a dc sweep stopped after $&npt points"
    quit
  end
* (a length taken inside an if's test is not evaluated there: each is a vector first)
  let lxo = length({$ph}.xo)
  let lxs = length({$ph}.xs)
  if lxo ne npt
    echo "vcoring: the window probe's load vgt was not recorded"
    quit
  end
  if lxs ne npt
    echo "vcoring: the window probe's tail vdss - vds was not recorded"
    quit
  end
  let m = 0
  while m < npt
    let k = floor((1.0 - {$ph}.xc[m]) * 100 + 0.5)
    let sat[k] = {$ph}.xs[m]
    let swg[k] = {$ph}.xw[m]
    let gain[k] = {$ph}.xg[m]
    let vov[k] = {$ph}.xo[m]
    let vcn[k] = {$ph}.xv[m]
    let m = m + 1
  end
  destroy $ph
  let hf = hf + 1
end
let ok = (sat le 0) * (abs(swg) le 0.10) * (gain ge 2.4) * (vov ge 0.1)
let n = length(ok)
let k = 0
let run = 0
let best = 0
let bend = -1
while k < n
  if ok[k] gt 0.5
    let run = run + 1
    if run gt best
      let best = run
      let bend = k
    end
  else
    let run = 0
  end
  let k = k + 1
end
if best lt 2
  echo "vcoring: no control range (longest run $&best points)"
  quit
end
* the sweeps run from 1.0 V down, so the run's first index is its high end
let ilo = bend - best + 1
let wlo = vcn[bend]
let whi = vcn[ilo]
echo "window_lo_v = $&wlo"
echo "window_hi_v = $&whi"
* ---- frequency (tran, no reset from here: each op starts from the last solution) ----
reset
setplot $keep
let fest = 3e9
let ib = 0
while ib lt 16
  let bd = floor(ib / 2)
  let hi = ib - 2 * bd
  let vcp = wlo
  if hi gt 0.5
    let vcp = whi
  end
  let c2 = floor(bd / 4)
  let c1 = floor((bd - 4 * c2) / 2)
  let c0 = bd - 4 * c2 - 2 * c1
  let q2 = c2 * $vddvs
  let q1 = c1 * $vddvs
  let q0 = c0 * $vddvs
  alter vb2 dc = $&q2
  alter vb1 dc = $&q1
  alter vb0 dc = $&q0
  alter vc dc = $&vcp
  if fest lt 2e7
    let fest = 2e7
  end
* step: 50 a cycle of 1.15 x the estimate, at most 100 ps; run length in periods of 1 / (0.8 x the estimate)
  let tmx = 1 / (1.15 * fest) / 50
  if tmx gt 1e-10
    let tmx = 1e-10
  end
  let tper = 1 / (0.8 * fest)
  let tries = 0
  let fok = 0
  while tries lt 5
    let tset = 4 * tper
    if tset lt 2e-9
      let tset = 2e-9
    end
    let tstop = tset + 7 * tper
    set tmxv = "$&tmx"
    set tstopv = "$&tstop"
    set tsetv = "$&tset"
    tran $tmxv $tstopv 0 $tmxv
    set tp = $curplot
    let vh = 0.5 * mean(v(vdd))
    let ta = -1
    let tb = -1
*   count clk's rising crossings after start-up first, so that no meas is asked for a missing edge
    let abv = v(clk) gt vh
    let nn1 = length(abv) - 1
    let nn2 = length(abv) - 2
    let rse = (abv[1,$&nn1] - abv[0,$&nn2]) gt 0.5
    let late = time[1,$&nn1] gt $tsetv
    let nrise = mean(rse * late) * length(rse)
    if nrise ge 6
      meas tran ta when v(clk)=vh rise=1 td=$tsetv > /dev/null
      meas tran tb when v(clk)=vh rise=5 td=$tsetv > /dev/null
    end
    set tav = "$&ta"
    set tbv = "$&tb"
    setplot $keep
    destroy $tp
    let tries = tries + 1
    if $tav gt 0
      if $tbv gt $tav
        let tmeas = ($tbv - $tav) / 4
        if tmeas ge 50 * tmx
          let fok = 1
          let tries = 9
        else
          let tmx = tmeas / 55
          if tmx gt 1e-10
            let tmx = 1e-10
          end
          let tper = tmeas
        end
      else
        let tper = 2 * tper
      end
    else
      let tper = 2 * tper
    end
  end
  if fok lt 0.5
    echo "vcoring: band $&bd at $&vcp V gave no clock edges"
    quit
  end
  let f = 4 / ($tbv - $tav)
  let fg = f / 1e9
  set bs = "$&bd"
  if hi gt 0.5
    echo "f_b{$bs}_hi_ghz = $&fg"
*   next: the next band at the low end, ~0.8 of this band's low-end frequency
    let fest = 0.7 * flo
  else
    echo "f_b{$bs}_lo_ghz = $&fg"
    if bd = 0
      echo "f_highest_ghz = $&fg"
    end
    let flo = f
    let fest = 0.25 * f
  end
  let ib = ib + 1
end
quit
.endc
.end
