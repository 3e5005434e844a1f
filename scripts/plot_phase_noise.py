#!/usr/bin/env python3
"""Plot the PLL's phase noise by source (docs/plots/phase_noise_<corner>.png) from the noise_result.npz
that benches/noise.py writes: closed loop (solid) and free-running ring (dashed, grey), L(f) = S_phi / 2
in dBc/Hz, with each source's integrated jitter over the rj row's band in the legend.

Usage: plot_phase_noise.py RESULT.npz OUT.png [RUN_NAME]. Every figure on the plot is an estimate from
simulated device noise, and the plot says so. Fails on a missing or garbled file.
"""
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

KEYS = ("f_hz", "sources", "s_phi", "s_phi_closed", "sigma_ps", "rj_ps", "f0", "corner", "run", "label")


def load(path):
    try:
        d = np.load(path, allow_pickle=False)
    except (OSError, ValueError) as err:
        sys.exit(f"plot_phase_noise: can't read {path}: {err}")
    missing = [k for k in KEYS if k not in d.files]
    if missing:
        sys.exit(f"plot_phase_noise: {path} lacks {missing}")
    f, s, sc = d["f_hz"], d["s_phi"], d["s_phi_closed"]
    n = len(d["sources"])
    if f.ndim != 1 or s.shape != (n, f.size) or sc.shape != s.shape or (np.diff(f) <= 0).any():
        sys.exit(f"plot_phase_noise: {path}: arrays of the wrong shape")
    if not (np.isfinite(s).all() and np.isfinite(sc).all()) or (s < 0).any() or (sc < 0).any():
        sys.exit(f"plot_phase_noise: {path}: non-finite or negative phase noise")
    return d


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    d = load(argv[1])
    run = argv[3] if len(argv) == 4 else str(d["run"])
    f = d["f_hz"]
    fig, ax = plt.subplots(figsize=(7.5, 4.8), dpi=100)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    total = np.sum(d["s_phi_closed"], axis=0)
    for i, name in enumerate(d["sources"]):
        c = colors[i % len(colors)]
        ax.semilogx(f, 10 * np.log10(d["s_phi_closed"][i] / 2 + 1e-300), color=c,
                    label=f"{name}: {d['sigma_ps'][i]:.2f} ps")
        ax.semilogx(f, 10 * np.log10(d["s_phi"][i] / 2 + 1e-300), color=c, ls="--", lw=0.8, alpha=0.6)
    ax.semilogx(f, 10 * np.log10(total / 2), color="k", lw=2, label=f"total: {float(d['rj_ps']):.2f} ps rms")
    lo = 10 * np.log10(max(total.min() / 2, 1e-30)) - 25
    ax.set_ylim(max(lo, -170), 10 * np.log10(np.max(d["s_phi"]) / 2) + 5)
    ax.set_xlim(f[0], f[-1])
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7.5, loc="upper right")
    ax.set_title(f"Phase noise by source at {float(d['f0'])/1e9:.2f} GHz, {d['corner']}: closed loop (solid), "
                 "free-running (dashed)\n" + str(d["label"]), fontsize=9)
    fig.text(0.01, 0.01, textwrap.fill("run: " + run, 140), fontsize=6.5)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(argv[2])
    print(f"plot_phase_noise: wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
