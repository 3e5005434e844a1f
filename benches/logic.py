#!/usr/bin/env python3
# ---- logic: bench logic, pll_ctrl in Icarus Verilog around the model ----
"""Bench `logic` (rows logic_bench and reset_x): pll_ctrl's self-checking benches in Icarus Verilog.

Runs, each a separate vvp run in the work folder ($SIGNOFF_DIR, else build/logic):
  - tb_fb_count: the fb counter alone against set fb clocks (0.8, 1.0, 1.2 x f_ref, in phase, 35 MHz,
    4.6 MHz, stopped, back, stopping inside a window);
  - tb_logic, pll_ctrl closed around model/pll_model.sv on the band tables of the present loop in tests/cases/:
    the drawn vco's six, band_table_drawn2_*.txt (its ring runs and bench model's fitted constants, C1 48 pF);
    cold start at every N = 12..20 on each, every check judged (the band, lock within the limit, the edge
    error at the lock flag within 150 ps, lock held, the ring at N f_ref); an M write while locked, refused
    M values, fb stopped while locked, band and codes from the registers (tt -40 C in band 2; slow 125 C in
    band 0, whose own proportional code the register overrides too); a table where no band fits (error,
    then a restart by CTRL.start) at N = 20 and 12; a table whose first trial runs at 0.70 GHz (the late
    count of C-1); the end bands: band 0 too slow for N = 20 by END_OFFSET in ln F beyond half its step to
    band 1 (error) and the same inside it (lock in band 0), and band 7 too fast for N = 12 likewise. The
    derived tables are made here from the drawn vco's tables by scaling every ring frequency; they are
    written into the work folder, never into the project;
  - tb_reset: the reset test.
Prints `failures = N` (failed checks and model assertions, over every run) and `x_outputs = N` (unknown
output bits after reset). A run that can't be made (no iverilog, a compile error, a crash, a time-out, a
missing RESULT line, a table of a superseded loop) ends the bench with a non-zero exit and no figure.

Listed misses: cold starts that a table says can't lock at its preset level (no band fits there). The logic
must then raise error: the run's NOFIT line must show error=1 and its no-fit check pass (judged, in
failures); that the loop does not lock is listed, not counted. A listed case that locks, or that fails
without its NOFIT line and error, is counted as a failure. On the present loop's tables none is listed.
"""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import run_model  # noqa: E402

CASES_DIR = os.path.join(ROOT, "tests", "cases")
TABLES = ["drawn2_tt_m40", "drawn2_tt_125", "drawn2_slow_m40", "drawn2_slow_125", "drawn2_fast_m40",
          "drawn2_fast_125"]
MS = range(6, 11)             # N = 12..20

# Cold starts whose table has no band at its preset level for the target (the bench's NOFIT line); each
# entry names its table and N and says why. None on the present loop's tables.
LISTED_MISSES = {}

# Cold starts where the logic raises error although the table's half-step rule lets the end band fit, by less
# than the end test's resolution (one edge of a count, cubed by the product test): the case's one failed check
# is its lock check; listed, not counted. A listed case that locks is counted as a failure. None now.
LISTED_ERRORS = {}

# A table whose C1 is above this is of a superseded loop (C1 160 pF; the product's is 48 pF): the bench
# refuses to run it, so that no miss of another loop is judged here.
OLD_LOOP_C1 = 100e-12

# End-band tables: (name, source table, end band, fits, M). The ring of the source table scaled so that, at the
# preset, the target N f_ref lies beyond the end band, END_OFFSET in ln F past half its step to its neighbour
# (fits False: error expected) or at a quarter of that step (fits True: lock in the end band expected). One
# edge of a count moves the end test by ~1.5 / c_end + 0.5 / c_neighbour in ln F, ~0.06-0.08 at the edge.
END_OFFSET = 0.10
END_CASES = [
    ("fast end misses", "drawn2_slow_m40", 0, False, 10),
    ("fast end fits", "drawn2_slow_m40", 0, True, 10),
    ("slow end misses", "drawn2_fast_125", 7, False, 6),
    ("slow end fits", "drawn2_fast_125", 7, True, 6),
]


