#!/usr/bin/env python3
# ---- pfdcp_levels: benches/pfdcp.sp's levels from the ring bench's runs and the pump-code table ----
"""Print (or write into benches/pfdcp.sp) the deck's block of levels: for each corner, the levels of vctrl
that span the lock range the band search allows at each temperature end, each at the pump-code table's
integral code there.

At each end T of a corner's ring runs (-40 and 125 C; T2 the other end), with each band's three ring points
(window low end, preset, window high end; ln f linear between neighbours, the end lines extended):
  - pick(f, T): the band nearest in ratio at T's preset, |ln(f_b(preset) / f)| least (benches/ring.sp,
    rtl/band_search.sv);
  - lock points at T: for M = 6..10 (target M x 100 MHz, N = 2 M at 50 MHz), the vctrl where ln f of band
    pick(target, T) at T meets the target (the run's own picks) and where that of pick(target, T2) does (the
    bands picked at the other end, held at T: band_hold);
  - range at T: a band picked at end E locks within half a band step in ln f either side of its preset
    frequency at E (the step to the neighbour on that side; at band 0 above and band 7 below, the step to
    its only neighbour, as band_search's end test); mapped into vctrl through the band's points at T, the
    union over the bands picked at T and those picked at T2;
  - levels: at a corner whose own temperature is a ring end (slow 125 C, fast -40 C), each end's range
    ends and middle, the own end first; otherwise (tt 27 C) the union of both ends' ranges, in three levels
    at the corner's temperature; each level's code is that of the nearest lock point (M, band) in the
    table, among the lock points of its end (tt: of both ends), and its proportional code that of the same
    lock point's band, as the logic sets it (rtl/pll_ctrl.sv: PCODE_B0 in band 0, PCODE in bands 1..7).
The records are checked against what is recomputed: each end's picks and moves (pick_<t>_band,
move_<t>_mv), the other run's window at T (window2_lo_v, window2_hi_v) and band_hold's margins of the held
lock points (hold_<t>_mv, written by the run at T2).

Usage: python3 scripts/pfdcp_levels.py [--table SVH] [--ctrl SV] [--limits TOML] [--deck SP] RECORD [RECORD ...]
RECORD: a ring record (docs/runs/ring_CORNER.txt): sections begun `## figures of spec/ring/CORNER_temp_T/...`,
each one run log's figure lines `name = value`. A missing, repeated or garbled figure, a record without both
ends, a corner missing, a table entry missing, a proportional code missing or a record that does not agree
with itself fails.
With --deck the block between its marker lines is replaced; else it is printed.
"""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import pcodes  # noqa: E402
from scripts import crossings  # noqa: E402

BANDS = 8
M_RANGE = range(6, 11)
F_REF_GHZ = 0.05
ENDS = (-40, 125)
BEGIN = "* ---- levels: where the loop can lock, and the code there ----"
END = "* ---- end of the levels ----"
# agreement of the records with the recomputation
TOL_MOVE_MV = 0.01
TOL_WINDOW_MV = 0.1
TOL_HOLD_MV = 0.3
# I_D (uA, the deck's xs1 supply) at its first operating point, vctrl 0.45 V, that tells ss transistors (under)
# from ff (over) at 125 C 1.14 V, where slow, ss_bcs and ff_hot share temperature and supply: 296 uA at ss
# (wcs and bcs passives alike), 530 uA at ff (bcs); 400 is near their geometric mean, ~±30 % from each, where
# the tt samples' I_D spreads ±6 % (scratch op runs of benches/pfdcp.sp's circuit, nominal, 2026-12-23)
ISPLIT_UA = 400


def tag(m):
    """Figure-name tag of target M: 0p6 .. 1p0."""
    return f"{m // 10}p{m % 10}"


def needed(bands):
    names = ["window_lo_v", "window_hi_v", "preset_v", "window2_lo_v", "window2_hi_v"]
    for b in range(bands):
        names += [f"f_b{b}_lo_ghz", f"f_b{b}_preset_ghz", f"f_b{b}_hi_ghz"]
    for m in M_RANGE:
        names += [f"pick_{tag(m)}_band", f"move_{tag(m)}_mv", f"hold_{tag(m)}_mv"]
    return names


