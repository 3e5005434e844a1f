#!/usr/bin/env python3
"""Cold-start plot: pll_ctrl closed around the model (model/tb_logic.sv, case cold) from reset to lock on one
band table at N = 2 M; the model's edge error at each fb edge after the loop's release (ACQUIRE) against time
from the release of reset, with the release, the end of the acquire slot and the lock flag marked, and the cold-start figure's 150 ps band.

    python3 scripts/plot_cold_start.py TABLE M OUT.png [WORKDIR]

Runs Icarus through model/run_model.py in WORKDIR (default build/cold_start), writes its trace there and
the plot to OUT.png. A missing or garbled trace, or one without a release or a lock flag, fails.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import run_model  # noqa: E402



def t_acq_cycles():
    """The acquire slot as rtl/pll_ctrl.sv sets it (parameter T_ACQ); raises when it can't be read."""
    import re
    with open(os.path.join(ROOT, "rtl", "pll_ctrl.sv")) as f:
        m = re.search(r"parameter\s+int\s+T_ACQ\s*=\s*(\d+)", f.read())
    if not m:
        raise RuntimeError("rtl/pll_ctrl.sv: no T_ACQ parameter")
    return int(m.group(1))


def read_trace(path):
    """(fb edges [(t_s, e_s)], t_reset_s, t_acquire_s, t_lock_s) from a tb_logic +trace file (the first
    release of reset, entry into ACQUIRE and lock flag); raises on a bad one."""
    if not os.path.isfile(path):
        raise RuntimeError(f"trace missing: {path}")
    fb, rst, acq, lock = [], None, None, None
    with open(path) as f:
        for n, line in enumerate(f, 1):
            p = line.split()
            try:
                if p[0] == "fb" and len(p) == 3:
                    fb.append((float(p[1]) * 1e-9, float(p[2]) * 1e-12))
                elif p[0] == "reset" and len(p) == 2:
                    rst = float(p[1]) * 1e-9 if rst is None else rst
                elif p[0] == "acquire" and len(p) == 2:
                    acq = float(p[1]) * 1e-9 if acq is None else acq
                elif p[0] == "lock" and len(p) == 2:
                    lock = float(p[1]) * 1e-9 if lock is None else lock
                else:
                    raise ValueError
            except (ValueError, IndexError):
                raise RuntimeError(f"{path}:{n}: garbled line {line!r}") from None
    if rst is None or acq is None or lock is None or not fb:
        raise RuntimeError(f"{path}: no reset, no release, no lock flag or no fb edge in the trace")
    if not rst < acq < lock:
        raise RuntimeError(f"{path}: reset, release and lock flag out of order")
    return fb, rst, acq, lock


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    table, m, out = os.path.abspath(argv[0]), int(argv[1]), argv[2]
    work = os.path.abspath(argv[3] if len(argv) == 4 else os.path.join(ROOT, "build", "cold_start"))
    vvp = run_model.compile_tb(work, "tb_logic", with_rtl=True)
    trace = os.path.join(work, f"trace_m{m}.txt")
    run_model.run_vvp(vvp, {"case": "cold", "params": table, "m": m, "trace": trace}, work, f"cold_m{m}.log")
    fb, t_rst, t_acq, t_lock = read_trace(trace)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t0 = t_rst
    after = [(t, e) for t, e in fb if t > t_acq]     # the loop runs from the release; before it, the search
    t_us = [(t - t0) * 1e6 for t, _ in after]
    e_ns = [e * 1e9 for _, e in after]
    t_slot = t_acq + t_acq_cycles() * 20e-9     # reference cycles of 20 ns (f_ref 50 MHz)
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for ax, lim in zip(axes, (None, 0.5)):
        ax.plot(t_us, e_ns, lw=0.8)
        ax.axhspan(-0.15, 0.15, color="tab:green", alpha=0.15, lw=0)
        for t, name, c in ((t_acq, "release", "k"), (t_slot, "slot end", "tab:orange"),
                           (t_lock, "lock flag", "tab:red")):
            ax.axvline((t - t0) * 1e6, color=c, ls="--", lw=0.8, label=name)
        ax.set_ylabel("edge error (ns)")
        if lim:
            ax.set_ylim(-lim, lim)
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=7, loc="upper right")
    axes[1].set_xlabel("time from the release of reset (us)")
    axes[0].set_title(f"cold start, model with pll_ctrl: {os.path.basename(table)}, N = {2 * m}; "
                      f"lock flag {(t_lock - t_rst) * 1e6:.2f} us", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"cold start: loop released {(t_acq - t_rst) * 1e6:.3f} us, lock flag {(t_lock - t_rst) * 1e6:.3f} us "
          f"after reset; plot {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RuntimeError as e:
        print(f"plot_cold_start: {e}", file=sys.stderr)
        sys.exit(1)
