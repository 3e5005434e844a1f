#!/usr/bin/env python3
"""The acquire slot of pll_ctrl (parameter T_ACQ): reference cycles the loop runs after its release
before the lock detector's windows start, from the settling of the loop's slow mode from the preset to
the lock point, computed from model parameter files (the items model/pll_model.sv reads).

The slow mode of the two-pump loop (overdamped; zeta > 1). Within a few crossover periods the
proportional path catches the frequency; a phase error theta (s) then holds the ring at N f_ref while the
integral pump walks vctrl from the preset to the lock point:

    proportional balance   K_V (vctrl - v_lock) = K_VP I2 R_eff theta / T_ref      (K_VP = kvp_ratio K_V)
    so at release          theta0 = |v_preset - v_lock| T_ref / (kvp_ratio I2 R_eff)
    integral path          C1 dvctrl/dt = I1 theta / T_ref  (towards v_lock)
    so                     theta(t) = theta0 exp(-t / tau),  tau = kvp_ratio C1 R_eff I2 / I1
                                                                 = kvp_ratio C1 R_eff pcode / icode
    settled to theta_max   t_settle = tau ln(theta0 / theta_max)

tau is 1 / (2 pi f_z), the two-pump filter's zero (model/loop.py, zero_hz); I2 = pcode iunit and
I1 = icode iunit, so the pump's unit current cancels in tau. pcode is the band's, as pump_code.sv sets it:
--pcode-b0 in band 0, --pcode in bands 1..7.

How far vctrl moves is what rtl/band_search.sv lets the target sit from the chosen band's frequency at
the preset. With x_b = F_b(v_preset) / (N f_ref), a count of band b reads floor or ceil of W x_b
(W = W_SEARCH; within one edge either way). The search keeps a trial when its count is >= W, so r is the
slowest band whose count reached W, and r + 1 failed; its fourth count, at r, then picks r + 1 when
c_r c_(r+1) > W^2, else r (nearest in ln F), and at an end band raises error when the target lies more
than half the step to the neighbour beyond it in ln F: W^2 c_1 > c_0^3 at band 0, W^2 c_6 < c_7^3 at band 7. With s > 1 the step to the neighbour on that side (the
faster band's frequency over the slower one's, at the preset), the farthest target on each side of band b
that still ends in b, every count read one edge off the way that lets it:

    target below F_b (x > 1, vctrl rises):  b < 7:  (W x - 1)(W x / s - 1) = W^2    b kept against b + 1
                                            b = 7:  W^2 (W x s + 1) = (W x - 1)^3   no error at band 7
    target above F_b (x < 1, vctrl falls):  b > 0:  (W x s + 1)(W x + 1) = W^2     b taken over b - 1
                                            b = 0:  W^2 (W x / s - 1) = (W x + 1)^3 no error at band 0

(move_limits gives each in ln F). So between bands the bound is about half the step in ln F plus one
count, at the end bands too (their test is the same half step in ln F, against the step to the one
neighbour). Each side's ln F move is taken to vctrl along the band's own ln-F curve (the
model's interpolation: the segment below or above the preset), and the slot uses the worse side. The band
(or bands) the search can pick are found by running its rule on the table's counts at the preset with
every count read both ways; a table and M where every reading ends in error are printed as `no fit` and
left out (the logic must then raise error, which bench logic judges). The table's own lock point in that
band is printed beside the bound (the model's runs follow that one). R_eff and iunit are taken at both
ends of each side's move, the worse used. theta_max is 100 ps, two thirds of the 150 ps the cold-start
figure allows at the flag. The lock flag comes two acquire windows (2 W_ACQ cycles) or more after the
slot, so

    T_ACQ = ceil(max t_settle f_ref) - 2 W_ACQ      (not below 0)

Usage: python3 scripts/acq_slot.py TABLE... [--icode-nom 12 --band-nom 2 --pcode 58 --pcode-b0 63]
(the pump code generator's inputs, as in the Makefile's pump-code target). Prints one line a table and M,
and last `T_ACQ = N`. A missing or garbled table fails.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import gen_pump_code  # noqa: E402

W_SEARCH = 32
W_ACQ = 64
THETA_MAX_S = 100e-12
NEEDED = ("f_ref", "c1", "kvp_ratio", "v_preset")


def read_table(path):
    """The items the slot needs from a model parameter file; raises ValueError on a garbled one."""
    if not os.path.isfile(path):
        raise ValueError(f"parameter file missing: {path}")
    p = {"ring": {}, "reff": [], "iunit": []}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            t = line.split("#", 1)[0].split()
            if not t:
                continue
            try:
                if t[0] == "ring" and len(t) == 4:
                    p["ring"].setdefault(int(t[1]), []).append((float(t[2]), math.log(float(t[3]))))
                elif t[0] == "reff" and len(t) == 3:
                    p["reff"].append((float(t[1]), float(t[2])))
                elif t[0] == "iunit" and len(t) == 4:
                    p["iunit"].append((float(t[1]), 0.5 * (float(t[2]) + float(t[3]))))
                elif t[0] in NEEDED and len(t) == 2:
                    p[t[0]] = float(t[1])
                elif t[0] in ("ring", "reff", "iunit") + NEEDED:
                    raise ValueError
            except ValueError:
                raise ValueError(f"{path}:{n}: garbled line {line.strip()!r}") from None
    for k in NEEDED:
        if k not in p:
            raise ValueError(f"{path}: no {k} line")
    if sorted(p["ring"]) != list(range(8)) or any(len(v) < 2 for v in p["ring"].values()):
        raise ValueError(f"{path}: the ring table needs at least two points in each of bands 0..7")
    if not p["reff"] or not p["iunit"]:
        raise ValueError(f"{path}: no reff or no iunit line")
    return p


def interp(pts, x):
    """Piecewise linear, held beyond the ends (as the model does)."""
    pts = sorted(pts)
    if x <= pts[0][0]:
        return pts[0][1]
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x <= x1:
            return y0 + (x - x0) * (y1 - y0) / (x1 - x0)
    return pts[-1][1]


def ln_f(p, band, v):
    """ln F interpolated in vctrl between the band's points (extrapolated on the end segments)."""
    pts = p["ring"][band]
    i = 0
    while i < len(pts) - 2 and v > pts[i + 1][0]:
        i += 1
    (v0, l0), (v1, l1) = pts[i], pts[i + 1]
    return l0 + (v - v0) * (l1 - l0) / (v1 - v0)


