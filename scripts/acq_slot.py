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
I1 = icode iunit, so the pump's unit current cancels in tau.

How far vctrl moves: the search leaves the target within half a band step (ln F, at the preset) of the
chosen band, plus the count's resolution 1 / W_SEARCH. The bound used for the slot is that worst move,
|v_preset - v_lock| <= (half the larger step to a neighbour + 1 / W_SEARCH) / |d ln F / d vctrl|, over
every table and M = 6..10 with the band the search picks there; the lock point the table itself gives
is printed beside it (the model's runs follow that one). R_eff and iunit are taken at both ends of the
move, the worse used. theta_max is 100 ps, two thirds of the 150 ps the cold-start figure allows at the
flag. The lock flag comes two acquire windows (2 W_ACQ cycles) or more after the slot, so

    T_ACQ = ceil(max t_settle f_ref) - 2 W_ACQ      (not below 0)

Usage: python3 scripts/acq_slot.py TABLE... [--icode-nom 12 --band-nom 2 --pcode 58]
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


def settle(p, m, icode_table, pcode):
    """One table at N = 2 m: (band, dv_table, dv_bound, tau, theta0, t_settle) for the bound's move."""
    vp, target = p["v_preset"], math.log(2 * m * p["f_ref"])
    lf = [ln_f(p, b, vp) for b in range(8)]
    band = min(range(8), key=lambda b: abs(lf[b] - target))
    half = max(abs(lf[band] - lf[nb]) / 2 for nb in (band - 1, band + 1) if 0 <= nb <= 7)
    k = abs(slope(p, band, vp))
    dv_bound = (half + 1.0 / W_SEARCH) / k
    # the table's own lock point: Newton on ln F(v) = target from the preset
    v = vp
    for _ in range(50):
        v -= (ln_f(p, band, v) - target) / slope(p, band, v)
    icode = icode_table[(m, band)]
    t_ref = 1.0 / p["f_ref"]
    worst = None
    for v_end in (vp - dv_bound, vp + dv_bound):
        reff = interp(p["reff"], v_end)
        iunit = interp(p["iunit"], v_end)
        tau = p["kvp_ratio"] * p["c1"] * reff * pcode / icode
        theta0 = dv_bound * t_ref / (p["kvp_ratio"] * pcode * iunit * reff)
        t = tau * math.log(max(theta0 / THETA_MAX_S, 1.0))
        if worst is None or t > worst[-1]:
            worst = (tau, theta0, t)
    return (band, abs(v - vp), dv_bound) + worst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("tables", nargs="+")
    ap.add_argument("--icode-nom", type=int, default=12)
    ap.add_argument("--band-nom", type=int, default=2)
    ap.add_argument("--ratios", type=float, nargs=8, default=gen_pump_code.DEFAULT_RATIOS)
    ap.add_argument("--pcode", type=int, default=58)
    a = ap.parse_args(argv)
    icodes, _ = gen_pump_code.icode_table(a.ratios, a.icode_nom, a.band_nom)
    worst_t = 0.0
    print("table  N  band  icode  dv_table_mv  dv_bound_mv  tau_us  theta0_ns  t_settle_us")
    for path in a.tables:
        p = read_table(path)
        for m in range(6, 11):
            band, dv_t, dv_b, tau, theta0, t = settle(p, m, icodes, a.pcode)
            worst_t = max(worst_t, t)
            print(f"{os.path.basename(path)} {2 * m} {band} {icodes[(m, band)]} {dv_t * 1e3:.1f} {dv_b * 1e3:.1f} "
                  f"{tau * 1e6:.2f} {theta0 * 1e9:.2f} {t * 1e6:.2f}")
    f_ref = read_table(a.tables[0])["f_ref"]
    slot = max(0, math.ceil(worst_t * f_ref) - 2 * W_ACQ)
    print(f"worst t_settle_us = {worst_t * 1e6:.2f}")
    print(f"T_ACQ = {slot}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as e:
        print(f"acq_slot: {e}", file=sys.stderr)
        sys.exit(2)
