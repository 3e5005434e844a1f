#!/usr/bin/env python3
"""Plot the lock transient of bench `loop` (docs/plots/lock_tt.png) from the lock_trace.csv it writes.

Usage: plot_lock.py TRACE.csv OUT.png. The trace holds, per reference edge, the edge error (fb - ref) and
vctrl; its first line names the bench, corner and netlists. Fails on a missing or garbled trace.
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(src, dst):
    with open(src) as fh:
        head = fh.readline().strip()
    if not head.startswith("# bench loop"):
        sys.exit(f"plot_lock: {src} is not a loop-bench trace")
    d = np.loadtxt(src, delimiter=",", comments="#", ndmin=2)
    if d.shape[1] != 3 or len(d) < 20:
        sys.exit(f"plot_lock: {src} has {d.shape} values, expected 3 columns and at least 20 edges")
    t_us = (d[:, 0] - d[0, 0]) * 1e6
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
    ax[0].plot(t_us, d[:, 1] * 1e12, ".-", ms=2, lw=0.8)
    ax[0].axhspan(-150, 150, color="0.9", zorder=0, label="lock bound +-150 ps")
    ax[0].set_ylabel("fb - ref edge (ps)")
    ax[0].legend(loc="upper right", fontsize=7)
    ax[1].plot(t_us, d[:, 2], ".-", ms=2, lw=0.8, color="C1")
    ax[1].set_ylabel("vctrl (V)")
    ax[1].set_xlabel("time from the 1 ns phase step (us)")
    fig.suptitle("Lock transient, all-transistor loop, N = 20, 1.0 GHz\n" + head[2:].split(";")[0],
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py TRACE.csv OUT.png")
    main(*sys.argv[1:])