def slope(p, band, v, dv=1e-4):
    return (ln_f(p, band, v + dv) - ln_f(p, band, v - dv)) / (2 * dv)


def search(count, count_r, w=W_SEARCH):
    """rtl/band_search.sv's rule on given counts: (band, error). count(b) is a trial's count of band b,
    count_r the fourth count, at the result r (a function of r)."""
    result, c_next, c_next_valid, c_prev, c_res = 0, 0, False, 0x7FF, 0x7FF
    for bit in (4, 2, 1):
        trial = result | bit
        c = count(trial)
        if c >= w:
            result, c_prev, c_res = trial, c_res, c
        else:
            c_next, c_next_valid = c, True
    c_r = count_r(result)
    sat = lambda c: min(c, 255)
    nearer_next = c_next_valid and result != 7 and sat(c_r) * sat(c_next) > w * w
    fast_end = result == 0 and c_r < w and (not c_next_valid or c_next >= c_r or w * w * sat(c_next) > sat(c_r) ** 3)
    slow_end = result == 7 and c_r > w and (c_prev <= c_r or w * w * sat(c_prev) < sat(c_r) ** 3)
    return (result + 1 if nearer_next else result), (fast_end or slow_end)


def outcomes(x, w=W_SEARCH):
    """Every (band, error) the search can end with when band b runs at x[b] times the target: each count
    (the three trials' and the fourth) read as floor or ceil of W x_b."""
    reads = [sorted({math.floor(w * xb), math.ceil(w * xb)}) for xb in x]
    out = set()
    for pick in range(1 << 8):
        trial = [reads[b][(pick >> b) & 1 if len(reads[b]) > 1 else 0] for b in range(8)]
        for c_r in (0, 1):
            out.add(search(lambda b: trial[b], lambda r: reads[r][min(c_r, len(reads[r]) - 1)], w))
    return out


