#!/usr/bin/env python3
# ---- run_times: wall minutes of each simulation run under a signoff output folder ----
"""Wall minutes of every run signoff made under a folder (a deck's run.log, a command's command.log).

signoff writes NAME.log.cmd when it starts a run and NAME.log as the run goes; the run's wall time is the
last write of NAME.log less the writing of NAME.log.cmd. A deck runs one ngspice thread, so its wall time
is its CPU time when the machine has a core for each run; the commands of benches model and loop run up to
four ngspice at once (benches/charz.py and benches/noise.py, PARALLEL), so their CPU time is more than their
wall time.

Usage: python3 scripts/run_times.py FOLDER [--by bench]
Prints one line a run (`minutes  path`), then one line a bench (`bench NAME: N runs, S run-minutes, longest
L`) and `runs_total_min = S`. A folder with no run fails, as does a NAME.log.cmd without its NAME.log.
"""
import argparse
import os
import sys


class TimesError(Exception):
    pass


def run_minutes(folder):
    """[(path of the run's folder relative to folder, minutes)] for every NAME.log.cmd under folder."""
    if not os.path.isdir(folder):
        raise TimesError(f"no folder {folder}")
    out = []
    for root, _dirs, files in os.walk(folder):
        for f in files:
            if not f.endswith(".log.cmd"):
                continue
            log = os.path.join(root, f[:-len(".cmd")])
            if not os.path.isfile(log):
                raise TimesError(f"{os.path.join(root, f)} has no {os.path.basename(log)}: the run never wrote")
            t0 = os.path.getmtime(os.path.join(root, f))
            t1 = os.path.getmtime(log)
            if t1 < t0:
                raise TimesError(f"{log} is older than its command")
            out.append((os.path.relpath(root, folder), (t1 - t0) / 60.0))
    if not out:
        raise TimesError(f"no run under {folder}")
    return sorted(out)


def bench_of(rel):
    """The bench a run belongs to: the folder after 'spec' (spec/BENCH/CORNER), else the first part."""
    parts = rel.split(os.sep)
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        return os.sep.join(parts[:parts.index("spec") + 2])
    return parts[0]


def by_bench(runs):
    """{bench: (runs, run-minutes, longest)}."""
    acc = {}
    for rel, m in runs:
        n, s, mx = acc.get(bench_of(rel), (0, 0.0, 0.0))
        acc[bench_of(rel)] = (n + 1, s + m, max(mx, m))
    return acc


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder")
    a = ap.parse_args(argv)
    try:
        runs = run_minutes(a.folder)
    except TimesError as e:
        print(f"run_times: {e}", file=sys.stderr)
        return 1
    for rel, m in runs:
        print(f"{m:7.2f}  {rel}")
    for b, (n, s, mx) in sorted(by_bench(runs).items()):
        print(f"bench {b}: {n} runs, {s:.1f} run-minutes, longest {mx:.1f}")
    print(f"runs_total_min = {sum(m for _, m in runs):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
