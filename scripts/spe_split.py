#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------------
# spe_split: which block's mismatch sets row spe's settled spread. benches/spe_split.sp (one level, dt = 0,
# pfd_en released after the first ref edge, each cycle's net charge) run for fixed-seed mismatch samples
# with the kit's mismatch kept on every MOS, then on one block's MOS alone (pfd; the integral pump's
# current sources with their bias mirror; its switches with their gate logic; its dump buffer; the rest:
# replica bias, ring stages, preset, proportional pump, the bench's ref/fb buffers).
# A MOS whose mismatch is off gets mm_ok=0 and, beside it, a grounded copy of itself with mismatch on: the
# kit's agauss draws nothing for mm_ok=0, so without the copy every later device would take its
# neighbour's draw; with it each device keeps the draw it has in the all-block run of the same seed.
# Resistors and MIM capacitors keep their mismatch in every run.
# Header lines as signoff writes a sample's: the corner's *_mismatch model sections, .option seed,
# .temp, .param vdd, the kit's standard cells, then the cells.
# ----------------------------------------------------------------------------------------------------------
import argparse
import concurrent.futures
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

BLOCKS = ("pfd", "sources", "switches", "buffer", "rest")
CONFIGS = ("all",) + BLOCKS

# the integral pump's devices by block (cp.sch names; the netlister's X prefix)
CP_SWITCHES = {"MPO", "MPU", "MNO", "MNU", "MPA1", "MPA2", "MNA1", "MNA2", "MPG1", "MNG1",
               "MPE1", "MPE2", "MNE1", "MNE2", "MPF1", "MNF1", "MPG2", "MNG2"}
CP_BUFFER = {"MBN1", "MBN2", "MBP3", "MBP4", "MBNT", "MBP1", "MBP2", "MBN3", "MBN4", "MBPT",
             "MBO", "MBL"}
CP_SOURCES = re.compile(r"^M(NR|NK|PD|PC|NDC|ND|PB|NBC|NBS|PS\d|PW\d|NS\d|NW\d|NC\d|PI\d|NI\d)$")

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# corner: (models, res/cap/hbt, dio, temp, vdd)
CORNERS = {
    "tt": ("tt", "typ", "tt", 27, 1.2),
    "slow": ("ss", "wcs", "ss", 125, 1.14),
    "fast": ("ff", "bcs", "ff", -40, 1.26),
}

# levels of benches/pfdcp.sp (tt): name -> (vhold V, integral code, proportional code)
LEVELS = {"tt3": (0.5418, 17, 58), "tt2": (0.4746, 16, 58), "tt1": (0.4075, 13, 58)}

LEVEL_LINE = re.compile(r"^\.param vhold=\S+ code=\S+ pcode=\S+ dt=\S+$", re.M)