def figures(body, want, where, bands=BANDS):
    """{name: value} of the wanted figure lines `name = value` in body; ValueError (prefixed with where) on a
    repeated, non-numeric or missing figure, a frequency not positive or a pick that is not a band."""
    fig = {}
    for line in body.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not m or m.group(1) not in want:
            continue
        name, val = m.groups()
        if name in fig:
            raise ValueError(f"{where}: {name} found twice")
        try:
            x = float(val)
        except ValueError:
            raise ValueError(f"{where}: {name} = {val!r} is not a number") from None
        if not math.isfinite(x):
            raise ValueError(f"{where}: {name} = {val!r} is not a number")
        if name.startswith("f_b") and not x > 0:
            raise ValueError(f"{where}: {name} = {val} is not positive")
        if name.startswith("pick_") and not (x == int(x) and 0 <= x < bands):
            raise ValueError(f"{where}: {name} = {val} is not a band")
        fig[name] = x
    miss = [n for n in want if n not in fig]
    if miss:
        raise ValueError(f"{where}: {miss[0]} missing" + (f" (and {len(miss) - 1} more)" if len(miss) > 1 else ""))
    return fig


def parse_record(text, bands=BANDS):
    """(corner, {T: {name: value}}) from a ring record; ValueError if anything is missing or garbled."""
    heads = list(re.finditer(r"(?m)^## figures of \S*?(\w+)_temp_(-?\d+)/\S*\s*$", text))
    if not heads:
        raise ValueError("no `## figures of .../CORNER_temp_T/...` section")
    want = needed(bands)
    corner, runs = None, {}
    for i, h in enumerate(heads):
        c, t = h.group(1), int(h.group(2))
        if corner not in (None, c):
            raise ValueError(f"sections of two corners, {corner} and {c}")
        corner = c
        if t in runs:
            raise ValueError(f"{c} {t} C: two sections")
        body = text[h.end():heads[i + 1].start() if i + 1 < len(heads) else len(text)]
        runs[t] = figures(body, want, f"{c} {t} C", bands)
    if sorted(runs) != sorted(ENDS):
        raise ValueError(f"{corner}: ends {sorted(runs)}, not {list(ENDS)}")
    return corner, runs


def needed_crossing(bench, bands=BANDS):
    """The figures read from a crossing's record of bench ring (the run's temperature T) or ring_hold (the
    other end T2's window, the picks at T held there)."""
    if bench == "ring":
        names = ["window_lo_v", "window_hi_v", "preset_v"]
        for b in range(bands):
            names += [f"f_b{b}_lo_ghz", f"f_b{b}_preset_ghz", f"f_b{b}_hi_ghz"]
        return names + [n for m in M_RANGE for n in (f"pick_{tag(m)}_band", f"move_{tag(m)}_mv")]
    if bench == "ring_hold":
        return (["window2_lo_v", "window2_hi_v", "preset2_v", "band_hold_margin_mv"] +
                [f"hold_{tag(m)}_mv" for m in M_RANGE])
    raise ValueError(f"no crossing record of bench {bench}")


def parse_crossing(text, bench, bands=BANDS):
    """(corner, {name: value}) from a crossing's record of one bench at the corner's own temperature
    (docs/runs/crossings_CORNER_BENCH.txt, make crossing-BENCH-CORNER): a header `# make crossing-BENCH-CORNER:
    ...` and one section `## figures of .../spec/BENCH/CORNER/run.log`. A failed run (`# exit N`), a run log
    missing, a section of another bench or corner, a second section or a missing or garbled figure fails."""
    head = re.match(r"# make crossing-(\w+)-(\w+):", text)
    if not head:
        raise ValueError("no `# make crossing-BENCH-CORNER:` header")
    if head.group(1) != bench:
        raise ValueError(f"a record of bench {head.group(1)}, not {bench}")
    corner = head.group(2)
    bad = re.search(r"(?m)^# (exit \d+|no run log.*|no figure line)\s*$", text)
    if bad:
        raise ValueError(f"{corner} {bench}: the run failed (`# {bad.group(1)}`)")
    secs = list(re.finditer(r"(?m)^## figures of \S*/spec/(\w+)/(\w+)/run\.log\s*$", text))
    if len(secs) != 1:
        raise ValueError(f"{corner} {bench}: {len(secs)} `## figures of .../spec/{bench}/{corner}/run.log` sections")
    if secs[0].groups() != (bench, corner):
        raise ValueError(f"{corner} {bench}: a section of {secs[0].group(1)} at {secs[0].group(2)}")
    return corner, figures(text[secs[0].end():], needed_crossing(bench, bands), f"{corner} {bench}", bands)


def parse_table(text):
    """{(M, band): code} from rtl/pump_code_table.svh's case lines; ValueError on none or a repeat."""
    table = {}
    for m, b, c in re.findall(r"\{4'd(\d+),\s*3'd(\d+)\}:\s*code\s*=\s*6'd(\d+);", text):
        key = (int(m), int(b))
        if key in table:
            raise ValueError(f"table entry M={key[0]} band {key[1]} twice")
        table[key] = int(c)
    if not table:
        raise ValueError("no table entry")
    return table


