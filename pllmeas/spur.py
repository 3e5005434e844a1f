"""Reference spur of the output clock: the larger of the sidebands at f0 +- fref, relative to the carrier.

Method. The clock over [t0, t1] (an integer number K of reference periods, K >= 8) is resampled by linear
interpolation (ngspice's own interpolation of a transient) onto a uniform grid of M points,
t_n = t0 + n (t1 - t0) / M, with at least 4 points per original time step and 64 per cycle of the upper
sideband. Its mean is removed, it is weighted by a periodic 4-term Blackman-Harris window
(a = 0.35875, 0.48829, 0.14128, 0.01168: highest sidelobe -92 dB, main lobe +-4 bins of 1/(t1 - t0)),
and a single-bin DFT is taken at the exact frequencies f0 - fref, f0, f0 + fref:
    A(f) = 2 |sum_n w_n x_n exp(-j 2 pi f (t_n - t0))| / sum_n w_n.
The sidebands sit K bins from the carrier, outside its main lobe, so the carrier's leakage onto them is
below -92 dBc whether or not the run holds an integer number of carrier cycles. Carrier and sidebands are
read at the same offset from f0, so an f0 a fraction of a bin off the true carrier scales all three
alike (the window's scalloping, <= 0.83 dB, cancels in the ratio).

Floor: -92 dBc from the window. Linear interpolation across edges that fall between the simulator's time
points adds a floor of its own: a clean limited clock (tanh) at 50 uneven steps a cycle reads -85 dBc, a
hard-clipped one -74 dBc (tests/test_spur.py holds it below -70 dBc). A figure within 10 dB of that
floor is "below the floor", not a spur; more steps a cycle lower it.
"""
from dataclasses import dataclass

import numpy as np

_BH4 = (0.35875, 0.48829, 0.14128, 0.01168)
MIN_REF_PERIODS = 8
MAX_POINTS = 1 << 24


@dataclass(frozen=True)
class SpurResult:
    """Reference sidebands of a clock, in dB relative to its carrier."""
    dbc: float          # the larger sideband (dBc)
    side: str           # 'upper' (f0 + fref) or 'lower' (f0 - fref): which one is larger
    dbc_upper: float
    dbc_lower: float
    carrier: float      # carrier amplitude (units of v)


def _bh4(m):
    """Periodic 4-term Blackman-Harris window of m points: sum_k (-1)^k a_k cos(2 pi k n / m)."""
    x = 2.0 * np.pi * np.arange(m) / m
    return _BH4[0] - _BH4[1] * np.cos(x) + _BH4[2] * np.cos(2 * x) - _BH4[3] * np.cos(3 * x)


def spur_dbc(t, v, f0, fref, t0, t1):
    """max over s = +-1 of 20 log10(A(f0 + s fref) / A(f0)), A a Blackman-Harris single-bin DFT amplitude over [t0, t1] = K reference periods."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"t and v must be one-dimensional and of equal length ({t.shape}, {v.shape})")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("NaN or infinite value in t or v")
    if (np.diff(t) <= 0).any():
        raise ValueError("t must strictly increase")
    if not (np.isfinite(fref) and fref > 0 and np.isfinite(f0) and f0 > fref):
        raise ValueError(f"need f0 > fref > 0 (f0={f0}, fref={fref})")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"[t0, t1] = [{t0:.6e}, {t1:.6e}] is not inside the data [{t[0]:.6e}, {t[-1]:.6e}]")
    k = (t1 - t0) * fref
    if abs(k - round(k)) > 1e-6:
        raise ValueError(f"t1 - t0 holds {k:.6f} reference periods, not an integer number")
    k = round(k)
    if k < MIN_REF_PERIODS:
        raise ValueError(f"{k} reference periods: the sidebands need at least {MIN_REF_PERIODS} "
                         "to clear the window's main lobe")

    inside = (t >= t0) & (t <= t1)
    dt_sim = float(np.median(np.diff(t[inside]))) if inside.sum() > 1 else float(t1 - t0)
    m = int(max(np.ceil(4 * (t1 - t0) / dt_sim), np.ceil(64 * (f0 + fref) * (t1 - t0))))
    if m > MAX_POINTS:
        raise ValueError(f"{m} resampling points: shorten [t0, t1]")
    tn = t0 + (t1 - t0) * np.arange(m) / m
    x = np.interp(tn, t, v)
    w = _bh4(m)
    x = x - np.dot(w, x) / w.sum()

    def amp(f):
        """Single-bin DFT amplitude at f: 2 |sum w x exp(-j 2 pi f (t - t0))| / sum w."""
        return 2.0 * abs(np.dot(w * x, np.exp(-2j * np.pi * f * (tn - t0)))) / w.sum()

    a0, au, al = amp(f0), amp(f0 + fref), amp(f0 - fref)
    if not a0 > 0:
        raise ValueError("no carrier at f0")
    up = 20 * np.log10(max(au, 1e-300) / a0)
    lo = 20 * np.log10(max(al, 1e-300) / a0)
    side = "upper" if up >= lo else "lower"
    return SpurResult(dbc=float(max(up, lo)), side=side, dbc_upper=float(up), dbc_lower=float(lo),
                      carrier=float(a0))