def header(corner, seed, pdk_root, mismatch=True):
    """signoff's header lines for one run at corner (a mismatch sample when mismatch)."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    mos, rc, dio, temp, vdd = CORNERS[corner]
    mm = "_mismatch" if mismatch else ""
    m = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f"* run at {corner}, {vdd} V, {temp} C" + (f", mismatch seed {seed}" if mismatch else ""),
        f".lib {m}/cornerMOSlv.lib mos_{mos}{mm}",
        f".lib {m}/cornerMOShv.lib mos_{mos}{mm}",
        f".lib {m}/cornerRES.lib res_{rc}{mm}",
        f".lib {m}/cornerCAP.lib cap_{rc}{mm}",
        f".lib {m}/cornerHBT.lib hbt_{rc}{mm}",
        f".lib {m}/cornerDIO.lib dio_{dio}",
        f".include {m}/sg13g2_bondpad.lib",
        f".option seed={int(seed)} num_threads=1",
        f".temp {temp}",
        f".param vdd={vdd}",
        f'.include "{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
        ".include cells.spice",
    ]) + "\n"


def subckts(text):
    """name -> (header line, body lines) of every .subckt in text (first definition wins)."""
    out = {}
    cur = None
    for ln in text.splitlines():
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            toks = s.split()
            if len(toks) < 2:
                raise ValueError(f"garbled .subckt line: {ln!r}")
            cur = toks[1]
            body = []
            head = s
        elif low.startswith(".ends"):
            if cur is None:
                raise ValueError(".ends without .subckt")
            out.setdefault(cur, (head, body))
            cur = None
        elif cur is not None and s and not s.startswith("*"):
            if s.startswith("+"):
                body[-1] = body[-1] + " " + s[1:].strip()
            else:
                body.append(s)
    if cur is not None:
        raise ValueError(f".subckt {cur} has no .ends")
    return out


def mos_index(line):
    """index of the MOS model token of an X line, or None when the line is not a kit lv MOS."""
    toks = line.split()
    if not toks or toks[0][0] not in "xX":
        return None
    for i, t in enumerate(toks[1:], 1):
        if "=" in t:
            return None
        if t in MOS_MODELS:
            return i
    return None


def mm_off(line):
    """the MOS with mismatch off, and a grounded copy with mismatch on that takes its draws."""
    toks = line.split()
    i = mos_index(line)
    if i is None or i != 5:
        raise ValueError(f"not a four-terminal kit MOS line: {line!r}")
    if any(t.lower().startswith("mm_ok=") for t in toks):
        raise ValueError(f"mm_ok already set: {line!r}")
    params = toks[6:]
    return [line + " mm_ok=0",
            " ".join([toks[0] + "_mmd", "0", "0", "0", "0", toks[5]] + params)]


def cp_block(name):
    """block of a cp device (schematic name without the netlister's X)."""
    if name in CP_SWITCHES:
        return "switches"
    if name in CP_BUFFER:
        return "buffer"
    if CP_SOURCES.match(name):
        return "sources"
    raise ValueError(f"cp device {name} has no block in scripts/spe_split.py")


def variant(name, newname, head, body, keep_of, cell_map):
    """subckt text under newname: a MOS keeps its mismatch when keep_of(device name) is true, each
    subcircuit instance's cell renamed through cell_map."""
    toks = head.split()
    if toks[1] != name:
        raise ValueError(f"header of {name} reads {head!r}")
    lines = [" ".join([toks[0], newname] + toks[2:])]
    for ln in body:
        if mos_index(ln) is not None:
            dev = ln.split()[0][1:]
            lines.extend([ln] if keep_of(dev) else mm_off(ln))
        elif ln[0] in "xX":
            t = ln.split()
            k = next((j for j, x in enumerate(t) if "=" in x), len(t)) - 1
            if t[k] in cell_map:
                t[k] = cell_map[t[k]]
            lines.append(" ".join(t))
        else:
            lines.append(ln)
    lines.append(f".ends {newname}")
    return "\n".join(lines)


def cells(config, netlists, stdcells):
    """cells.spice text for config ('all', a block of BLOCKS alone, 'not_' and a block: all but that
    block, 'none', or 'dev:' and cp device names joined by '+': those of the integral pump alone): pfd, cp_int (the integral
    pump), cp_prop (the proportional pump), bias, vc_preset, delay_cell, and the standard cells that a
    block without mismatch uses, as *_mmoff copies."""
    devs = set(config[4:].split("+")) if config.startswith("dev:") else set()
    if not devs and config not in CONFIGS + ("none",) + tuple("not_" + b for b in BLOCKS):
        raise ValueError(f"unknown configuration {config!r}")

    def on(block):
        if config.startswith("not_"):
            return block != config[4:]
        return config == "all" or config == block

    need = ("pfd", "cp", "bias", "vc_preset", "delay_cell")
    for n in need:
        if n not in netlists:
            raise ValueError(f"no .subckt {n} in the netlists")
    out = [f"* cells for spe_split, configuration {config}; generated by scripts/spe_split.py"]
    std_users = {"pfd": "pfd", "vc_preset": "rest", "bench": "rest"}
    used = {}
    for cell, blk in std_users.items():
        if cell == "bench":
            names = ["sg13g2_buf_2"]
        else:
            names = [ln.split()[next((j for j, x in enumerate(ln.split()) if "=" in x), len(ln.split())) - 1]
                     for ln in netlists[cell][1] if ln[0] in "xX" and mos_index(ln) is None]
            names = [x for x in names if x.startswith("sg13g2_")]
        if not on(blk):
            for x in names:
                used[x] = x + "_mmoff"
    for std, new in sorted(used.items()):
        if std not in stdcells:
            raise ValueError(f"standard cell {std} not in the kit's library")
        h, b = stdcells[std]
        out.append(variant(std, new, h, b, lambda d: False, {}))
    pfd_map = {k: v for k, v in used.items() if k != "sg13g2_buf_2"} if not on("pfd") else {}
    h, b = netlists["pfd"]
    out.append(variant("pfd", "pfd", h, b, lambda d: on("pfd"), pfd_map))
    h, b = netlists["cp"]
    if devs:
        unknown = devs - {ln.split()[0][1:] for ln in b if mos_index(ln) is not None}
        if unknown:
            raise ValueError(f"no cp device {sorted(unknown)}")
        out.append(variant("cp", "cp_int", h, b, lambda d: d in devs, {}))
    else:
        out.append(variant("cp", "cp_int", h, b, lambda d: on(cp_block(d)), {}))
    out.append(variant("cp", "cp_prop", h, b, lambda d: on("rest"), {}))
    for n in ("bias", "delay_cell"):
        h, b = netlists[n]
        out.append(variant(n, n, h, b, lambda d: on("rest"), {}))
    h, b = netlists["vc_preset"]
    vmap = {"sg13g2_inv_1": "sg13g2_inv_1_mmoff"} if not on("rest") else {}
    out.append(variant("vc_preset", "vc_preset", h, b, lambda d: on("rest"), vmap))
    return "\n\n".join(out) + "\n"


def deck(text, config, level, dt=0.0):
    """the bench deck with the level's line set and the instances pointed at the configuration's cells."""
    vhold, code, pcode = level
    if len(LEVEL_LINE.findall(text)) != 1:
        raise ValueError("the deck has no single '.param vhold=... code=... pcode=... dt=...' line")
    text = LEVEL_LINE.sub(f".param vhold={vhold} code={int(code)} pcode={int(pcode)} dt={dt:.6g}", text)
    subs = [(r"^(xcpi .*) cp$", r"\1 cp_int"), (r"^(xcpp .*) cp$", r"\1 cp_prop")]
    if config not in ("all", "rest") and not (config.startswith("not_") and config != "not_rest"):
        subs += [(r"^(xb[rf] .*) sg13g2_buf_2$", r"\1 sg13g2_buf_2_mmoff")]
    for pat, rep in subs:
        text, n = re.subn(pat, rep, text, flags=re.M)
        if n < 1:
            raise ValueError(f"the deck has no line matching {pat!r}")
    return text


def parse_log(text):
    """figures between spe_split_begin and spe_split_end; q_cycles in order. Raises on a missing or
    garbled block."""
    m = re.search(r"^spe_split_begin\s*$(.*?)^spe_split_end\s*$", text, re.S | re.M)
    if not m:
        raise ValueError("no spe_split_begin .. spe_split_end block")
    figs = {}
    for ln in m.group(1).splitlines():
        ln = ln.strip()
        if not ln:
            continue
        mm = re.match(r"^([a-z0-9_]+) = (\S+)$", ln)
        if not mm:
            raise ValueError(f"garbled line {ln!r}")
        try:
            v = float(mm.group(2))
        except ValueError:
            raise ValueError(f"not a number: {ln!r}") from None
        if not math.isfinite(v):
            raise ValueError(f"not finite: {ln!r}")
        figs[mm.group(1)] = v
    for k in ("q_settled_fc", "q_agree_fc", "settled", "i_d_ua"):
        if k not in figs:
            raise ValueError(f"{k} missing")
    cyc = sorted((int(k.split("_")[2]), v) for k, v in figs.items() if re.match(r"^q_cycle_\d+_fc$", k))
    if len(cyc) < 2 or [c for c, _ in cyc] != list(range(cyc[0][0], cyc[0][0] + len(cyc))):
        raise ValueError("cycles missing")
    figs["q_cycles"] = [v for _, v in cyc]
    return figs


def stats(vals):
    n = len(vals)
    if n < 2:
        raise ValueError("need two values or more")
    mu = sum(vals) / n
    sd = math.sqrt(sum((v - mu) ** 2 for v in vals) / (n - 1))
    return mu, sd


def corr(a, b):
    if len(a) != len(b) or len(a) < 3:
        raise ValueError("correlation needs two equal series of three or more")
    ma, sa = stats(a)
    mb, sb = stats(b)
    if sa == 0 or sb == 0:
        return float("nan")
    return sum((x - ma) * (y - mb) for x, y in zip(a, b)) / ((len(a) - 1) * sa * sb)


def table(q, slope_fc_per_ps, seeds):
    """rows (config, mean ps, sigma ps, worst ps signed, worst seed, correlation with 'all') from
    q[config][seed] = settled charge (fC) at dt = 0. The charge falls as dt rises at slope (fC/ps, > 0),
    so it is zero at spe = q / slope: a positive charge puts the zero at a later fb (dt > 0)."""
    if slope_fc_per_ps <= 0:
        raise ValueError("slope must be positive (charge falls as dt rises)")
    if "all" not in q:
        raise ValueError("no all-block run")
    ps = {}
    for c in q:
        miss = [s for s in seeds if s not in q[c]]
        if miss:
            raise ValueError(f"{c}: seeds {miss} have no figure")
        ps[c] = [q[c][s] / slope_fc_per_ps for s in seeds]
    rows = []
    for c in [x for x in CONFIGS + ("none",) if x in q]:
        mu, sd = stats(ps[c])
        i = max(range(len(seeds)), key=lambda j: abs(ps[c][j]))
        rows.append((c, mu, sd, ps[c][i], seeds[i], corr(ps[c], ps["all"])))
    return rows, ps


def run_one(folder, header_text, cells_text, deck_text, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    m = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        + "".join(f"osdi {m}/{o}.osdi\n" for o in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))
    (folder / "cells.spice").write_text(cells_text)
    body = deck_text.split("\n", 1)[1]
    (folder / "run.sp").write_text(header_text + body)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder} (exit {r.returncode})")
    return parse_log(r.stdout)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--deck", default="benches/spe_split.sp")
    ap.add_argument("--netlists", default="build/netlist")
    ap.add_argument("--out", default="build/spe-split")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--level", default="tt3", choices=sorted(LEVELS))
    ap.add_argument("--code", type=int, help="the integral code in place of the level's")
    ap.add_argument("--configs", default=",".join(CONFIGS))
    ap.add_argument("--seeds", default="1-20")
    ap.add_argument("--slope-dt-ps", type=float, default=10.0)
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--no-run", action="store_true", help="read the run.log files already in --out")
    ap.add_argument("--resume", action="store_true", help="keep each run whose run.log in --out reads")
    a = ap.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "ihp-sg13g2").is_dir():
        sys.exit("spe_split: PDK_ROOT must point at the kit")
    lo, _, hi = a.seeds.partition("-")
    seeds = list(range(int(lo), int(hi or lo) + 1))
    configs = a.configs.split(",")
    if "all" not in configs:
        sys.exit("spe_split: the configurations must include all")
    nets = {}
    for n in ("pfd", "cp", "bias", "vc_preset", "delay_cell"):
        nets.update(subckts(Path(a.netlists, n + ".spice").read_text()))
    std = subckts(Path(pdk, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text())
    dtext = Path(a.deck).read_text()
    lev = LEVELS[a.level]
    if a.code is not None:
        if not 1 <= a.code <= 63:
            sys.exit("spe_split: --code is 1..63")
        lev = (lev[0], a.code, lev[2])
    out = Path(a.out)
    jobs = []
    # the slope: nominal models at dt = 0 and dt = slope_dt
    for dtp in (0.0, a.slope_dt_ps):
        jobs.append((("nominal", dtp), out / f"nominal_dt{dtp:g}", header(a.corner, 1, pdk, False),
                     cells("all", nets, std), deck(dtext, "all", lev, dtp * 1e-12)))
    for c in configs:
        ct = cells(c, nets, std)
        dk = deck(dtext, c, lev)
        for s in seeds:
            jobs.append(((c, s), out / c / f"seed{s}", header(a.corner, s, pdk), ct, dk))
    res = {}
    fails = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 2))) as ex:
        def done(f):
            try:
                return parse_log((f / "run.log").read_text())
            except (OSError, ValueError):
                return None
        if a.resume:
            for key, f, h, ct, dk in jobs:
                r = done(f)
                if r is not None:
                    res[key] = r
            jobs = [j for j in jobs if j[0] not in res]
        if a.no_run:
            futs = {ex.submit(lambda f: parse_log((f / "run.log").read_text()), f): key
                    for key, f, h, ct, dk in jobs}
        else:
            futs = {ex.submit(run_one, f, h, ct, dk, pdk): key for key, f, h, ct, dk in jobs}
        for fu in concurrent.futures.as_completed(futs):
            key = futs[fu]
            try:
                res[key] = fu.result()
            except Exception as e:  # a run that fails is reported and voids the table
                fails.append(f"{key}: {e}")
    if fails:
        print("\n".join("# FAILED " + f for f in fails))
        return 1
    q0 = res[("nominal", 0.0)]["q_settled_fc"]
    q1 = res[("nominal", a.slope_dt_ps)]["q_settled_fc"]
    slope = (q0 - q1) / a.slope_dt_ps
    q = {c: {s: res[(c, s)]["q_settled_fc"] for s in seeds} for c in configs}
    rows, ps = table(q, slope, seeds)
    v, code, pcode = lev
    print(f"# level {a.level}: vctrl {v} V, integral code {code}, proportional code {pcode}, {a.corner}; "
          f"seeds {seeds[0]}..{seeds[-1]}")
    print(f"nominal: q_settled {q0:+.4f} fC (spe {q0 / slope:+.2f} ps), slope {slope * 1e3:.3f} uA "
          f"(charge per ps of dt, dt 0 and {a.slope_dt_ps:g} ps)")
    unsettled = [(k, r["q_agree_fc"]) for k, r in res.items() if r["settled"] < 0.5]
    print(f"runs {len(res)}; not settled (last two cycles differ by >= 0.01 fC): "
          + (", ".join(f"{k} {d:.4f} fC" for k, d in unsettled) or "none"))
    print("| mismatch on | mean, ps | sigma, ps | worst, ps (seed) | correlation with all |")
    print("|---|---|---|---|---|")
    for c, mu, sd, w, ws, r in rows:
        print(f"| {c} | {mu:+.1f} | {sd:.1f} | {w:+.1f} ({ws}) | {r:.2f} |")
    print("| seed | " + " | ".join(configs) + " | I_D uA (all) | cycles of all, fC |")
    print("|---" * (len(configs) + 3) + "|")
    for i, s in enumerate(seeds):
        cyc = " ".join(f"{x:+.3f}" for x in res[("all", s)]["q_cycles"])
        print(f"| {s} | " + " | ".join(f"{ps[c][i]:+.1f}" for c in configs)
              + f" | {res[('all', s)]['i_d_ua']:.1f} | {cyc} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