def parse_pcodes(text):
    """{"PCODE": bands 1..7, "PCODE_B0": band 0} from rtl/pll_ctrl.sv's parameters (model/pcodes.py);
    ValueError when either is missing, given twice or outside 1..63."""
    return pcodes.parse(text)


def pcode_of(codes, b):
    """The proportional code the logic sets in band b: PCODE_B0 in band 0, PCODE in the others."""
    return pcodes.of_band(b, codes)


def code_of(table, m, b):
    if (m, b) not in table:
        raise ValueError(f"no table entry for M={m} band {b}")
    return table[(m, b)]


def points(run, b):
    """Band b's three ring points (vctrl, f GHz) at a run's temperature."""
    return [(run["window_lo_v"], run[f"f_b{b}_lo_ghz"]), (run["preset_v"], run[f"f_b{b}_preset_ghz"]),
            (run["window_hi_v"], run[f"f_b{b}_hi_ghz"])]


def lock_v(pts, f):
    """vctrl where ln f of a band, linear between its three points sorted by vctrl, meets f (benches/ring.sp:
    the first segment when f is at or above the middle point's, else the second; the end lines extended)."""
    xv, yv = zip(*sorted((v, math.log(fx)) for v, fx in pts))
    y = math.log(f)
    s = 0 if y >= yv[1] else 1
    if yv[s + 1] == yv[s]:
        raise ValueError(f"a flat segment ({xv[s]} .. {xv[s + 1]} V) meets no frequency")
    return xv[s] + (y - yv[s]) * (xv[s + 1] - xv[s]) / (yv[s + 1] - yv[s])


def presets(run, bands):
    return [run[f"f_b{b}_preset_ghz"] for b in range(bands)]


def pick(fpre, f):
    """The band nearest in ratio: |ln(f_b / f)| least (the first such band on a tie)."""
    return min(range(len(fpre)), key=lambda b: (abs(math.log(fpre[b] / f)), b))


def pick_interval(fpre, b):
    """(f low, f high): band b's half band step either side of its preset frequency, in ln f."""
    lnf = [math.log(x) for x in fpre]
    dn = (lnf[b] - lnf[b + 1]) if b + 1 < len(lnf) else (lnf[b - 1] - lnf[b])
    up = (lnf[b - 1] - lnf[b]) if b > 0 else (lnf[b] - lnf[b + 1])
    return math.exp(lnf[b] - dn / 2), math.exp(lnf[b] + up / 2)


def own_picks(run, t, fp):
    """The picks of one run at temperature t from its preset frequencies fp: {(M, band): lock v}, the picks
    [(band, t)] and the largest move difference, each pick and move checked against the run's record."""
    lp, picked, mv = {}, [], 0.0
    for m in M_RANGE:
        f = m * 2 * F_REF_GHZ
        b = pick(fp, f)
        if b != int(run[f"pick_{tag(m)}_band"]):
            raise ValueError(f"{t} C, M={m}: band {b} nearest, the record picked {int(run[f'pick_{tag(m)}_band'])}")
        v = lock_v(points(run, b), f)
        d = abs(1000 * (v - run["preset_v"]) - run[f"move_{tag(m)}_mv"])
        if d > TOL_MOVE_MV:
            raise ValueError(f"{t} C, M={m}: move {1000 * (v - run['preset_v']):.4f} mV, the record "
                             f"{run[f'move_{tag(m)}_mv']} mV")
        mv = max(mv, d)
        lp[(m, b)] = v
        picked.append((b, t))
    return lp, picked, mv


def end_lock(runs, t, bands=BANDS):
    """One end t of a corner: lock points {(M, band): (v, how)}, range (lo, hi, what sets each), checks."""
    t2 = [x for x in runs if x != t][0]
    run, oth = runs[t], runs[t2]
    fp, fp2 = presets(run, bands), presets(oth, bands)
    lp, picked, mv = own_picks(run, t, fp)
    checks = {"move": mv, "hold": 0.0}
    for m in M_RANGE:
        f = m * 2 * F_REF_GHZ
        b2 = pick(fp2, f)
        v2 = lock_v(points(run, b2), f)
        hold = 1000 * min(v2 - run["window_lo_v"], run["window_hi_v"] - v2)
        d = abs(hold - oth[f"hold_{tag(m)}_mv"])
        if d > TOL_HOLD_MV:
            raise ValueError(f"{t} C, M={m} in band {b2} held from {t2} C: margin {hold:.3f} mV, the record "
                             f"{oth[f'hold_{tag(m)}_mv']} mV")
        checks["hold"] = max(checks["hold"], d)
        lp[(m, b2)] = v2
        picked.append((b2, t2))
    for name in ("lo", "hi"):
        d = 1000 * abs(oth[f"window2_{name}_v"] - run[f"window_{name}_v"])
        if d > TOL_WINDOW_MV:
            raise ValueError(f"{t} C: window_{name}_v {run[f'window_{name}_v']} V, the {t2} C run's "
                             f"window2_{name}_v {oth[f'window2_{name}_v']} V")
    return {"lock": lp, **pick_range(run, picked, {t: fp, t2: fp2}, bands), "checks": checks}


