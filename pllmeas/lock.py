"""Reference-to-feedback edge error and the loop's lock definition.

Lock (the loop bench's rows lock_tt and lock_corners, design review R-4 as RR-4 corrects it): over the
last n_last = 20 reference cycles the edge error stays within tol = 80 ps (the static-phase-error row's
limit), moves under move = 1 ps a cycle, and the mean output period is 1/(N f_ref) within
period_tol = 100 ppm. A window of n_last cycles spans n_last + 1 paired reference edges and n_last steps.
"""
from dataclasses import dataclass

import numpy as np


def _edges(x, name):
    """x as a one-dimensional, finite, strictly increasing float array; else ValueError."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.isfinite(x).all():
        raise ValueError(f"{name} holds NaN or infinite values")
    if (np.diff(x) <= 0).any():
        raise ValueError(f"{name} must strictly increase")
    return x


def edge_errors(ref_edges, fb_edges):
    """err[k] = t_fb - t_ref[k] for the fb edge nearest ref edge k (positive: fb lags); ref edges beyond the fb record by over half a ref period are dropped."""
    ref = _edges(ref_edges, "ref_edges")
    fb = _edges(fb_edges, "fb_edges")
    if ref.size < 2 or fb.size < 1:
        raise ValueError(f"fewer than 2 edge pairs ({ref.size} ref, {fb.size} fb edges)")
    half = 0.5 * float(np.median(np.diff(ref)))
    ref = ref[(ref >= fb[0] - half) & (ref <= fb[-1] + half)]
    if ref.size < 2:
        raise ValueError(f"fewer than 2 edge pairs: {ref.size} ref edge(s) inside the fb record")
    j = np.clip(np.searchsorted(fb, ref), 1, max(fb.size - 1, 1))
    before = fb[j - 1]
    after = fb[np.minimum(j, fb.size - 1)]
    # nearest fb edge; a tie goes to the earlier one
    t_fb = np.where(np.abs(after - ref) < np.abs(ref - before), after, before)
    return ref, t_fb - ref


def mean_period(edges, t0, t1):
    """Mean period of the edges inside [t0, t1]: (last - first) / (count - 1)."""
    e = _edges(edges, "edges")
    e = e[(e >= t0) & (e <= t1)]
    if e.size < 2:
        raise ValueError(f"fewer than 2 edges in [{t0:.6e}, {t1:.6e}]")
    return (e[-1] - e[0]) / (e.size - 1)


@dataclass(frozen=True)
class LockResult:
    """Verdict of judge(); times in s, the last-window figures over its n_last cycles."""
    locked: bool
    lock_time: float | None     # s from t_start to the first ref edge of the locked tail; None if not locked
    err_max: float              # max |edge error| in the last window (s)
    step_max: float             # max |edge error step| per reference cycle in the last window (s)
    period_mean: float          # mean output period in the last window (s)
    period_rel_err: float       # period_mean / target_period - 1
    err_ok: bool
    step_ok: bool
    period_ok: bool
    window: tuple               # (first, last) ref edge time of the last window (s)
    n_cycles: int               # reference cycles judged (paired edges - 1)


def judge(t_ref, err, out_period, target_period, n_last=20, tol=80e-12, move=1e-12, period_tol=100e-6,
          t_start=0.0):
    """Locked iff in the last n_last cycles |err| <= tol, |err step| per cycle < move and |period/target - 1| <= period_tol; lock_time = first ref edge from which every later window meets the err and step bounds, minus t_start."""
    t_ref = _edges(t_ref, "t_ref")
    err = np.asarray(err, dtype=float)
    if err.shape != t_ref.shape:
        raise ValueError(f"length mismatch: t_ref {t_ref.size}, err {err.size}")
    if not np.isfinite(err).all():
        raise ValueError("err holds NaN or infinite values")
    if int(n_last) != n_last or n_last < 1:
        raise ValueError(f"n_last must be a positive integer, not {n_last}")
    n_last = int(n_last)
    for name, x in (("tol", tol), ("move", move), ("period_tol", period_tol), ("target_period", target_period)):
        if not (np.isfinite(x) and x > 0):
            raise ValueError(f"{name} must be positive, not {x}")
    n = t_ref.size
    if n < n_last + 1:
        raise ValueError(f"run too short: {n - 1} reference cycles paired, the lock window needs {n_last}")

    w0, w1 = float(t_ref[-n_last - 1]), float(t_ref[-1])
    if np.ndim(out_period) == 0:
        period = float(out_period)      # the caller's mean output period over the last window
    else:
        period = mean_period(out_period, w0, w1)    # output edge times: measured here over the window
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"output period must be positive, not {period}")

    # error step per reference cycle (a pair missing inside the record counts its cycles)
    t_cyc = float(np.median(np.diff(t_ref)))
    cycles = np.maximum(np.rint(np.diff(t_ref) / t_cyc), 1.0)
    step = np.abs(np.diff(err)) / cycles

    bad_e = np.flatnonzero(np.abs(err) > tol)
    bad_s = np.flatnonzero(step >= move)       # step k joins edges k and k+1
    k0 = max(bad_e[-1] + 1 if bad_e.size else 0, bad_s[-1] + 1 if bad_s.size else 0)

    err_max = float(np.max(np.abs(err[-n_last - 1:])))
    step_max = float(np.max(step[-n_last:]))
    rel = period / float(target_period) - 1.0
    err_ok, step_ok, period_ok = err_max <= tol, step_max < move, abs(rel) <= period_tol
    locked = bool(err_ok and step_ok and period_ok)
    # err_ok and step_ok hold exactly when the good tail starts early enough: k0 <= n - 1 - n_last
    return LockResult(
        locked=locked, lock_time=float(t_ref[k0] - t_start) if locked else None,
        err_max=err_max, step_max=step_max, period_mean=period, period_rel_err=rel,
        err_ok=bool(err_ok), step_ok=bool(step_ok), period_ok=bool(period_ok),
        window=(w0, w1), n_cycles=n - 1)
