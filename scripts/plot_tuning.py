#!/usr/bin/env python3
"""Plot the ring's tuning curves (docs/plots/tuning_tt.png) from the ring_tuning.dat that bench `ring` writes.

Usage: plot_tuning.py [DATA [OUT.png [RUN_NAME]]]. DATA holds one line per transient run of the bench:
band (0..7), vctrl (V), frequency at d2s.clk (GHz). By default it is the tt run of
`signoff sim signoff/pll.toml ring --corner tt` under build/signoff. Fails on a missing or garbled file,
on a band with fewer than two points, and on a band whose frequency rises with vctrl (the ring must
slow down as vctrl rises).
"""
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402


def default_data():
    hits = sorted(p for p in glob.glob("build/signoff/**/ring_tuning.dat", recursive=True)
                  if "/tt" in p)
    if not hits:
        sys.exit("plot_tuning: no ring_tuning.dat of a tt run under build/signoff; "
                 "run `signoff sim signoff/pll.toml ring --corner tt` first")
    return hits[0]


def load(src):
    try:
        d = np.loadtxt(src, ndmin=2)
    except (OSError, ValueError) as err:
        sys.exit(f"plot_tuning: can't read {src}: {err}")
    if d.shape[1] != 3 or len(d) < 2:
        sys.exit(f"plot_tuning: {src} has shape {d.shape}, expected 3 columns (band vctrl f_ghz)")
    bands = {}
    for b, v, f in d:
        if b != int(b) or not 0 <= b <= 7 or not 0.0 < v < 1.5 or not 0.0 < f < 20.0:
            sys.exit(f"plot_tuning: {src}: implausible line {b} {v} {f}")
        bands.setdefault(int(b), []).append((v, f))
    for b, pts in bands.items():
        pts.sort()
        if len(pts) < 2:
            sys.exit(f"plot_tuning: band {b} has {len(pts)} point(s)")
        if any(f2 >= f1 for (_, f1), (_, f2) in zip(pts, pts[1:])):
            sys.exit(f"plot_tuning: band {b}: frequency does not fall as vctrl rises")
    return bands


def main(argv):
    src = argv[1] if len(argv) > 1 else default_data()
    dst = argv[2] if len(argv) > 2 else "docs/plots/tuning_tt.png"
    run = argv[3] if len(argv) > 3 else os.path.dirname(src) or "."
    bands = load(src)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for b in sorted(bands):
        v, f = np.array(bands[b]).T
        ax.plot(v, f, "o-", ms=3, lw=1, label=f"band {b}")
    ax.axhspan(0.6, 1.0, color="0.92", zorder=0, label="output range")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f at d2s.clk (GHz)")
    ax.set_yscale("log")
    ticks = [0.1, 0.2, 0.3, 0.5, 0.6, 1.0, 2.0, 3.0, 5.0]
    ax.set_yticks(ticks)
    ax.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=3, loc="lower left")
    ax.set_title(f"ring tuning, tt 1.2 V 27 C\nrun: {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(dst)
    print(f"plot_tuning: {dst} from {src}")


if __name__ == "__main__":
    main(sys.argv)