def pick_range(run, picked, fpre, bands=BANDS):
    """The range at a run's temperature of the picks [(band, end picked at)]: the union of each pick's half
    step either side of its preset frequency at that end (fpre: {end: presets}), in vctrl through the band's
    points in run. {"lo": (v, what), "hi": (v, what), "gaps": [(a, z)]}."""
    lo, hi = (math.inf, ""), (-math.inf, "")
    segs = []
    for b, e in sorted(set(picked)):
        flo, fhi = pick_interval(fpre[e], b)
        va, vb = lock_v(points(run, b), fhi), lock_v(points(run, b), flo)
        segs.append((min(va, vb), max(va, vb)))
        why = f"band {b} picked at {e} C"
        for v, side in ((va, "fast side"), (vb, "slow side")):
            if v < lo[0]:
                lo = (v, f"{why}, {side}")
            if v > hi[0]:
                hi = (v, f"{why}, {side}")
    segs.sort()
    reach, gaps = segs[0][1], []
    for a, z in segs[1:]:
        if a > reach:
            gaps.append((reach, a))
        reach = max(reach, z)
    return {"lo": lo, "hi": hi, "gaps": gaps}


def nearest_code(table, lock, v):
    """Code of the lock point nearest v (on a tie the larger code); lock: {(M, band): v}."""
    best = min(lock.items(), key=lambda kv: (abs(kv[1] - v), -code_of(table, *kv[0])))
    return code_of(table, *best[0]), best[0]


def outward(lo, hi):
    """A range's ends rounded outward to 0.1 mV (a value on the grid to 1 nV stays)."""
    return math.floor(round(lo * 1e4, 5)) / 1e4, math.ceil(round(hi * 1e4, 5)) / 1e4


def corner_levels(runs, table, temp, bands=BANDS, use=ENDS):
    """Levels [(v, temp, code)], lock-point ends [(lo, hi) own, other], per-end detail, for one corner.
    use: the ring ends whose levels the corner runs (a crossed corner: its own temperature's end alone)."""
    ends = {t: end_lock(runs, t, bands) for t in ENDS}
    for e in ends.values():
        for (m, b) in e["lock"]:
            code_of(table, m, b)
    levels = []
    if temp in ENDS:
        if temp not in use:
            raise ValueError(f"levels at {temp:g} C without that end")
        order = [temp] + [t for t in ENDS if t != temp and t in use]
        for t in order:
            e = ends[t]
            lo, hi = outward(e["lo"][0], e["hi"][0])
            for v in (lo, round((lo + hi) / 2, 4), hi):
                levels.append((v, t, nearest_code(table, e["lock"], v)))
        lp = [(min(ends[t]["lock"].values()), max(ends[t]["lock"].values())) for t in order]
    else:
        lo, hi = outward(min(ends[t]["lo"][0] for t in ENDS), max(ends[t]["hi"][0] for t in ENDS))
        allp = [(v, k) for t in ENDS for k, v in ends[t]["lock"].items()]
        for v in (lo, round((lo + hi) / 2, 4), hi):
            best = min(allp, key=lambda p: (abs(p[0] - v), -code_of(table, *p[1])))
            levels.append((v, temp, (code_of(table, *best[1]), best[1])))
        span = (min(p[0] for p in allp), max(p[0] for p in allp))
        lp = [span, span]
    return levels, lp, ends


class Crossed:
    """A crossed corner's own ring records (parse_crossing): ring at its temperature, ring_hold there."""

    def __init__(self, ring, hold, temp):
        self.ring, self.hold, self.temp = ring, hold, temp


def own_lock(run, t, bands=BANDS):
    """A run at one temperature t alone (a crossing's ring record): lock points {(M, band): v} of its own
    picks, checked against its picks and moves, and the range those picks allow at t (no run at the other
    end, so no band picked there and held at t)."""
    fp = presets(run, bands)
    lp, picked, mv = own_picks(run, t, fp)
    return {"lock": lp, **pick_range(run, picked, {t: fp}, bands), "checks": {"move": mv, "hold": 0.0}}


