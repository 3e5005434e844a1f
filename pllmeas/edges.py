"""Threshold crossings of a sampled waveform.

A sample is 'high' when v >= level. A rising crossing is a low sample followed by a high one, a falling
crossing a high sample followed by a low one, so rises and falls alternate. The crossing time is the
linear interpolation between the two samples (ngspice's own interpolation of a transient), exact for a
waveform that is linear between its time points. There is no hysteresis: a waveform that chatters
about the level gives every crossing, so judge clean, full-swing nodes (the clock after d2s, fb, ref).
"""
import numpy as np


def _series(t, v):
    """t, v as float arrays of one equal length >= 2, finite, t strictly increasing; else ValueError."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("t and v must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"length mismatch: t has {t.size} samples, v has {v.size}")
    if t.size < 2:
        raise ValueError("need at least 2 samples")
    if np.isnan(t).any() or np.isnan(v).any():
        raise ValueError("NaN in t or v")
    if not np.isfinite(t).all() or not np.isfinite(v).all():
        raise ValueError("infinite value in t or v")
    if (np.diff(t) <= 0).any():
        raise ValueError("t must strictly increase")
    return t, v


def crossings(t, v, level, edge):
    """Times where v crosses level (edge 'rise': v[i] < level <= v[i+1]; 'fall': v[i] >= level > v[i+1]), linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _series(t, v)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level must be finite")
    hi = v >= level
    if edge == "rise":
        i = np.flatnonzero(~hi[:-1] & hi[1:])
    else:
        i = np.flatnonzero(hi[:-1] & ~hi[1:])
    # one of v[i], v[i+1] is below level and the other at or above it: the slope is never zero
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
