"""Kappa jitter budget of the ring (McNeill, "Jitter in Ring Oscillators", IEEE JSSC 1997).

kappa (sqrt(s)) is the delay stage's figure of merit: the open-loop jitter after an interval dT is
sigma(dT) = kappa sqrt(dT) (eq. 1). Independent noise sources add by root-sum-square of their kappa
terms (Section V-F). Through a loop the jitter against the reference is integrated from the free-running
phase noise S_phi(f) = 2 f0^2 kappa^2 / f^2 through |1 - H(f)|^2; for a first-order loop this returns
eq. (3), sigma_x = kappa sqrt(1 / (4 pi f_L)).

Every jitter figure made here from simulated device noise is an estimate, and says so.
"""
import math
from typing import NamedTuple

import numpy as np

# Plausible ranges, to catch an input given in the wrong unit or in the wrong argument slot.
KAPPA_RANGE = (1e-10, 1e-6)      # sqrt(s): rings span ~1e-9 .. 1e-7; 1e-8 units or 100x fall outside
F_LOOP_RANGE = (1e4, 1e8)        # Hz: loop bandwidths; 330 kHz in MHz (0.33) or in kHz (330) falls outside
F0_RANGE = (1e3, 1e12)           # Hz
F_TOP = 1e12                     # Hz: top of a numerical integral to infinity
RJ_BAND = (10e3, 25e6)           # Hz: the rj row's integration band (specification: 10 kHz to 25 MHz)

ESTIMATE = "estimate from simulated device noise"


def _check(name, value, lo, hi):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise TypeError(f"{name}={value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name}={value!r} is not finite")
    if not lo <= value <= hi:
        raise ValueError(f"{name}={value!r} is outside {lo:g}..{hi:g} (wrong unit or swapped input?)")
    return float(value)


def check_kappa(kappa, name="kappa"):
    return _check(name, kappa, *KAPPA_RANGE)


def kappa_total(components):
    """kappa = sqrt(sum_i kappa_i^2)  (Section V-F: independent sources add in power)."""
    values = components.values() if isinstance(components, dict) else components
    values = [check_kappa(k, "kappa component") for k in values]
    if not values:
        raise ValueError("no kappa components")
    return math.sqrt(sum(k * k for k in values))


def sigma_open_loop(kappa, dT):
    """sigma(dT) = kappa sqrt(dT)  (eq. 1), seconds."""
    return check_kappa(kappa) * math.sqrt(_check("dT", dT, 0.0, 1.0))


def sigma_x_first_order(kappa, f_L):
    """sigma_x = kappa sqrt(1 / (4 pi f_L))  (eq. 3): jitter against the reference, first-order loop."""
    kappa = check_kappa(kappa)
    f_L = _check("f_L", f_L, *F_LOOP_RANGE)
    return kappa * math.sqrt(1.0 / (4.0 * math.pi * f_L))


def h_first_order(f_L):
    """H(f) = 2 pi f_L / (j 2 pi f + 2 pi f_L)  (Section III-C)."""
    f_L = _check("f_L", f_L, *F_LOOP_RANGE)
    return lambda f: f_L / (1j * np.asarray(f, dtype=float) + f_L)


def s_phi(f, f0, kappa):
    """S_phi(f) = 2 f0^2 kappa^2 / f^2  (rad^2/Hz, one-sided): free-running phase noise of a stage."""
    return 2.0 * f0 ** 2 * kappa ** 2 / np.asarray(f, dtype=float) ** 2


def integrated_phase_rad2(S, H, f1, f2, points_per_decade=400):
    """int_{f1}^{f2} S(f) |1 - H(f)|^2 df  (rad^2), trapezoid on a log grid.

    f2 = inf integrates to F_TOP = 1 THz and adds the tail int_{F_TOP}^inf S(f) df = S(F_TOP) F_TOP
    (|1 - H| -> 1 there, valid for S ~ 1/f^2); f1 = 0 starts at F_TOP * 1e-15 and adds the rectangle
    below it, S |1 - H|^2 at that point times its frequency.
    """
    if not (f1 >= 0 and f2 > f1) or (math.isinf(f2) and f1 >= F_TOP):
        raise ValueError(f"integration band {f1!r}..{f2!r} is not increasing")
    hi = f2 if math.isfinite(f2) else F_TOP
    lo = f1 if f1 > 0 else F_TOP * 1e-15
    decades = math.log10(hi / lo)
    f = np.logspace(math.log10(lo), math.log10(hi), max(int(decades * points_per_decade), 200))
    y = S(f) * np.abs(1.0 - H(f)) ** 2
    total = float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(f)))
    if f1 == 0:
        total += float(y[0]) * lo
    if not math.isfinite(f2):
        total += float(S(np.array([hi]))[0] * hi)       # int_hi^inf c/f^2 df = c/hi = S(hi) hi
    return total


def sigma_through_loop(kappa, f0, H, f1, f2):
    """sigma_t = sqrt( int S_phi |1 - H|^2 df ) / (2 pi f0)  (seconds)."""
    kappa = check_kappa(kappa)
    f0 = _check("f0", f0, *F0_RANGE)
    rad2 = integrated_phase_rad2(lambda f: s_phi(f, f0, kappa), H, f1, f2)
    return math.sqrt(rad2) / (2.0 * math.pi * f0)


class JitterEstimate(NamedTuple):
    """Integrated random jitter and its parts; `label` says where the figure comes from."""
    rj_ps: float
    by_source_ps: dict
    band_hz: tuple
    label: str = ESTIMATE


def rj_ps(kappas, f0, H, f1=RJ_BAND[0], f2=RJ_BAND[1]):
    """rj = sqrt(sum_i sigma_i^2), sigma_i = sigma_through_loop(kappa_i) over f1..f2, in ps
    (an estimate from simulated device noise). `kappas`: {source name: kappa in sqrt(s)}."""
    if not isinstance(kappas, dict) or not kappas:
        raise ValueError("kappas must be a non-empty {source: kappa} dict")
    parts = {name: 1e12 * sigma_through_loop(k, f0, H, f1, f2) for name, k in kappas.items()}
    return JitterEstimate(math.sqrt(sum(v * v for v in parts.values())), parts, (f1, f2))