def check_hold(hold):
    """A crossing's ring_hold figures: the other end's window around its preset, band_hold_margin_mv the
    least hold_<t>_mv (within TOL_HOLD_MV); ValueError else."""
    if not hold["window2_lo_v"] < hold["preset2_v"] < hold["window2_hi_v"]:
        raise ValueError(f"ring_hold: preset2_v {hold['preset2_v']} V outside window2 "
                         f"{hold['window2_lo_v']} .. {hold['window2_hi_v']} V")
    least = min(hold[f"hold_{tag(m)}_mv"] for m in M_RANGE)
    if abs(least - hold["band_hold_margin_mv"]) > TOL_HOLD_MV:
        raise ValueError(f"ring_hold: band_hold_margin_mv {hold['band_hold_margin_mv']}, the least hold_<t>_mv "
                         f"{least}")


def crossing_levels(x, table, bands=BANDS):
    """Levels [(v, temp, code)], lock-point ends [(lo, hi)], {temp: detail} of a crossed corner from its own
    ring records (Crossed): the ends and middle of the range its own picks allow at its temperature."""
    e = own_lock(x.ring, x.temp, bands)
    check_hold(x.hold)
    for (m, b) in e["lock"]:
        code_of(table, m, b)
    lo, hi = outward(e["lo"][0], e["hi"][0])
    levels = [(v, x.temp, nearest_code(table, e["lock"], v)) for v in (lo, round((lo + hi) / 2, 4), hi)]
    return levels, [(min(e["lock"].values()), max(e["lock"].values()))], {x.temp: e}


def fmt(v):
    return f"{v:.4f}"


def wrap(head, items, width=110):
    """Comment lines `*   head item, item, ...` wrapped at width (between words), continuations indented."""
    out, line = [], f"*   {head}"
    # a short item is kept on one line (its spaces held as NUL while the words are laid out)
    words = " ".join((it if len(it) > 40 else it.replace(" ", "\0")) + ("," if i < len(items) - 1 else "")
                     for i, it in enumerate(items)).split(" ")
    for w in words:
        if len(line) + 1 + len(w) > width:
            out.append(line)
            line = "*     " + w
        else:
            line += " " + w
    out.append(line)
    return [x.replace("\0", " ") for x in out]


