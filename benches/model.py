#!/usr/bin/env python3
"""Bench `model`: the fitted loop at this corner (rows bw_n12, bw_n20, peak_n12, peak_n20, same_ratio, rj,
cold_start; bandwidth and peaking printed at every N = 12..20 besides).

Run by `signoff sim signoff/pll.toml model --corner tt` (or `signoff run`), which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER.

  1. benches/charz.py characterises the blocks at this corner (signoff's netlists: the drawn vco extracted, the
     other blocks schematic): PFD reset pulse, preset
     level and pull-in, C1, I_D and pump currents over vctrl, the usable window, R_eff and the vbp pole, the
     band table; and writes the model parameter file model_params.txt in the run folder.
  2. The lock points the band search would choose at N = 12 (0.6 GHz) and N = 20 (1.0 GHz): the band whose
     ring runs nearest the target at the preset level, the vctrl in that band where it runs at the target;
     there K_V, K_VP (ring runs), R_eff and the vbp pole (ac), and the pump currents at the codes in use.
     Integral code: the logic's table rtl/pump_code_table.svh at (M, band) when it is there, else
     ICODE_NOMINAL; proportional code: the band's, as the logic sets it (pll_ctrl's PCODE_B0 in band 0,
     PCODE in bands 1..7; both in units of I_D/1024). The dc sweep at the lock points and the ac run of
     R_eff (the proportional pump's output loads vbp) are run at each proportional code a lock point of
     N = 12..20 uses; the first dc sweep (the window) at PCODE.
  3. model/loop.py with those figures (C2 pole with the node's own load, PFD sampling delay T_ref/2):
     -3 dB bandwidth, peaking, crossover, zeta, zero, phase margin at each N; bw_ratio_pct = |bw20/bw12 - 1|.
     At N = 14, 16, 18 no ring is run: the lock point comes from the band table (the same band rule, vctrl
     by interpolation of log f), K_V from the table's ln-F slope there scaled by the measured-to-table
     ratio of K_V at N = 12 and 20 (linear in N between them), K_VP / K_V linear in N between the two
     measured points, R_eff and the vbp pole interpolated in vctrl over the ac points, and the pump current
     at the table's code interpolated in code between the codes the dc sweeps ran (code 1, the table's
     lowest and highest, those of N = 12 and 20). bw_nN_mhz and peak_nN_db at every N, then the worst
     over N: bw_min_mhz, bw_max_mhz, bw_spread_pct = bw_max / bw_min - 1, peak_max_db and the N of each.
  4. rj_ps: benches/noise.py's rj_estimate at the 1.0 GHz lock point, an estimate from simulated device
     noise, when that module is there; cold_start_us: model/run_model.py's cold_start_us, worst over
     M = 6..10, when that module is there. A missing module prints no figure and says so on stderr.
Every figure printed as `name = value`; a failed simulation, measurement or fit of the characterisation exits
non-zero; a failed jitter estimate or cold start leaves its figure out (its row has no value and fails) and
says why on stderr, with the figures before it kept.
"""
import importlib.util
import math
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# `model` is the project's package (model/loop.py); this file's own folder must not shadow it
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != ROOT / "benches"]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import loop, pcodes  # noqa: E402


def _load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


charz = _load(ROOT / "benches/charz.py", "charz")

F_REF = charz.F_REF
NS = (12, 20)                 # the rows' division ratios: lock points measured by ring runs
NS_TABLE = (14, 16, 18)       # lock points read off the band table (no ring run)
NS_ALL = (12, 14, 16, 18, 20)


def rtl_pcode(path=None):
    """The proportional codes in use, {"PCODE": bands 1..7, "PCODE_B0": band 0}: pll_ctrl's parameters
    (rtl/pll_ctrl.sv), the one source of them (model/pcodes.py reads them). Raises ValueError when either is
    missing, given twice or outside 1..63."""
    path = Path(path or ROOT / "rtl/pll_ctrl.sv")
    try:
        return pcodes.parse(path.read_text())
    except ValueError as e:
        raise ValueError(f"{path}: {e}") from None


def pcode_of(band, codes):
    """The proportional code the logic sets in band (rtl/pump_code.sv): PCODE_B0 in band 0, PCODE in 1..7."""
    return pcodes.of_band(band, codes)


