#!/usr/bin/env python3
"""Plot the lock transient of bench `loop` (docs/plots/lock_tt.png) from the lock_trace.csv it writes.

Usage: plot_lock.py TRACE.csv OUT.png. The trace (benches/loop.py) is one comment line naming the bench,
corner and run, then per reference edge `t_ref_s,edge_error_s,vctrl_v,model_edge_error_s` (edge error =
t_fb - t_ref, positive when fb lags; the last column is the SystemVerilog model's error on the same cycle
from the same start). read_trace() refuses anything else; the plot is not written then.
"""
import math
import sys
from pathlib import Path

LOCK_BOUND_S = 80e-12     # the lock verdict's edge-error bound (pllmeas.lock.judge, R-4)
MIN_EDGES = 20            # the verdict's window: a shorter trace can't show lock


class TraceError(ValueError):
    """A lock trace that can't be read as the loop bench's."""


def read_trace(path):
    """(head, t_s, err_s, vctrl_v, model_err_s) of a loop-bench lock trace; TraceError on a missing, foreign or
    garbled file.

    Checks: the first line starts with '# bench loop'; every other non-blank line is four comma-separated
    finite numbers; times strictly increase; at least MIN_EDGES rows; |edge error| below 1 us and vctrl
    within -0.5..2 V, |model error| below 1 us (a column swapped or given in other units fails).
    """
    path = Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise TraceError(f"{path}: no such file") from None
    except (UnicodeDecodeError, OSError) as e:
        raise TraceError(f"{path}: can't read ({e})") from None
    if not lines or not lines[0].startswith("# bench loop"):
        raise TraceError(f"{path}: not a loop-bench trace (no '# bench loop' header)")
    t, err, vc, me = [], [], [], []
    for no, ln in enumerate(lines[1:], 2):
        if not ln.strip():
            continue
        if ln.lstrip().startswith("#"):
            raise TraceError(f"{path}:{no}: a comment inside the data")
        cols = ln.split(",")
        if len(cols) != 4:
            raise TraceError(f"{path}:{no}: {len(cols)} columns, expected 4 "
                             "(t_ref_s, edge_error_s, vctrl_v, model_edge_error_s)")
        try:
            a, b, c, d = (float(x) for x in cols)
        except ValueError:
            raise TraceError(f"{path}:{no}: non-numeric value in {ln!r}") from None
        if not all(math.isfinite(x) for x in (a, b, c, d)):
            raise TraceError(f"{path}:{no}: non-finite value")
        if t and a <= t[-1]:
            raise TraceError(f"{path}:{no}: time {a:.6e} does not increase")
        if abs(b) >= 1e-6:
            raise TraceError(f"{path}:{no}: edge error {b!r} s is not an edge error (swapped column?)")
        if not -0.5 <= c <= 2.0:
            raise TraceError(f"{path}:{no}: vctrl {c!r} V is outside -0.5..2 V (swapped column?)")
        if abs(d) >= 1e-6:
            raise TraceError(f"{path}:{no}: model edge error {d!r} s is not an edge error (swapped column?)")
        t.append(a)
        err.append(b)
        vc.append(c)
        me.append(d)
    if len(t) < MIN_EDGES:
        raise TraceError(f"{path}: {len(t)} edges, at least {MIN_EDGES} needed")
    return lines[0], t, err, vc, me


def plot(head, t, err, vc, me, dst):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t_us = [(x - t[0]) * 1e6 for x in t]
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
    ax[0].plot(t_us, [e * 1e12 for e in err], ".-", ms=2, lw=0.8, label="transistors (see title)")
    ax[0].plot(t_us, [e * 1e12 for e in me], "-", lw=0.8, color="C3", label="model (pll_model.sv)")
    ax[0].axhspan(-LOCK_BOUND_S * 1e12, LOCK_BOUND_S * 1e12, color="0.9", zorder=0,
                  label=f"lock bound +-{LOCK_BOUND_S*1e12:.0f} ps")
    ax[0].set_ylabel("fb - ref edge (ps)")
    ax[0].legend(loc="upper right", fontsize=7)
    ax[1].plot(t_us, vc, ".-", ms=2, lw=0.8, color="C1")
    ax[1].set_ylabel("vctrl (V)")
    ax[1].set_xlabel("time from the 1 ns phase step (us)")
    fig.suptitle("Lock transient from a 1 ns phase step, N = 20, 1.0 GHz\n" + head[2:].split(";")[0], fontsize=7)
    fig.tight_layout()
    fig.savefig(dst)


def main(src, dst):
    try:
        head, t, err, vc, me = read_trace(src)
    except TraceError as e:
        sys.exit(f"plot_lock: {e}")
    plot(head, t, err, vc, me, dst)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py TRACE.csv OUT.png")
    main(*sys.argv[1:])