def render(corners, table, cmd, sources, pcodes, crossings=(), isplit=None):
    """The deck's block: corners = [(name, temp, vdd, runs)] in cid order, each optionally followed by
    (use, process, note): the ring ends it runs, its process when another corner has its temperature and
    supply (the deck tells them apart by I_D at its first operating point, under or over isplit uA), and a
    line saying where its levels come from; sources = ([file], [header]); pcodes = parse_pcodes'
    {"PCODE", "PCODE_B0"}; crossings: comment lines on the crossed corners."""
    full = [c if len(c) == 7 else (*c, ENDS, None, None) for c in corners]
    res = [(name, temp, vdd, *(crossing_levels(runs, table) if isinstance(runs, Crossed) else
                               corner_levels(runs, table, temp, use=use)))
           for name, temp, vdd, runs, use, proc, note in full]
    nmax = max(len(r[3]) for r in res)
    mv = max(e["checks"]["move"] for r in res for e in r[5].values())
    hv = max(e["checks"]["hold"] for r in res for e in r[5].values())
    L = [BEGIN,
         "* GENERATED by scripts/pfdcp_levels.py from the ring runs and the pump-code table; do not edit, rerun:",
         f"*   {cmd}"]
    L += wrap("Sources:", sources[0])
    for h in sources[1]:
        L += wrap("Record header:", [h])
    L += ["* For each target 0.6 .. 1.0 GHz (M = 6 .. 10) the band picked at the preset (nearest in ratio) locks",
          "* where ln f of that band, linear between its three points (window ends, preset), meets the target:",
          "* the run's own picks at T and, from the other end's run, its picks held at T (band_hold). The range",
          "* the search allows is wider: a pick locks anywhere within half a band step (in ln f, at the preset",
          "* where it was picked) either side of its band's preset frequency (band 0 above and band 7 below: the",
          "* step to the only neighbour, as band_search's end test); the range is the union of those intervals,",
          "* in vctrl at T, for the bands picked at T and those picked at the other end held at T.",
          f"* Checked against the records: picks equal, moves within {mv:.4f} mV, the held lock points' margins",
          f"* within {hv:.3f} mV of the records' hold_<t>_mv.",
          "* Lock points (V) and their codes (rtl/pump_code_table.svh, M and band):"]
    for (name, temp, vdd, levels, lp, ends), c in zip(res, full):
        if c[6]:
            L += wrap(f"{name}:", [c[6]])
        for t in [t for t in ENDS if t in c[4]]:
            e = ends[t]
            items = [f"{fmt(v)} (M{m} b{b}, {code_of(table, m, b)})"
                     for (m, b), v in sorted(e["lock"].items(), key=lambda kv: (kv[1], kv[0]))]
            L += wrap(f"{name} {t} C:", items)
            L += wrap("  range", [f"{fmt(e['lo'][0])} .. {fmt(e['hi'][0])} (from {e['lo'][1]}, to {e['hi'][1]})"])
            for a, z in e["gaps"]:
                L.append(f"*     (no band's interval covers {fmt(a)} .. {fmt(z)}; the levels span it)")
    L += ["* Levels: each end's range ends and middle (tt: tt's runs are at -40 and 125 C and signoff's tt at 27 C,",
          "* where the lock points lie between the two ends': the union of both ranges, in three levels); each",
          "* level's code is that of the nearest lock point, its proportional code that of the same lock point's",
          f"* band (rtl/pll_ctrl.sv: PCODE_B0 = {pcodes['PCODE_B0']} in band 0, PCODE = {pcodes['PCODE']} in bands"
          " 1..7).",
          "* The corner's own temperature first (signoff: tt 27 C, slow 125 C, fast -40 C), then the other end",
          "* (option temp after every reset: a reset restores the netlist's temperature). The range ends are",
          "* rounded outward to 0.1 mV.",
          "* A mismatch sample (row spe) is one run of this deck at tt; the header does not tell it from the nominal",
          "* tt run (the same .option seed line, only the model sections differ), so both run tt's three levels at",
          "* 27 C.",
          *crossings,
          f"let lv = vector({nmax})",
          f"let lt = vector({nmax})",
          f"let lc = vector({nmax})",
          f"let lpc = vector({nmax})",
          "* lowest and highest lock point of each end (index 0: the run's own temperature, 1: the other end)",
          "let lplo = vector(2)",
          "let lphi = vector(2)",
          "* cid: " + ", ".join(f"{i + 1} {r[0]}" for i, r in enumerate(res)),
          "let cid = 0"]
    if any(c[5] for c in full):
        if isplit is None:
            raise ValueError("corners told apart by process need the I_D split")
        L += [f"* the process where two corners share temperature and supply: ss when I_D at the first operating",
              f"* point (idp, uA) is under {isplit:g} uA",
              f"let pss = idp lt {isplit:g}"]
    for i, ((name, temp, vdd, levels, lp, ends), c) in enumerate(zip(res, full)):
        tcond = f"abs(tk0 - {temp:g})" if temp >= 0 else f"abs(tk0 + {-temp:g})"
        pcond = {None: "", "ss": " & (pss > 0.5)", "ff": " & (pss < 0.5)"}[c[5]]
        L += [f"if ({tcond} < 0.5) & (abs(vd0 - {vdd:g}) < 1e-3){pcond}",
              f"  let cid = {i + 1}",
              f"  set corner = {name}",
              f"  set nlev = {len(levels)}",
              f"  let nend = {len(lp)}"]
        for n, (v, t, (c, (m, b))) in enumerate(levels):
            L += [f"  * level {n + 1}: nearest lock point M{m} band {b}",
                  f"  let lv[{n}] = {fmt(v)}",
                  f"  let lt[{n}] = {t:g}",
                  f"  let lc[{n}] = {c}",
                  f"  let lpc[{n}] = {pcode_of(pcodes, b)}"]
        for k, (a, z) in enumerate(lp):
            L += [f"  let lplo[{k}] = {fmt(a)}", f"  let lphi[{k}] = {fmt(z)}"]
        L.append("end")
    names = ", ".join(f"{r[0]} {r[1]:g} C {r[2]:g} V" for r in res)
    L += ["if cid = 0",
          f"  echo \"ERROR: pfdcp: no lock range for $tk0s C at vdd $vd0s V (corners: {names})\"",
          "  quit 1",
          "end",
          END]
    return "\n".join(L) + "\n"


def corners_of(limits_text, with_process=False):
    """[(name, temp, vdd)] (with_process: (name, temp, vdd, process, res)) from the [[corner]] tables."""
    spec = tomllib.loads(limits_text)
    out = []
    for c in spec.get("corner", []):
        try:
            row = (c["name"], float(c["temp"]), float(c["vdd"]))
            if with_process:
                row += (c["process"], c.get("res", "typ"))
        except KeyError as e:
            raise ValueError(f"corner {c.get('name', '?')}: no {e.args[0]}") from None
        out.append(row)
    if not out:
        raise ValueError("no [[corner]]")
    return out