PCODES = rtl_pcode()          # proportional codes in use (I_D/1024 units; rtl/pll_ctrl.sv)
ICODE_NOMINAL = 8             # integral code when the logic's table is not in the tree (I_D/1024 units): the
                              # loop bench's code at N = 20 (old unit I_D/256 code 2)
TABLE = ROOT / "rtl/pump_code_table.svh"


def pump_code_table(path=TABLE):
    """{(m, band): icode} from the logic's generated table; None when the file is not there.

    Reads the case items `{4'dM, 3'dB}: code = 6'dC;`; a file with none, or with an M or band missing
    (M = 6..10, bands 0..7), raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        return None
    items = re.findall(r"\{\s*4'd(\d+)\s*,\s*3'd(\d+)\s*\}\s*:\s*code\s*=\s*6'd(\d+)\s*;", path.read_text())
    table = {(int(m), int(b)): int(c) for m, b, c in items}
    need = {(m, b) for m in range(6, 11) for b in range(8)}
    if not need <= set(table):
        raise ValueError(f"{path}: table lacks {sorted(need - set(table))[:4]}...")
    if any(not 1 <= c <= 63 for c in table.values()):
        raise ValueError(f"{path}: a code outside 1..63")
    return table


def pump_current(dc, key, v):
    """Mean of the up and down currents of pump `key` at vctrl v (A), interpolated on the dc sweep."""
    up = np.interp(v, dc["vctrl"], dc["pumps"][key]["up"])
    dn = np.interp(v, dc["vctrl"], dc["pumps"][key]["dn"])
    return 0.5 * (up + dn), up, dn


def ln_slope(pts, v):
    """d ln f / d vctrl of a band's (vctrl, f) points at v: a parabola in ln f through the three points
    nearest v (the two ends' segments when there are only two)."""
    pts = sorted(pts)
    if len(pts) < 2:
        raise ValueError("a band needs two ring points for its slope")
    if len(pts) == 2:
        (v0, f0), (v1, f1) = pts
        return (math.log(f1) - math.log(f0)) / (v1 - v0)
    k = min(range(len(pts)), key=lambda i: abs(pts[i][0] - v))
    k = min(max(k, 1), len(pts) - 2)
    (x0, f0), (x1, f1), (x2, f2) = pts[k - 1:k + 2]
    y0, y1, y2 = math.log(f0), math.log(f1), math.log(f2)
    # derivative of the Lagrange parabola through the three points
    return (y0 * (2 * v - x1 - x2) / ((x0 - x1) * (x0 - x2)) + y1 * (2 * v - x0 - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (2 * v - x0 - x1) / ((x2 - x0) * (x2 - x1)))


def lin_n(n, y12, y20):
    """Linear in N between the values at N = 12 and N = 20."""
    return y12 + (y20 - y12) * (n - 12) / 8.0


def code_current(points, code):
    """A pump's current at `code`, linear in code between the codes run ({code: current}); raises
    when code lies outside them."""
    cs = sorted(points)
    if not cs[0] <= code <= cs[-1]:
        raise ValueError(f"code {code} outside the codes run ({cs[0]}..{cs[-1]})")
    return float(np.interp(code, cs, [points[c] for c in cs]))


def worst_over_n(bw, peak):
    """{name: value} of the worst over N from {N: bw MHz} and {N: peaking dB}; raises on an empty, unequal
    or non-finite input."""
    if not bw or set(bw) != set(peak):
        raise ValueError("bandwidth and peaking must be given at the same, non-empty set of N")
    if not all(math.isfinite(x) and x > 0 for x in bw.values()) or not all(math.isfinite(x) for x in peak.values()):
        raise ValueError("a bandwidth or peaking that is not a finite figure")
    n_lo = min(bw, key=lambda n: (bw[n], n))
    n_hi = max(bw, key=lambda n: (bw[n], -n))
    n_pk = max(peak, key=lambda n: (peak[n], -n))
    return {"bw_min_mhz": bw[n_lo], "bw_min_n": n_lo, "bw_max_mhz": bw[n_hi], "bw_max_n": n_hi,
            "bw_spread_pct": (bw[n_hi] / bw[n_lo] - 1) * 100, "peak_max_db": peak[n_pk], "peak_max_n": n_pk}


def optional_module(path, name):
    """The module at path, or None when the file is not in the tree."""
    return _load(path, name) if path.is_file() else None


def main():
    t_begin = time.time()
    b = charz.Bench.from_env()
    out = lambda name, value, fmt=".4f": print(f"{name} = {value:{fmt}}", flush=True)

    # 1. characterisation
    pfd = charz.pfd_timing(b)
    out("char_t_reset_ps", pfd["t_reset"] * 1e12, ".2f")
    out("char_pfd_delay_ps", pfd["delay"] * 1e12, ".2f")
    pre = charz.preset(b)
    out("char_v_preset_v", pre["v_preset"], ".5f")
    out("char_tau_preset_ns", pre["tau_preset"] * 1e9, ".1f")
    out("char_c1_pf", pre["c1"] * 1e12, ".3f")
    table = pump_code_table()
    if table is None:
        print(f"model: {TABLE.relative_to(ROOT)} is not in the tree: integral code {ICODE_NOMINAL} (nominal) "
              "at both N", file=sys.stderr)
        codes_all = [ICODE_NOMINAL]
    else:
        codes_all = sorted({min(table.values()), max(table.values())})
    dc = charz.dc_sweep(b, codes_all, PCODES["PCODE"], pfd["t_reset"])
    w = dc["window"]
    out("char_window_lo_v", w[0], ".4f")
    out("char_window_hi_v", w[1], ".4f")
    dev, key, side = dc["vs_nominal_worst"]
    out("char_pump_vs_nominal_worst_pct", 100 * dev, ".2f")
    if dev > charz.PUMP_TOL:
        print(f"model: pump {key} ({side}) deviates {100*dev:.1f} % from code x I_D/{b.cp_unit} inside the "
              f"window: beyond the plan's +-{100*charz.PUMP_TOL:.0f} %", file=sys.stderr)
    ring = charz.band_table(b, w, log=lambda s: print(s, flush=True))

    # 2. lock points
    lp = {}
    for n in NS:
        lp[n] = charz.lock_point(b, ring, n * F_REF, pre["v_preset"], f"n{n}", log=lambda s: print(s, flush=True))
        lp[n]["icode"] = ICODE_NOMINAL if table is None else table[(n // 2, lp[n]["band"])]
    # the bands of N = 14, 16, 18 (the band rule on the table; no simulation) and each lock point's pcode
    band_t = {n: charz.choose_band(ring, n * F_REF, pre["v_preset"]) for n in NS_TABLE}
    pc = {n: pcode_of(lp[n]["band"], PCODES) for n in NS} | {n: pcode_of(band_t[n], PCODES) for n in NS_TABLE}
    dc2s = {c: charz.dc_sweep(b, sorted({lp[n]["icode"] for n in NS}), c, pfd["t_reset"])
            for c in sorted(set(pc.values()))}
    vpts = sorted({v for v, _ in ring[0]} | {lp[n]["v_lock"] for n in NS})
    zbs = {c: charz.vbp_impedance(b, vpts, c) for c in sorted(set(pc.values()))}

    # 3. the fitted loop at each N
    res = {}
    for n in NS:
        q = lp[n]
        v = q["v_lock"]
        dc2 = dc2s[pc[n]]
        r_eff, f_p, c2 = zbs[pc[n]][v]
        i1, i1u, i1d = pump_current(dc2, f"i{q['icode']}", v)
        i2, _, _ = pump_current(dc2, f"p{pc[n]}", v)
        i_d = float(np.interp(v, dc2["vctrl"], dc2["i_d"]))
        p = dict(K_V=q["kv"], K_VP=q["kvp"], N=n, f_ref=F_REF, I1=i1, I2=i2, C1=pre["c1"], C2=c2, R_eff=r_eff,
                 T_d=loop.sampling_delay_s(F_REF))
        s = loop.summary(p)
        res[n] = (p, s)
        out(f"fit_n{n}_band", q["band"], "d")
        out(f"fit_n{n}_vctrl_v", v, ".5f")
        out(f"fit_n{n}_f_ghz", q["f"] / 1e9, ".5f")
        out(f"fit_n{n}_kv_ghz_per_v", q["kv"] / 1e9, ".4f")
        out(f"fit_n{n}_kvp_ghz_per_v", q["kvp"] / 1e9, ".4f")
        out(f"fit_n{n}_kvp_ratio", q["kvp"] / q["kv"], ".4f")
        out(f"fit_n{n}_reff_kohm", r_eff / 1e3, ".4f")
        out(f"fit_n{n}_vbp_pole_mhz", f_p / 1e6, ".3f")
        out(f"fit_n{n}_c2_total_pf", c2 * 1e12, ".4f")
        out(f"fit_n{n}_i_d_ua", i_d * 1e6, ".2f")
        out(f"fit_n{n}_icode", q["icode"], "d")
        out(f"fit_n{n}_pcode", pc[n], "d")
        out(f"fit_n{n}_i1_ua", i1 * 1e6, ".4f")
        out(f"fit_n{n}_i1_dn_over_up", i1d / i1u, ".4f")
        out(f"fit_n{n}_i2_ua", i2 * 1e6, ".4f")
        out(f"fit_n{n}_iunit_ua", pump_current(dc2, "lsb", v)[0] * 1e6, ".5f")
        out(f"fit_n{n}_zeta", s["zeta"], ".4f")
        out(f"fit_n{n}_crossover_mhz", s["crossover_mhz"], ".4f")
        out(f"fit_n{n}_zero_mhz", s["zero_mhz"], ".4f")
        out(f"fit_n{n}_pole_to_crossover", s["pole_to_crossover"], ".3f")
        out(f"fit_n{n}_phase_margin_deg", s["phase_margin_deg"], ".2f")

    # the model parameter file (its kvp_ratio and c2 are the 1.0 GHz lock point's, its R_eff with that lock
    # point's proportional code loading vbp)
    dc2, zb = dc2s[pc[20]], zbs[pc[20]]
    iunit = [(float(v), float(u), float(d)) for v, u, d in
             zip(dc2["vctrl"], dc2["pumps"]["lsb"]["up"], dc2["pumps"]["lsb"]["dn"]) if w[0] <= v <= w[1]]
    p20 = res[20][0]
    charz.write_params(b.workdir / "model_params.txt", b.corner, pre["c1"], p20["C2"], pfd["t_reset"],
                       lp[20]["kvp"] / lp[20]["kv"], pre["v_preset"], pre["tau_preset"], ring,
                       {v: zb[v][0] for v in vpts}, iunit, w,
                       comments=[f"kvp_ratio and c2 at the N = 20 lock point (band {lp[20]['band']}, "
                                 f"vctrl {lp[20]['v_lock']:.4f} V); reff with its proportional code {pc[20]}"])
    charz.read_params(b.workdir / "model_params.txt")          # what was written reads back

    # 3b. the loop at N = 14, 16, 18 from the table and the figures already measured (no simulation)
    zv = sorted(vpts)
    pump_pts = {}                                         # {code: (dc sweep, key)}
    for sweep in (dc, *dc2s.values()):
        for k, (c, _) in sweep["codes"].items():
            if not k.startswith("p"):
                pump_pts.setdefault(c, (sweep, k))
    kv_scale = {n: lp[n]["kv"] / (lp[n]["f"] * ln_slope(ring[lp[n]["band"]], lp[n]["v_lock"])) for n in NS}
    for n in NS:
        out(f"fit_n{n}_kv_table_over_run", 1 / kv_scale[n], ".4f")
    for n in NS_TABLE:
        f_t = n * F_REF
        band = band_t[n]
        v = charz.interp_band(ring[band], f_t)
        if v is None:
            raise charz.CharzError(f"n{n}: band {band} (nearest {f_t/1e9:.2f} GHz at the preset level) does not "
                                   f"reach it inside the window")
        kv = f_t * ln_slope(ring[band], v) * lin_n(n, kv_scale[12], kv_scale[20])
        kvp = kv * lin_n(n, lp[12]["kvp"] / lp[12]["kv"], lp[20]["kvp"] / lp[20]["kv"])
        icode = ICODE_NOMINAL if table is None else table[(n // 2, band)]
        i1 = code_current({c: pump_current(sw, k, v)[0] for c, (sw, k) in pump_pts.items()}, icode)
        i2, _, _ = pump_current(dc2s[pc[n]], f"p{pc[n]}", v)
        r_eff = float(np.interp(v, zv, [zbs[pc[n]][x][0] for x in zv]))
        f_p = float(np.interp(v, zv, [zbs[pc[n]][x][1] for x in zv]))
        p = dict(K_V=kv, K_VP=kvp, N=n, f_ref=F_REF, I1=i1, I2=i2, C1=pre["c1"], C2=1 / (2 * math.pi * r_eff * f_p),
                 R_eff=r_eff, T_d=loop.sampling_delay_s(F_REF))
        s = loop.summary(p)
        res[n] = (p, s)
        out(f"table_n{n}_band", band, "d")
        out(f"table_n{n}_vctrl_v", v, ".5f")
        out(f"table_n{n}_kv_ghz_per_v", kv / 1e9, ".4f")
        out(f"table_n{n}_kvp_ratio", kvp / kv, ".4f")
        out(f"table_n{n}_reff_kohm", r_eff / 1e3, ".4f")
        out(f"table_n{n}_icode", icode, "d")
        out(f"table_n{n}_pcode", pc[n], "d")
        out(f"table_n{n}_i1_ua", i1 * 1e6, ".4f")
        out(f"table_n{n}_i2_ua", i2 * 1e6, ".4f")
        out(f"table_n{n}_zeta", s["zeta"], ".4f")
        out(f"table_n{n}_phase_margin_deg", s["phase_margin_deg"], ".2f")

    # the rows (n12, n20), every N, and the worst over N
    bw = {n: res[n][1]["bw_3db_mhz"] for n in NS_ALL}
    peak = {n: res[n][1]["peaking_db"] for n in NS_ALL}
    for n in NS_ALL:
        out(f"bw_n{n}_mhz", bw[n])
    for n in NS_ALL:
        out(f"peak_n{n}_db", peak[n])
    out("bw_ratio_pct", abs(bw[20] / bw[12] - 1) * 100, ".3f")
    for k, v in worst_over_n(bw, peak).items():
        out(k, v, "d" if k.endswith("_n") else ".4f")
    out("char_ngspice_runs", b.runs, "d")
    out("char_wall_s", time.time() - t_begin, ".1f")

    # 4. jitter and cold start, from the modules that make them
    failed = []
    noise = optional_module(ROOT / "benches/noise.py", "noise")
    if noise is None:
        print("model: benches/noise.py is not in the tree: no rj_ps", file=sys.stderr)
    else:
        try:
            q = lp[20]
            rj = noise.rj_estimate(b.header, b.netlist, b.workdir / "noise", q["band"], q["v_lock"], p20,
                                   f0=20 * F_REF, icode=q["icode"], pcode=pc[20], t_reset=pfd["t_reset"],
                                   vdd=b.vdd, log=lambda s: print(s, file=sys.stderr))
            for src, k in rj["kappa"].items():
                print(f"rj_kappa_{re.sub(r'[^a-z0-9]+', '_', src.lower()).strip('_')} = {k:.4e}")
            out("rj_ps", rj["rj_ps"], ".3f")
        except Exception as e:                                  # a check that can't run fails
            failed.append(f"rj_estimate: {e}")
    run_model = optional_module(ROOT / "model/run_model.py", "run_model")
    if run_model is None:
        print("model: model/run_model.py is not in the tree: no cold_start_us", file=sys.stderr)
    else:
        try:
            worst = max(run_model.cold_start_us(b.workdir / "model_params.txt", m, b.workdir / f"cold_m{m}")
                        for m in range(6, 11))
            out("cold_start_us", worst, ".3f")
        except Exception as e:
            failed.append(f"cold_start_us: {e}")
    out("bench_wall_s", time.time() - t_begin, ".1f")
    # a figure that could not be made is left out (its row then has no value and fails) and said why; the
    # figures made before it stand, so that one failed measurement does not take the others' rows with it
    for f in failed:
        print(f"model bench: no figure: {f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (charz.CharzError, ValueError, KeyError, OSError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)
