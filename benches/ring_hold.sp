* ring_hold bench: rows preset_bracket and band_hold (the preset's bracket of the output range at the run's
* temperature; a band picked there holding its target inside the window at the other temperature end)
*
* Circuit and window: benches/ring_window.inc (the vco loaded by d2s and the divider; the pumps, pfd and
* preset in the dc parts, the pumps' load on vbn alone in the transients). The run's temperature is T
* (signoff's), the other end of -40/125 C is T2. This deck shares no result with the ring bench: it finds
* the window at T2 and its picks at T itself.
* Part 1 (dc, at T2; ring_window.inc): the usable window there and the preset level.
* Part 2 (op, at T): the preset level (vc_preset on C1, as in the window's dc part).
* Part 3 (tran, at T): every band at the preset; frequency from d2s.clk, at least 50 steps a cycle, 4
*   periods after 4 periods (>= 2 ns) of start-up, as in benches/ring.sp. The preset's bracket of the targets
*   (R-8); for each target 0.6 .. 1.0 GHz the band the search picks at the preset (nearest in ratio).
* Part 4 (tran, at T2): each picked band at T2's window ends and preset; each target's lock vctrl at T2 in
*   the band picked at T (interpolated in ln f between the three points): band_hold_margin_mv, its distance
*   to the nearer window end (C-2; negative = out). The run at -40 C checks cold-to-hot, the run at 125 C
*   hot-to-cold.
*** MEASURES
* printed: window2_lo_v window2_hi_v preset2_v (at T2), t_reset at T2 (tur tuf tdr tdf), preset_bracket_pct
*   (worst over 0.6 and 1.0 GHz of the fastest band's excess over 1.0 GHz and the slowest band's room under
*   0.6 GHz at the preset, in %; negative = not bracketed), hold_<t>_mv for t = 0p6 .. 1p0 (GHz),
*   band_hold_margin_mv
*** CONTROL
* Part 3 runs with the pumps' load alone (act = 0, one reset) and changes sources with alter and no reset:
* each op starts from the last solution, all at one vctrl. Each point of part 4 starts from a fresh reset
* and op at its own band and vctrl (alterparam): at ss with bcs passives, -40 C, the op at a band's window
* top found no solution when started from the same band's run at the window's low end, and converged at
* once after a reset (docs/design-notes.md, long sweeps 1).
* Picks: the code between '* pick NAME: begin' and '* pick NAME: end' reads only vectors and variables set
* before it and prints its figures (tests/test_deck_picks.py runs each block on planted values).
.control
set num_threads=1
* the integral code tied on Xcpi (its ties belong to the pump's lines in ring_window.inc)
set icode = 15
op
let t0 = v(tk)
set t0s = "$&t0"
let vddv = v(vdd)
set vddvs = "$&vddv"
setplot new
set keep = $curplot
let tvals = vector(2)
let wlo = vector(2)
let whi = vector(2)
let vpre = vector(2)
let treset = vector(2)
let fpt = vector(8 * 3)
let vpt = vector(8 * 3)
let fpt2 = vector(8 * 3)
let vpt2 = vector(8 * 3)
let tgt = vector(5)
let tgt[0] = 0.6
let tgt[1] = 0.7
let tgt[2] = 0.8
let tgt[3] = 0.9
let tgt[4] = 1.0
let pick = vector(5)
let nbad = 0
let t0 = $t0s
let t1 = 125
if t0 > 50
  let t1 = -40
end
let tvals[0] = t0
let tvals[1] = t1
set t1s = "$&t1"
echo "ring_hold: run at $t0s C, other end $t1s C"
* the window at T2 first (ring_window.inc, pass 1)
let pass = 1
.endc
.include $ROOT/benches/ring_window.inc
.control
* ---- the preset level at T (act = 1: the preset cell on C1) ----
reset
setplot $keep
op
set tp = $curplot
let xr = v(vpre)
set xrs = "$&xr"
setplot $keep
destroy $tp
let vpre[0] = $xrs
echo "ring_hold: preset at $t0s C: $xrs V"
* ---- part 3: every band at the preset at T; the pumps, pfd and preset out, the pumps' load on vbn in ----
alterparam act = 0
reset
setplot $keep
let vcp = vpre[0]
alter vc dc = $&vcp
* a band's frequency at the preset against the band before's (from the Makefile's PUMP_RATIOS, geometric
* means over the drawn vco's recorded runs), for the first estimate only
let rho = vector(8)
let rho[0] = 1
let rho[1] = 0.715
let rho[2] = 0.762
let rho[3] = 0.806
let rho[4] = 0.841
let rho[5] = 0.854
let rho[6] = 0.873
let rho[7] = 0.887
let bd = 0
while bd < 8
  let c2 = floor(bd / 4)
  let c1 = floor((bd - 4 * c2) / 2)
  let c0 = bd - 4 * c2 - 2 * c1
  let q2 = c2 * $vddvs
  let q1 = c1 * $vddvs
  let q0 = c0 * $vddvs
  alter vb2 dc = $&q2
  alter vb1 dc = $&q1
  alter vb0 dc = $&q0
* frequency estimate (speed only; each run is checked below): band 0 at the preset runs 0.7-1.9 GHz over
* the corner ends; each next band from the one before and the usual ratio, 3 % low
  let fest = 1.2e9
  if bd > 0
    let fest = 0.97e9 * fpt[(bd - 1) * 3 + 1] * rho[bd]
  end
*     step: 50 a cycle of 1.15 x the estimate; run length in periods of 1 / (0.8 x the estimate): the
*     estimates from the band before run up to ~1.2x high, and a run one period of 1 / estimate long
*     gave too few edges and a rerun (design-notes, ring 15). The step is at most 100 ps: d2s's output clk
*     switches in ~30 ps (80-20 %: 26 ps rising, 31 ps falling at slow -40 C), and at 367 ps steps (a 52
*     MHz point) the trapezoidal rule rang on clk and the divider's nodes from step to step until the next
*     edge stopped the run (design-notes, ring 16). Frequency from 4 periods after 4 of start-up (>= 2 ns):
*     after only 2 the ring still ran 0.1-0.7 % slow (tt -40 C, bands 0 and 1; most at the window's top)
  let tmx = 1 / (1.15 * fest) / 50
  if tmx > 1e-10
    let tmx = 1e-10
  end
  let tper = 1 / (0.8 * fest)
  let tries = 0
  let fok = 0
  while tries < 5
    let tset = 4 * tper
    if tset < 2e-9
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
*       count clk's rising crossings after start-up first, so that no meas is asked for a missing edge
    let abv = v(clk) gt vh
    let nn1 = length(abv) - 1
    let nn2 = length(abv) - 2
    let rse = (abv[1,$&nn1] - abv[0,$&nn2]) gt 0.5
    let late = time[1,$&nn1] gt $tsetv
    let nrise = mean(rse * late) * length(rse)
*     the rises before the start-up's end, so that ta is the first after it (a meas with td= returned
*     a time before td when td fell within a step of a rising edge: design-notes, ring 17)
    let na = floor(mean(rse * (1 - late)) * length(rse) + 0.5) + 1
    let nb = na + 4
    if nrise >= 6
      meas tran ta when v(clk)=vh rise=$&na > /dev/null
      meas tran tb when v(clk)=vh rise=$&nb > /dev/null
    end
    set tav = "$&ta"
    set tbv = "$&tb"
    setplot $keep
    destroy $tp
    let tries = tries + 1
    if $tav > 0
      if $tbv > $tav
*           measured: keep it if the step gave at least 50 points a cycle, else rerun finer
        let tmeas = ($tbv - $tav) / 4
        if tmeas >= 50 * tmx
          let fok = 1
          let tries = 9
        else
          let tmx = tmeas / 55
          if tmx > 1e-10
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
  if fok > 0.5
    let f = 4 / ($tbv - $tav)
    let fg = f / 1e9
    echo "ring_hold: $t0s C band $&bd vctrl $&vcp f_ghz $&fg"
  else
    echo "ring_hold: $t0s C band $&bd vctrl $&vcp no clock edges"
    let nbad = nbad + 1
    let fg = 1e-3
  end
  let fpt[bd * 3 + 1] = fg
  let vpt[bd * 3 + 1] = vcp
  let bd = bd + 1
end
if nbad > 0
  echo "ring_hold: $&nbad runs without a clock; no summary figures"
  quit
end
* ---- the preset's bracket of 0.6 and 1.0 GHz (R-8) ----
* pick preset_bracket_pct: begin
let fmaxp = fpt[1]
let fminp = fpt[1]
let k = 0
while k < 8
  if fpt[k * 3 + 1] > fmaxp
    let fmaxp = fpt[k * 3 + 1]
  end
  if fpt[k * 3 + 1] < fminp
    let fminp = fpt[k * 3 + 1]
  end
  let k = k + 1
end
let br1 = 100 * (fmaxp / 1.0 - 1)
let br2 = 100 * (1 - fminp / 0.6)
let brk = br1
if br2 < brk
  let brk = br2
end
echo "ring: at the preset the fastest band makes $&fmaxp GHz, the slowest $&fminp GHz"
echo "preset_bracket_pct = $&brk"
* pick preset_bracket_pct: end
* ---- the band the search picks at T for each target: nearest in ratio at the preset ----
* pick band_picks: begin
let j = 0
while j < 5
  let bestd = 1e9
  let k = 0
  while k < 8
    let d = abs(ln(fpt[k * 3 + 1] / tgt[j]))
    if d < bestd
      let bestd = d
      let pick[j] = k
    end
    let k = k + 1
  end
  let j = j + 1
end
* pick band_picks: end
let j = 0
while j < 5
  let a1 = tgt[j]
  let a2 = pick[j]
  echo "ring_hold: $&a1 GHz at $t0s C: band $&a2"
  let j = j + 1
end
* ---- part 4: each picked band at T2's window ends and preset, each point from a fresh reset ----
* the distinct bands picked at T
let blist = vector(8) * 0 - 1
let nb = 0
let j = 0
while j < 5
  let seen = 0
  let m = 0
  while m < nb
    if blist[m] = pick[j]
      let seen = 1
    end
    let m = m + 1
  end
  if seen = 0
    let blist[nb] = pick[j]
    let nb = nb + 1
  end
  let j = j + 1
end
let pass = 1
let ib = 0
while ib < nb
  let bd = blist[ib]
  let c2 = floor(bd / 4)
  let c1 = floor((bd - 4 * c2) / 2)
  let c0 = bd - 4 * c2 - 2 * c1
  alterparam bb2 = $&c2
  alterparam bb1 = $&c1
  alterparam bb0 = $&c0
* points in the order preset, low end, high end (each estimate from the point before)
  let p = 0
  let fpre2 = 0
  while p < 3
    let pp = 1
    let vcp = vpre[1]
    if p = 1
      let pp = 0
      let vcp = wlo[1]
    end
    if p = 2
      let pp = 2
      let vcp = whi[1]
    end
    alterparam vc = $&vcp
    reset
    setplot $keep
    option temp=$t1s
*   frequency estimate (speed only; each run is checked below): at the preset from T's (the ring runs
*   1.05-1.25x faster hot than cold there); the low end ~1.5-1.9x the preset, the high end ~0.18-0.21x
    let fest = 0.85e9 * fpt[bd * 3 + 1]
    if t1 > t0
      let fest = 1.1e9 * fpt[bd * 3 + 1]
    end
    if p = 1
      let fest = 1.65 * fpre2
    end
    if p = 2
      let fest = 0.19 * fpre2
    end
    if fest < 2e7
      let fest = 2e7
    end
*     step: 50 a cycle of 1.15 x the estimate; run length in periods of 1 / (0.8 x the estimate): the
*     estimates from the band before run up to ~1.2x high, and a run one period of 1 / estimate long
*     gave too few edges and a rerun (design-notes, ring 15). The step is at most 100 ps: d2s's output clk
*     switches in ~30 ps (80-20 %: 26 ps rising, 31 ps falling at slow -40 C), and at 367 ps steps (a 52
*     MHz point) the trapezoidal rule rang on clk and the divider's nodes from step to step until the next
*     edge stopped the run (design-notes, ring 16). Frequency from 4 periods after 4 of start-up (>= 2 ns):
*     after only 2 the ring still ran 0.1-0.7 % slow (tt -40 C, bands 0 and 1; most at the window's top)
    let tmx = 1 / (1.15 * fest) / 50
    if tmx > 1e-10
      let tmx = 1e-10
    end
    let tper = 1 / (0.8 * fest)
    let tries = 0
    let fok = 0
    while tries < 5
      let tset = 4 * tper
      if tset < 2e-9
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
*       count clk's rising crossings after start-up first, so that no meas is asked for a missing edge
      let abv = v(clk) gt vh
      let nn1 = length(abv) - 1
      let nn2 = length(abv) - 2
      let rse = (abv[1,$&nn1] - abv[0,$&nn2]) gt 0.5
      let late = time[1,$&nn1] gt $tsetv
      let nrise = mean(rse * late) * length(rse)
*       the rises before the start-up's end, so that ta is the first after it (a meas with td= returned
*       a time before td when td fell within a step of a rising edge: design-notes, ring 17)
      let na = floor(mean(rse * (1 - late)) * length(rse) + 0.5) + 1
      let nb = na + 4
      if nrise >= 6
        meas tran ta when v(clk)=vh rise=$&na > /dev/null
        meas tran tb when v(clk)=vh rise=$&nb > /dev/null
      end
      set tav = "$&ta"
      set tbv = "$&tb"
      setplot $keep
      destroy $tp
      let tries = tries + 1
      if $tav > 0
        if $tbv > $tav
*           measured: keep it if the step gave at least 50 points a cycle, else rerun finer
          let tmeas = ($tbv - $tav) / 4
          if tmeas >= 50 * tmx
            let fok = 1
            let tries = 9
          else
            let tmx = tmeas / 55
            if tmx > 1e-10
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
    if fok > 0.5
      let f = 4 / ($tbv - $tav)
      let fg = f / 1e9
      echo "ring_hold: $t1s C band $&bd vctrl $&vcp f_ghz $&fg"
    else
      echo "ring_hold: $t1s C band $&bd vctrl $&vcp no clock edges"
      let nbad = nbad + 1
      let fg = 1e-3
      let f = 0
    end
    if p = 0
      let fpre2 = f
    end
    let fpt2[bd * 3 + pp] = fg
    let vpt2[bd * 3 + pp] = vcp
    let p = p + 1
  end
  let ib = ib + 1
end
if nbad > 0
  echo "ring_hold: $&nbad runs without a clock; no summary figures"
  quit
end
* ---- lock vctrl of each target in its band: ln f linear between the three points (sorted by vctrl) ----
* pass 0: the run's own points (fpt, vpt) and window; pass 1: the other end's (fpt2, vpt2), picks from T
* pick lock_margins: begin
let lmin = 1e9
let j = 0
while j < 5
  let bd = pick[j]
  let xv = vector(3)
  let yv = vector(3)
  let u = 0
  while u < 3
    if pass = 0
      let xv[u] = vpt[bd * 3 + u]
      let yv[u] = ln(fpt[bd * 3 + u])
    else
      let xv[u] = vpt2[bd * 3 + u]
      let yv[u] = ln(fpt2[bd * 3 + u])
    end
    let u = u + 1
  end
*   sort the three points by vctrl (the preset may fall outside the window)
  let s = 0
  while s < 2
    let u = 0
    while u < 2
      if xv[u] > xv[u + 1]
        let tx = xv[u]
        let xv[u] = xv[u + 1]
        let xv[u + 1] = tx
        let ty = yv[u]
        let yv[u] = yv[u + 1]
        let yv[u + 1] = ty
      end
      let u = u + 1
    end
    let s = s + 1
  end
  let tj = tgt[j]
  let yt = ln(tj)
*   segment: the first if the target is at or above the middle point's frequency, else the second; beyond
*   the ends the end segment's line is extended (a lock outside the measured range)
  let sg = 1
  if yt >= yv[1]
    let sg = 0
  end
  let xa = xv[sg]
  let xb = xv[sg + 1]
  let ya = yv[sg]
  let yb = yv[sg + 1]
  let vl = xa + (yt - ya) * (xb - xa) / (yb - ya)
  let mg = 1000 * (vl - wlo[pass])
  let mh = 1000 * (whi[pass] - vl)
  if mh < mg
    let mg = mh
  end
  if mg < lmin
    let lmin = mg
  end
  let tg10 = floor(tj * 10 + 0.5)
  set ts = "0p$&tg10"
  if tg10 > 9.5
    set ts = "1p0"
  end
  if pass = 0
    let mv = 1000 * (vl - vpre[0])
    let pb = pick[j]
    echo "pick_{$ts}_band = $&pb"
    echo "move_{$ts}_mv = $&mv"
    echo "ring: $&tj GHz at $t0s C: band $&pb, lock vctrl $&vl V"
  else
    echo "hold_{$ts}_mv = $&mg"
    echo "ring: $&tj GHz in band $&bd at $t1s C: lock vctrl $&vl V"
  end
  let j = j + 1
end
if pass = 0
  echo "lock_margin_mv = $&lmin"
else
  echo "band_hold_margin_mv = $&lmin"
end
* pick lock_margins: end
quit
.endc
.end
