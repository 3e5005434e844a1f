* ring bench: rows ring_low, ring_high, band_overlap (the usable window and every band at its ends)
* (the preset's bracket and the band hold have a bench of their own, benches/ring_hold.sp; open-loop drift
* benches/drift.sp)
*
* Circuit and window: benches/ring_window.inc (the vco loaded by d2s and the divider; the pumps, pfd and
* preset in the window's dc part, the pumps' load on vbn alone in the transients). The run's temperature
* is T (signoff's).
* Part 1 (dc, at T; ring_window.inc): the usable control window, t_reset and the preset level.
* Part 2 (tran, at T): every band at the window's low end, the preset level and the high end; frequency
*   from d2s.clk, at least 50 steps a cycle, 4 periods after 4 periods (>= 2 ns) of start-up. Rows from
*   the ends; for each target 0.6 .. 1.0 GHz the band the search picks at the preset (nearest in ratio) and
*   the vctrl move from preset to lock in it (lock vctrl interpolated in ln f between the three points).
*** MEASURES
* printed: window_lo_v window_hi_v, t_reset_ps, preset_v, preset_margin_mv (preset above the window's low
*   end), f_b<k>_lo_ghz f_b<k>_hi_ghz f_b<k>_preset_ghz, f_lowest_ghz f_highest_ghz overlap_min_pct,
*   pick_<t>_band and move_<t>_mv for t = 0p6 .. 1p0 (GHz), lock_margin_mv (worst distance of a lock vctrl
*   to the nearer window end)
*** CONTROL
* The transients run with the pumps' load alone (act = 0, one reset), then change sources with alter and
* no reset, so that each op starts from the last solution (an op from scratch at each point took most of a
* run's time).
* Picks: the code between '* pick NAME: begin' and '* pick NAME: end' reads only vectors and variables set
* before it and prints its figures (tests/test_deck_picks.py runs each block on planted values).
.control
set num_threads=1
* extra evenly spaced points a band over the window at T, for the tuning plot only (0 for sign-off)
set nplot = 0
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
let tgt = vector(5)
let tgt[0] = 0.6
let tgt[1] = 0.7
let tgt[2] = 0.8
let tgt[3] = 0.9
let tgt[4] = 1.0
let pick = vector(5)
let nbad = 0
shell rm -f ring_tuning.dat
let t0 = $t0s
let t1 = 125
if t0 > 50
  let t1 = -40
end
let tvals[0] = t0
let tvals[1] = t1
set t1s = "$&t1"
echo "ring: run at $t0s C"
let pass = 0
.endc
.include $ROOT/benches/ring_window.inc
.control
* ---- the band transients at T: the pumps, pfd and preset out, the pumps' load on vbn in ----
alterparam act = 0
reset
setplot $keep
let npts = 3 + $nplot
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
  let p = 0
  let fprev = 0
  while p < npts
*   points: the window's low end, the preset, the high end; then (plot runs only) evenly spaced points
    if p = 0
      let vcp = wlo[0]
    end
    if p = 1
      let vcp = vpre[0]
    end
    if p = 2
      let vcp = whi[0]
    end
    if p > 2
      let vcp = wlo[0] + (whi[0] - wlo[0]) * (p - 2) / ($nplot + 1)
    end
    alter vc dc = $&vcp
*   frequency estimate, biased low (speed only; each run is checked below): from the band before at the
*   same point scaled by this band's own first point
    let fest = 3.5e9
    if bd > 0
      let fest = 0.85e9 * fpt[(bd - 1) * 3]
      if p > 0
        let fest = 0.9e9 * fpt[(bd - 1) * 3 + p] * fpt[bd * 3] / fpt[(bd - 1) * 3]
      end
    else
      if p = 1
        let fest = 0.45 * fprev
      end
      if p = 2
        let fest = 0.25 * fprev
      end
    end
    if p > 2
      let fest = 0.9e9 * fpt[bd * 3 + 2]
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
* pick start_edges: begin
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
* pick start_edges: end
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
      let fprev = f
      let fg = f / 1e9
      echo "ring: $t0s C band $&bd vctrl $&vcp f_ghz $&fg"
      echo "$&bd $&vcp $&fg" >> ring_tuning.dat
    else
      echo "ring: $t0s C band $&bd vctrl $&vcp no clock edges"
      let nbad = nbad + 1
      let fg = 1e-3
      let fprev = 0
    end
    if p < 3
      let fpt[bd * 3 + p] = fg
      let vpt[bd * 3 + p] = vcp
    end
    let p = p + 1
  end
  let bd = bd + 1
end
if nbad > 0
  echo "ring: $&nbad runs without a clock; no summary figures"
  quit
end
* ---- rows from the window's ends ----
let k = 0
while k < 8
  let a1 = fpt[k * 3]
  let a2 = fpt[k * 3 + 2]
  let a3 = fpt[k * 3 + 1]
  set bs = "$&k"
  echo "f_b{$bs}_lo_ghz = $&a1"
  echo "f_b{$bs}_hi_ghz = $&a2"
  echo "f_b{$bs}_preset_ghz = $&a3"
  let k = k + 1
end
* pick band_ends: begin
let flo = fpt[7 * 3 + 2]
if fpt[7 * 3] < flo
  let flo = fpt[7 * 3]
end
let fhi = fpt[0]
if fpt[2] > fhi
  let fhi = fpt[2]
end
echo "f_lowest_ghz = $&flo"
echo "f_highest_ghz = $&fhi"
* pick band_ends: end
* pick overlap_min_pct: begin
let ovm = 1e9
let k = 0
while k < 7
  let ov = 100 * (fpt[(k + 1) * 3] - fpt[k * 3 + 2]) / fpt[k * 3 + 2]
  echo "ring: overlap of band $&k with the next: $&ov %"
  if ov < ovm
    let ovm = ov
  end
  let k = k + 1
end
echo "overlap_min_pct = $&ovm"
* pick overlap_min_pct: end
*   band frequency ratios at the preset (for the pump-code table)
let k = 1
while k < 8
  let a1 = fpt[k * 3 + 1] / fpt[1]
  echo "ring: f(band $&k) / f(band 0) at the preset: $&a1"
  let k = k + 1
end
* ---- the band the search picks for each target: nearest in ratio at the preset ----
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