def table_c1(path):
    """The c1 line of a model parameter file, F; RuntimeError if it has none."""
    return run_model.param_value(path, "c1")


def check_present_loop(path):
    """RuntimeError for a table of a superseded loop (C1 above OLD_LOOP_C1); returns its C1."""
    c1 = table_c1(path)
    if c1 > OLD_LOOP_C1:
        raise RuntimeError(f"{os.path.relpath(path, ROOT)}: C1 {c1 * 1e12:.0f} pF is a superseded loop's "
                           f"(above {OLD_LOOP_C1 * 1e12:.0f} pF); the bench runs the present loop's tables only")
    return c1


def judge_cold(key, out, f):
    """A cold run on a table: (failures to count, listed miss text or None, messages). f is the run's failed
    checks; every failure counts unless the case is listed and its output shows what the listing says."""
    lines = out.splitlines()
    locked = any(l.startswith("LOCK ") for l in lines)
    nofit_line = [l for l in lines if l.startswith("NOFIT")]
    fails = [l for l in lines if l.startswith("CHECK FAIL")]
    raised = len(nofit_line) == 1 and "error=1" in nofit_line[0].split() and f == 0
    end_error = (not nofit_line and f == 1 and len(fails) == 1 and "lock within" in fails[0]
                 and "(error=1)" in fails[0])
    if key in LISTED_ERRORS:
        if not locked and end_error:
            return 0, LISTED_ERRORS[key], []
        return f + 1, None, ["CHECK FAIL: a listed error case, but " +
                             ("it locks now; take it off the list" if locked else "it failed otherwise")]
    if key in LISTED_MISSES:
        if not locked and raised:
            return 0, LISTED_MISSES[key], []
        if locked:
            return f + 1, None, ["CHECK FAIL: listed as a miss but locks now; take it off the list"]
        return f + 1, None, ["CHECK FAIL: a listed miss, but the logic did not judge it no-fit with error"]
    if not locked:
        return f + 1, None, ["CHECK FAIL: no lock and not a listed miss"]
    return f, None, []


def end_factor(table, end, fits, target, offset=END_OFFSET):
    """The factor on every ring frequency of `table` that puts `target` (Hz) at the preset beyond the end band
    (0 or 7): `offset` in ln F past half its step to its neighbour (fits False), or a quarter of the step
    (fits True)."""
    if end not in (0, 7):
        raise ValueError(f"end band {end}: 0 or 7")
    vp = v_preset(table)
    f_end = ring_f(table, end, vp)
    f_next = ring_f(table, 1 if end == 0 else 6, vp)
    half = abs(math.log(f_end / f_next)) / 2.0
    d = half / 2.0 if fits else half + offset
    # band 0: the target d above it in ln F; band 7: d below it
    return target / f_end * (math.exp(-d) if end == 0 else math.exp(d))


def derived_table(src, dst, factor, note):
    """Write src with every ring frequency multiplied by factor."""
    out = [f"# Made by benches/logic.py for this run: {note}", f"# from {os.path.relpath(src, ROOT)}, "
           f"every ring frequency x {factor:.6g}"]
    with open(src) as f:
        for line in f:
            parts = line.split()
            if parts and parts[0] == "ring":
                out.append(f"ring {parts[1]} {parts[2]} {float(parts[3]) * factor:.6g}")
            elif not line.startswith("#"):
                out.append(line.rstrip("\n"))
    with open(dst, "w") as f:
        f.write("\n".join(out) + "\n")


def ring_f(table, band, v):
    """ln F interpolated between a band's points, as the model does (for the late-count table's factor)."""
    pts = []
    with open(table) as f:
        for line in f:
            parts = line.split("#", 1)[0].split()
            if parts and parts[0] == "ring" and int(parts[1]) == band:
                pts.append((float(parts[2]), math.log(float(parts[3]))))
    if len(pts) < 2:
        raise RuntimeError(f"{table}: band {band} has fewer than 2 points")
    i = 0
    while i < len(pts) - 2 and v > pts[i + 1][0]:
        i += 1
    (v0, l0), (v1, l1) = pts[i], pts[i + 1]
    return math.exp(l0 + (v - v0) * (l1 - l0) / (v1 - v0))