def move_limits(lf, band, w=W_SEARCH):
    """(above, below): the farthest the target may sit above and below band's frequency at the preset, in
    ln F, with the search still ending in band (no error); lf[b] is ln F_b at the preset."""
    if band > 0:
        s = math.exp(lf[band - 1] - lf[band])
        if s <= 1.0:
            raise ValueError(f"band {band - 1} is not faster than band {band} at the preset")
        # (W x s + 1)(W x + 1) = W^2, the smaller root x < 1
        a, b, c = w * w * s, w * (s + 1), 1 - w * w
        x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    else:
        s = math.exp(lf[0] - lf[1])
        if s <= 1.0:
            raise ValueError("band 0 is not faster than band 1 at the preset")
        # W^2 (W x / s - 1) = (W x + 1)^3, the root x < 1 (no error above it)
        x = _root(lambda x: (w * x + 1) ** 3 - w * w * (w * x / s - 1), 1.0, 1e-3)
    above = -math.log(x)
    if band < 7:
        s = math.exp(lf[band] - lf[band + 1])
        if s <= 1.0:
            raise ValueError(f"band {band} is not faster than band {band + 1} at the preset")
        # (W x - 1)(W x / s - 1) = W^2, the root x > 1
        a, b, c = w * w / s, -w * (1 + 1 / s), 1 - w * w
        x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    else:
        s = math.exp(lf[6] - lf[7])
        if s <= 1.0:
            raise ValueError("band 6 is not faster than band 7 at the preset")
        # W^2 (W x s + 1) = (W x - 1)^3, the root x > 1 (no error below it)
        x = _root(lambda x: w * w * (w * x * s + 1) - (w * x - 1) ** 3, 1.0, 100.0)
    return above, math.log(x)


def _root(g, start, stop, n=200, scan=1000):
    """The first x from start towards stop where g changes sign: a scan in scan steps, then bisection."""
    lo, glo = start, g(start)
    for k in range(1, scan + 1):
        hi = start + (stop - start) * k / scan
        if (g(hi) > 0) != (glo > 0):
            break
        lo, glo = hi, g(hi)
    else:
        raise ValueError(f"no sign change of the end test from {start} to {stop}")
    for _ in range(n):
        mid = 0.5 * (lo + hi)
        if (g(mid) > 0) == (glo > 0):
            lo, glo = mid, g(mid)
        else:
            hi = mid
    return 0.5 * (lo + hi)


def v_at(p, band, lnf):
    """vctrl where band's ln F (the model's interpolation, end segments extended) equals lnf."""
    pts = p["ring"][band]
    if any(l1 >= l0 for (_, l0), (_, l1) in zip(pts, pts[1:])):
        raise ValueError(f"band {band}: ln F does not fall with vctrl")
    i = 0
    while i < len(pts) - 2 and lnf < pts[i + 1][1]:
        i += 1
    (v0, l0), (v1, l1) = pts[i], pts[i + 1]
    return v0 + (lnf - l0) * (v1 - v0) / (l1 - l0)


def band_pcode(band, pcode, pcode_b0=None):
    """The proportional code in band: pcode_b0 in band 0 (pcode when it is None), pcode in bands 1..7."""
    if not 0 <= band <= 7:
        raise ValueError(f"band {band} outside 0..7")
    code = pcode_b0 if band == 0 and pcode_b0 is not None else pcode
    if not 1 <= code <= 63:
        raise ValueError(f"proportional code {code} outside 1..63")
    return code


