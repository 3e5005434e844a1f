#!/usr/bin/env python3
# ---- model_sweep: the model's cold start at every N = 12..20 ----
"""The model's cold start and lock at each N = 2 M, M = 6..10, from one corner's model parameters.

Bench model writes model_params.txt in its run folder and reports only the worst cold start over M; this
script runs model/run_model.py's cold_start(params, m, workdir) at each M and prints one line an N:

    N = 12  M = 6  cold_start_us = 10.637  edge_error_ps = -2.5  band = 1  icode = 12  lock = yes

lock: the logic's lock flag came, with the model's edge error at the flag within run_model's
EDGE_ERROR_MAX_PS (run_model.check_edge_error, the rule of the cold_start row). A run that gives no answer
(no flag, a failed check of the logic bench, no iverilog) prints `N = 12  M = 6  failed: REASON`. Then
the worst over the N that locked and the N that did not:

    worst cold_start_us = 12.100 at N = 20
    worst |edge_error_ps| = 41.0 at N = 16
    locked 5 of 5; failed N: none

Usage: python3 scripts/model_sweep.py MODEL_PARAMS [--workdir DIR]
MODEL_PARAMS is a model_params.txt or the run folder holding it; the runs go to DIR (default: a folder
model_sweep beside the file), one folder an M. Exit 0 when every N locked, 1 when one did not (a garbled
parameter file fails every N with the model's own message), 2 when the parameter file is missing or empty.
"""
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import run_model  # noqa: E402

M_RANGE = range(6, 11)


def params_path(arg):
    """The parameter file named by arg (the file, or a run folder holding model_params.txt); raises
    FileNotFoundError when there is none or it is empty. Its items are read by the model itself, which
    stops on a garbled one (each N then fails with the model's message)."""
    p = Path(arg)
    if p.is_dir():
        p = p / "model_params.txt"
    if not p.is_file():
        raise FileNotFoundError(f"no model parameter file {p}")
    if not p.read_text().strip():
        raise FileNotFoundError(f"model parameter file {p} is empty")
    return p


def locked(result, m):
    """True when the flag came with the edge error within EDGE_ERROR_MAX_PS (either sign), else False."""
    try:
        run_model.check_edge_error(result, m)
    except RuntimeError:
        return False
    return True


def line(m, result=None, error=None):
    """One N's line: its figures and lock yes/no, or `failed: REASON` (one line) when error is given."""
    head = f"N = {2 * m}  M = {m}"
    if error is not None:
        return f"{head}  failed: {' | '.join(s.strip() for s in str(error).splitlines() if s.strip())}"
    return (f"{head}  cold_start_us = {result['cold_start_us']:.3f}  edge_error_ps = {result['edge_error_ps']:.1f}"
            f"  band = {result['band']}  icode = {result['icode']}  lock = {'yes' if locked(result, m) else 'no'}")


def worst(results):
    """From {m: result} of the N that locked: [(name, value, N)] of the longest cold start and the largest
    |edge error| (the lower N on a tie); [] when none locked."""
    ok = {m: r for m, r in results.items() if locked(r, m)}
    if not ok:
        return []
    m_t = max(ok, key=lambda m: (ok[m]["cold_start_us"], -m))
    m_e = max(ok, key=lambda m: (abs(ok[m]["edge_error_ps"]), -m))
    return [("cold_start_us", ok[m_t]["cold_start_us"], 2 * m_t),
            ("|edge_error_ps|", abs(ok[m_e]["edge_error_ps"]), 2 * m_e)]


def sweep(path, workdir, cold_start=None, out=print):
    """Run each M; print its line; return ({m: result} of those that ran, [N that did not lock])."""
    cold_start = cold_start or run_model.cold_start
    results, failed = {}, []
    for m in M_RANGE:
        try:
            r = cold_start(str(Path(path).resolve()), m, str(Path(workdir).resolve() / f"cold_m{m}"))
            e = r["edge_error_ps"]
            if not isinstance(e, float) or not math.isfinite(e):
                raise RuntimeError(f"no edge error read at the lock flag ({e!r})")
        except Exception as exc:                     # a run that gives no answer is a failed N, never skipped
            out(line(m, error=exc))
            failed.append(2 * m)
            continue
        results[m] = r
        out(line(m, r))
        if not locked(r, m):
            failed.append(2 * m)
    return results, failed


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", help="model_params.txt, or the model run folder holding it")
    ap.add_argument("--workdir", help="folder for the runs (default: model_sweep beside the parameter file)")
    a = ap.parse_args(argv)
    try:
        path = params_path(a.params)
    except OSError as e:
        print(f"model_sweep: {e}", file=sys.stderr)
        return 2
    # absolute: each run is started from inside its own folder
    workdir = (Path(a.workdir) if a.workdir else path.parent / "model_sweep").resolve()
    print(f"# model_sweep: {path}, cold start at N = 2 M, M = {M_RANGE[0]}..{M_RANGE[-1]}; lock: the flag with "
          f"|edge error| <= {run_model.EDGE_ERROR_MAX_PS:.0f} ps", flush=True)
    results, failed = sweep(path, workdir, out=lambda s: print(s, flush=True))
    for name, v, n in worst(results):
        print(f"worst {name} = {v:.3f} at N = {n}" if name == "cold_start_us" else f"worst {name} = {v:.1f} at N = {n}")
    if not worst(results):
        print("worst: none, no N locked")
    print(f"locked {len(M_RANGE) - len(failed)} of {len(M_RANGE)}; failed N: {' '.join(map(str, failed)) or 'none'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