def crossing_plan(named, crossings):
    """For each crossed corner (dicts with name, process, vdd, temp, res), the named corner whose ring record
    stands in for it: the one of the same process (ss: slow, ff: fast), whose run at the crossing's
    temperature end is the nearest recorded. named: [(name, temp, vdd, process, res)].
    Returns [(crossing, record corner, same)], same = True when the crossing has the named corner's
    temperature, supply and process (it differs in passives alone, which the deck can't tell apart)."""
    out = []
    for x in crossings:
        try:
            name, proc, vdd, temp = x["name"], x["process"], float(x["vdd"]), float(x["temp"])
        except KeyError as e:
            raise ValueError(f"crossing {x.get('name', '?')}: no {e.args[0]}") from None
        if temp not in ENDS:
            raise ValueError(f"crossing {name}: {temp:g} C is not a ring end {list(ENDS)}")
        src = [c for c in named if c[3] == proc and c[0] != "tt"]
        if len(src) != 1:
            raise ValueError(f"crossing {name}: {len(src)} named corners of process {proc}")
        c = src[0]
        same = (c[1] == temp and abs(c[2] - vdd) < 1e-9)
        out.append((name, c[0], same))
    return out


def replace_block(deck, block):
    a, z = deck.find(BEGIN), deck.find(END)
    if a < 0 or z < a or deck.count(BEGIN) != 1 or deck.count(END) != 1:
        raise ValueError("the deck has not one pair of the block's marker lines")
    return deck[:a] + block + deck[z + len(END) + 1:]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("records", nargs="+")
    ap.add_argument("--table", default="rtl/pump_code_table.svh")
    ap.add_argument("--ctrl", default="rtl/pll_ctrl.sv")
    ap.add_argument("--limits", default="signoff/pll.limits.toml")
    ap.add_argument("--deck")
    ap.add_argument("--no-crossings", action="store_true", help="the named corners' levels alone")
    ap.add_argument("--crossing", nargs=3, action="append", default=[], metavar=("CORNER", "RING", "RING_HOLD"),
                    help="a crossed corner's own ring records (docs/runs/crossings_CORNER_ring.txt, _ring_hold.txt)")
    a = ap.parse_args(argv)
    try:
        with open(a.table) as f:
            table = parse_table(f.read())
        with open(a.ctrl) as f:
            try:
                pcodes = parse_pcodes(f.read())
            except ValueError as e:
                raise ValueError(f"{a.ctrl}: {e}") from None
        with open(a.limits) as f:
            ltext = f.read()
        spec = corners_of(ltext)
        named = corners_of(ltext, with_process=True)
        recs, sources, heads = {}, [], []
        for p in a.records:
            with open(p) as f:
                text = f.read()
            name, runs = parse_record(text)
            if name in recs:
                raise ValueError(f"{p}: a second record of {name}")
            recs[name] = runs
            sources.append(p)
            h = text.splitlines()[0].lstrip("# ")
            if h not in heads:
                heads.append(h)
        sources += [a.table, f"{a.ctrl} (PCODE, PCODE_B0)", f"{a.limits} (corners)"]
        corners = []
        for name, temp, vdd in spec:
            if name not in recs:
                raise ValueError(f"no ring record of corner {name}")
            corners.append((name, temp, vdd, recs[name]))
        xlines, own = [], {}
        xs = crossings.CORNERS
        for xname, rp, hp in a.crossing:
            x = [c for c in xs if c["name"] == xname]
            if not x:
                raise ValueError(f"--crossing {xname}: not a crossed corner of scripts/crossings.py")
            if xname in own:
                raise ValueError(f"--crossing {xname} given twice")
            recs_x = []
            for path, bench in ((rp, "ring"), (hp, "ring_hold")):
                with open(path) as f:
                    text = f.read()
                try:
                    cn, fig = parse_crossing(text, bench)
                except ValueError as e:
                    raise ValueError(f"{path}: {e}") from None
                if cn != xname:
                    raise ValueError(f"{path}: a record of {cn}, not {xname}")
                recs_x.append(fig)
                sources.insert(len(a.records) + 2 * len(own) + len(recs_x) - 1, path)
                h = text.splitlines()[0].lstrip("# ")
                if h not in heads:
                    heads.append(h)
            own[xname] = (Crossed(recs_x[0], recs_x[1], int(x[0]["temp"])), rp, hp)
        if a.crossing and a.no_crossings:
            raise ValueError("--crossing with --no-crossings")
        if not a.no_crossings:
            by = {c[0]: c for c in named}
            if own:
                xlines = ["* Crossed corners (scripts/crossings.py): " + ", ".join(own) + " from its own ring records (the",
                          "* ring and ring_hold benches at its temperature); each other takes the levels of the nearest",
                          "* recorded ring run, the named corner of the same process at the crossing's temperature end",
                          "* (the same transistor models; the supply and passives as said):"]
            else:
                xlines = ["* Crossed corners (scripts/crossings.py): no ring record is at any of them; each takes the levels of",
                          "* the nearest recorded ring run, the named corner of the same process at the crossing's",
                          "* temperature end (the same transistor models; the supply and passives as said):"]
            for (xname, src, same), x in zip(crossing_plan(named, xs), xs):
                c = by[src]
                xt, xv = float(x["temp"]), float(x["vdd"])
                if xname in own:
                    xr, rp, hp = own[xname]
                    twin = [o for o in named if abs(o[1] - xt) < 1e-9 and abs(o[2] - xv) < 1e-9]
                    t2 = [t for t in ENDS if t != xt][0]
                    hd = xr.hold
                    xlines += wrap("-", [f"{xname} ({x['process']} {xv:g} V {xt:g} C, passives {x['res']}): its own "
                                         f"ring run at {xt:g} C ({rp}): the range its own picks allow there, three "
                                         f"levels" + (f", told from {twin[0][0]} ({twin[0][3]}, same temperature and "
                                                      f"supply) by I_D at the first operating point, which the "
                                                      f"levels do not move" if twin else "") +
                                         f"; no ring run of {x['process']} {xv:g} V at {t2:g} C, so no band "
                                         f"picked there: no range at {t2:g} C and no pick of it held at {xt:g} C"])
                    xlines += wrap("  at", [f"{t2:g} C, from ring_hold ({hp}): window {fmt(hd['window2_lo_v'])} .. "
                                          f"{fmt(hd['window2_hi_v'])} V, preset {fmt(hd['preset2_v'])} V; the "
                                          f"{xt:g} C picks held there, margins " +
                                          " / ".join(f"{hd[f'hold_{tag(m)}_mv']:.1f}" for m in M_RANGE) +
                                          f" mV (M = {M_RANGE[0]} .. {M_RANGE[-1]})"])
                    corners.append((xname, xt, xv, xr, (xt,), x["process"] if twin else None,
                                    f"levels from its own ring record at {xt:g} C"))
                    for o in twin:
                        i = [k for k, cc in enumerate(corners) if cc[0] == o[0]][0]
                        corners[i] = (*corners[i][:4], ENDS, o[3], None)
                    continue
                what = (f"{xname} ({x['process']} {xv:g} V {xt:g} C, passives {x['res']}): {src}'s {xt:g} C end "
                        f"({c[3]} {c[2]:g} V, passives {c[4]})")
                if same:
                    xlines += wrap("-", [what + f"; the deck tells corners apart by temperature, supply and "
                                         f"process, not by passives, so {xname} runs {src}'s levels, both ends"])
                    continue
                twin = [o for o in named if abs(o[1] - xt) < 1e-9 and abs(o[2] - xv) < 1e-9]
                xlines += wrap("-", [what + "; that end's three levels" +
                                     (f", told from {twin[0][0]} (same temperature and supply) by I_D at the "
                                      f"first operating point" if twin else "")])
                corners.append((xname, xt, xv, recs[src], (xt,), x["process"] if twin else None,
                                f"levels from {src}'s ring record, its {xt:g} C end"))
                for o in twin:
                    i = [k for k, cc in enumerate(corners) if cc[0] == o[0]][0]
                    corners[i] = (*corners[i][:4], ENDS, o[3], None)
        cmd = "python3 scripts/pfdcp_levels.py" + (f" --deck {a.deck}" if a.deck else "") + \
            (" --no-crossings" if a.no_crossings else "") + \
            ("" if a.table == "rtl/pump_code_table.svh" else f" --table {a.table}") + \
            ("" if a.ctrl == "rtl/pll_ctrl.sv" else f" --ctrl {a.ctrl}") + \
            ("" if a.limits == "signoff/pll.limits.toml" else f" --limits {a.limits}") + \
            "".join(f" --crossing {' '.join(c)}" for c in a.crossing) + " " + " ".join(a.records)
        block = render(corners, table, cmd, (sources, heads), pcodes, xlines, ISPLIT_UA)
        if a.deck:
            with open(a.deck) as f:
                deck = f.read()
            with open(a.deck, "w") as f:
                f.write(replace_block(deck, block))
        else:
            sys.stdout.write(block)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as e:
        sys.exit(f"pfdcp_levels: {e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