def settle(p, m, icode_table, pcode, pcode_b0=None):
    """One table at N = 2 m: a list of rows (band, side, icode, pcode, dv_table, dv_bound, tau, theta0,
    t_settle), one a band the search can pick and side of its move ('up': target above the band's preset
    frequency, vctrl falls; 'down': below, vctrl rises); [] when every reading of the counts ends in error.
    pcode in bands 1..7, pcode_b0 in band 0 (pcode when None)."""
    vp, target = p["v_preset"], math.log(2 * m * p["f_ref"])
    lf = [ln_f(p, b, vp) for b in range(8)]
    bands = sorted({b for b, err in outcomes([math.exp(l - target) for l in lf]) if not err})
    t_ref = 1.0 / p["f_ref"]
    rows = []
    for band in bands:
        above, below = move_limits(lf, band)
        v_lock = v_at(p, band, target)
        icode = icode_table[(m, band)]
        pc = band_pcode(band, pcode, pcode_b0)
        for side, v_end in (("up", v_at(p, band, lf[band] + above)), ("down", v_at(p, band, lf[band] - below))):
            dv = abs(v_end - vp)
            worst = None
            for v in (vp, v_end):
                reff, iunit = interp(p["reff"], v), interp(p["iunit"], v)
                tau = p["kvp_ratio"] * p["c1"] * reff * pc / icode
                theta0 = dv * t_ref / (p["kvp_ratio"] * pc * iunit * reff)
                t = tau * math.log(max(theta0 / THETA_MAX_S, 1.0))
                if worst is None or t > worst[-1]:
                    worst = (tau, theta0, t)
            rows.append((band, side, icode, pc, abs(v_lock - vp), dv) + worst)
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("tables", nargs="+")
    ap.add_argument("--icode-nom", type=int, default=12)
    ap.add_argument("--band-nom", type=int, default=2)
    ap.add_argument("--ratios", type=float, nargs=8, default=gen_pump_code.DEFAULT_RATIOS)
    ap.add_argument("--pcode", type=int, default=58, help="proportional code, bands 1..7")
    ap.add_argument("--pcode-b0", type=int, default=None, help="proportional code, band 0 (default: --pcode)")
    a = ap.parse_args(argv)
    icodes, _ = gen_pump_code.icode_table(a.ratios, a.icode_nom, a.band_nom)
    worst, f_ref = None, None
    print("table  N  band  side  icode  pcode  dv_table_mv  dv_bound_mv  tau_us  theta0_ns  t_settle_us")
    for path in a.tables:
        p = read_table(path)
        if f_ref is not None and p["f_ref"] != f_ref:
            raise ValueError(f"{path}: f_ref {p['f_ref']:g} differs from the first table's {f_ref:g}")
        f_ref = p["f_ref"]
        name = os.path.basename(path)
        for m in range(6, 11):
            rows = settle(p, m, icodes, a.pcode, a.pcode_b0)
            if not rows:
                print(f"{name} {2 * m} no fit: every reading of the counts ends in error")
            for band, side, icode, pc, dv_t, dv_b, tau, theta0, t in rows:
                print(f"{name} {2 * m} {band} {side} {icode} {pc} {dv_t * 1e3:.1f} {dv_b * 1e3:.1f} {tau * 1e6:.2f} "
                      f"{theta0 * 1e9:.2f} {t * 1e6:.2f}")
                if worst is None or t > worst[0]:
                    worst = (t, f"{name} N = {2 * m} band {band} ({side})")
    if worst is None:
        raise ValueError("no table and M where the search picks a band")
    slot = max(0, math.ceil(worst[0] * f_ref) - 2 * W_ACQ)
    print(f"worst t_settle_us = {worst[0] * 1e6:.2f} ({worst[1]})")
    print(f"T_ACQ = {slot}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as e:
        print(f"acq_slot: {e}", file=sys.stderr)
        sys.exit(2)
