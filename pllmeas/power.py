"""Mean supply power from ngspice's supply current.

Sign: ngspice's i(vdd) of a source `vdd vdd 0 dc 1.2` is the current from its + node through the source
to its - node, so it is negative while the source delivers power. Delivered power is therefore
p(t) = -vdd(t) * i(t), positive for a supply that feeds the circuit.
"""
import numpy as np


def avg_power_w(t, i_supply, vdd, t0, t1):
    """P = -(1 / (t1 - t0)) * integral over [t0, t1] of vdd * i_supply dt, trapezoid on the data's own time points, ends interpolated."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i_supply, dtype=float)
    if t.ndim != 1 or i.shape != t.shape:
        raise ValueError(f"t and i_supply must be one-dimensional and of equal length ({t.shape}, {i.shape})")
    u = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape) if np.ndim(vdd) == 0 else np.asarray(vdd, float)
    if u.shape != t.shape:
        raise ValueError(f"vdd must be a number or an array as long as t ({u.shape}, {t.shape})")
    if not (np.isfinite(t).all() and np.isfinite(i).all() and np.isfinite(u).all()):
        raise ValueError("NaN or infinite value in t, i_supply or vdd")
    if t.size < 2 or (np.diff(t) <= 0).any():
        raise ValueError("t must hold at least 2 strictly increasing points")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"[t0, t1] = [{t0:.6e}, {t1:.6e}] is not inside the data [{t[0]:.6e}, {t[-1]:.6e}]")
    p = -u * i
    inner = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inner], [t1]))
    pw = np.concatenate(([np.interp(t0, t, p)], p[inner], [np.interp(t1, t, p)]))
    return float(np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw)) / (t1 - t0))


def block_powers_w(t, currents, vdd, t0, t1):
    """{block: mean supply power in W} of each block's supply current (its meter's, with the supply's sign),
    each by avg_power_w over the same window [t0, t1] as the total."""
    if not isinstance(currents, dict) or not currents:
        raise ValueError("no block currents to average")
    return {name: avg_power_w(t, i, vdd, t0, t1) for name, i in currents.items()}


def split_sum_w(total_w, blocks_w, tol=0.02):
    """Sum of the blocks' powers, checked against the total: a sum off it by more than tol (a fraction of the
    total) means a block unmetered or metered twice, or a meter the wrong way round, and raises ValueError."""
    if not isinstance(blocks_w, dict) or not blocks_w:
        raise ValueError("no block powers to add up")
    vals = [total_w, tol] + list(blocks_w.values())
    if not all(isinstance(v, (int, float, np.floating)) and np.isfinite(v) for v in vals):
        raise ValueError(f"total {total_w!r} W, tolerance {tol!r} or a block power is not a finite number")
    if total_w <= 0 or not 0 < tol < 1:
        raise ValueError(f"total {total_w!r} W must be positive and tolerance {tol!r} inside (0, 1)")
    s = float(sum(blocks_w.values()))
    if abs(s - total_w) > tol * total_w:
        raise ValueError(f"the blocks' powers add up to {s*1e3:.4f} mW against the supply's {total_w*1e3:.4f} mW "
                         f"(off by {(s / total_w - 1)*100:+.2f} %, more than {tol*100:g} %)")
    return s