def v_preset(table):
    with open(table) as f:
        for line in f:
            parts = line.split("#", 1)[0].split()
            if len(parts) == 2 and parts[0] == "v_preset":
                return float(parts[1])
    raise RuntimeError(f"{table}: no v_preset")


def parse_run(name, out):
    """(failures, checks, lines of interest). Raises if the RESULT line is missing or disagrees."""
    fails = [l for l in out.splitlines() if l.startswith("CHECK FAIL")]
    checks = [l for l in out.splitlines() if l.startswith("CHECK ")]
    result = [l for l in out.splitlines() if l.startswith("RESULT ")]
    if len(result) != 1:
        raise RuntimeError(f"{name}: {len(result)} RESULT lines (expected 1)")
    m = re.search(r"failures=(\d+) checks=(\d+)", result[0])
    if not m or int(m.group(1)) != len(fails) or int(m.group(2)) != len(checks):
        raise RuntimeError(f"{name}: RESULT line does not agree with its CHECK lines: {result[0]}")
    return len(fails), len(checks), result[0]


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    try:
        tb_logic = run_model.compile_tb(work, "tb_logic", with_rtl=True)
        tb_fbc = run_model.compile_tb(work, "tb_fb_count", with_rtl=True, model_path=None)
        tb_reset = run_model.compile_tb(work, "tb_reset", with_rtl=True, model_path=None)
    except RuntimeError as e:
        print(f"logic bench: cannot build: {e}", file=sys.stderr)
        return 2

    table = lambda t: os.path.join(CASES_DIR, f"band_table_{t}.txt")
    try:
        for t in TABLES:
            check_present_loop(table(t))
        tt2, slow2 = table("drawn2_tt_m40"), table("drawn2_slow_125")
        nofit2 = os.path.join(work, "table_nofit_drawn2.txt")
        late2 = os.path.join(work, "table_late_count_drawn2.txt")
        derived_table(tt2, nofit2, 0.25, "no band fits (every band a quarter of the drawn vco's tt -40 C)")
        derived_table(tt2, late2, 0.70e9 / ring_f(tt2, 4, v_preset(tt2)),
                      "band 4 at 0.70 GHz at the preset (late count, C-1)")
        ends = []
        for name, src, end, fits, m in END_CASES:
            f_ref = run_model.param_value(table(src), "f_ref")
            k = end_factor(table(src), end, fits, 2 * m * f_ref)
            dst = os.path.join(work, "table_" + name.replace(" ", "_") + ".txt")
            where = "a quarter of its step" if fits else f"{END_OFFSET} in ln F past half its step"
            derived_table(table(src), dst, k, f"{name}: at the preset the target {2 * m * f_ref / 1e9:.1f} GHz lies "
                          f"beyond band {end}, {where} to its neighbour")
            ends.append((name, src, end, fits, m, dst))
    except (RuntimeError, ValueError) as e:
        print(f"logic bench: cannot make its tables: {e}", file=sys.stderr)
        return 2

    runs = []   # (name, vvp, plusargs, table key, m, end case (end, fits) or None)
    for t in TABLES:
        for m in MS:
            runs.append((f"cold {t} N={2 * m}", tb_logic, {"case": "cold", "params": table(t), "m": m}, t, m, None))
    for name, src, end, fits, m, dst in ends:
        runs.append((f"{name} ({src} scaled) N={2 * m}", tb_logic, {"case": "cold", "params": dst, "m": m}, None,
                     None, (end, fits)))
    runs += [
        ("mwrite drawn2_tt_m40 N=20->12", tb_logic, {"case": "mwrite", "params": tt2, "m": 10, "m2": 6}),
        ("mwrite drawn2_tt_m40 N=12->20", tb_logic, {"case": "mwrite", "params": tt2, "m": 6, "m2": 10}),
        ("override drawn2_tt_m40 N=12 band 2", tb_logic, {"case": "override", "params": tt2, "m": 6, "m2": 2}),
        # band 0, whose own proportional code (pll_ctrl's PCODE_B0) the register must override too
        ("override drawn2_slow_125 N=20 band 0", tb_logic, {"case": "override", "params": slow2, "m": 10, "m2": 0}),
        ("mrefuse drawn2_tt_m40 N=20", tb_logic, {"case": "mrefuse", "params": tt2, "m": 10}),
        ("fbstop drawn2_tt_m40 N=20", tb_logic, {"case": "fbstop", "params": tt2, "m": 10}),
        ("nofit drawn2 N=20", tb_logic, {"case": "nofit", "params": nofit2, "m": 10}),
        ("nofit drawn2 N=12", tb_logic, {"case": "nofit", "params": nofit2, "m": 6}),
        ("late count drawn2 N=20", tb_logic, {"case": "late", "params": late2, "m": 10}),
        ("fb_count", tb_fbc, {}),
    ]
    runs = [r if len(r) == 6 else r + (None, None, None) for r in runs]

    def one(i_run):
        i, (name, vvp, args, _, _, _) = i_run
        return name, run_model.run_vvp(vvp, args, work, f"run{i:02d}.log")

    failures, checks, misses, n_locked = 0, 0, [], 0
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            outs = list(pool.map(one, enumerate(runs)))
        for (name, out), (_, _, args, t, m, endc) in zip(outs, runs):
            f, c, result = parse_run(name, out)
            checks += c
            for l in out.splitlines():
                if l.startswith("CHECK FAIL"):
                    print(f"  {name}: {l}")
            lines = out.splitlines()
            nofit_line = [l for l in lines if l.startswith("NOFIT")]
            lock_line = [l for l in lines if l.startswith("LOCK ")]
            print(f"{name}: {f} of {c} checks failed; " + (lock_line[0] if lock_line else
                                                          (nofit_line[0] if nofit_line else result)))
            if t is not None:
                counted, listed, msgs = judge_cold((t, m), out, f)
                failures += counted
                for msg in msgs:
                    print(f"  {name}: {msg}")
                if listed:
                    misses.append(f"{name}: {listed}")
                n_locked += bool(lock_line)
            elif endc is not None:
                # the end case must come out as it was made: error (NOFIT line, error=1) or lock in the end band
                end, fits = endc
                ok = (len(lock_line) == 1 and f" band={end} " in lock_line[0]) if fits else \
                     (len(nofit_line) == 1 and "error=1" in nofit_line[0].split())
                failures += f + (0 if ok else 1)
                if not ok:
                    print(f"  {name}: CHECK FAIL: expected " + (f"lock in band {end}" if fits else "error, no lock"))
            else:
                failures += f
        rout = run_model.run_vvp(tb_reset, {}, work, "reset.log")
    except RuntimeError as e:
        print(f"logic bench: a run could not be made: {e}", file=sys.stderr)
        return 3
    m = re.search(r"RESULT case=reset x_outputs=(\d+) bits_sampled=(\d+)", rout)
    if not m or int(m.group(2)) == 0:
        print("logic bench: the reset test printed no result", file=sys.stderr)
        return 3
    for l in rout.splitlines():
        if l.startswith("X "):
            print(f"  reset: {l}")
    for s_ in misses:
        print(f"listed miss (not counted): {s_}")
    n_cold = len(TABLES) * len(MS)
    print(f"logic bench: {len(runs)} runs, {checks} checks; cold starts on {len(TABLES)} tables, every check counted "
          f"({', '.join(TABLES)}): {n_locked} of {n_cold} locked; {len(misses)} listed misses; reset test sampled "
          f"{m.group(2)} output bits")
    print(f"failures = {failures}")
    print(f"x_outputs = {int(m.group(1))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
