"""pllmeas.spur: sidebands of PM and AM+PM clocks with known Bessel answers, both orders; the floor; bad windows."""
from math import factorial

import numpy as np
import pytest

from pllmeas import spur_dbc

F0, FR = 1e9, 50e6              # N = 20
T0, T1 = 100e-9, 100e-9 + 20 / FR


def jn(n, x):
    """Bessel J_n(x) by its power series (x small)."""
    return sum((-1) ** m * (x / 2) ** (2 * m + n) / (factorial(m) * factorial(m + n)) for m in range(12))


def db(x):
    return 20 * np.log10(abs(x))


def grid(f=F0, steps=50, t_end=520e-9):
    """Nonuniform time points, about `steps` a carrier cycle, seeded."""
    rng = np.random.default_rng(3)
    dt = rng.uniform(0.5, 1.5, int(t_end * f * steps * 1.1)) / (steps * f)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return t[t <= t_end]


@pytest.mark.parametrize("beta", [0.05, 0.015])
def test_pm_clock(beta):
    # a limited clock cos-phase-modulated by beta: each sideband of the fundamental is J1/J0
    t = grid()
    v = 0.6 + 0.6 * np.tanh(3 * np.sin(2 * np.pi * F0 * t + beta * np.sin(2 * np.pi * FR * t)))
    r = spur_dbc(t, v, F0, FR, T0, T1)
    want = db(jn(1, beta) / jn(0, beta))
    assert r.dbc_upper == pytest.approx(want, abs=0.3) and r.dbc_lower == pytest.approx(want, abs=0.3)


@pytest.mark.parametrize("m, side", [(+0.02, "upper"), (-0.02, "lower")])
def test_asymmetric_sidebands_both_orders(m, side):
    # (1 + m cos wr t) cos(w0 t + beta sin wr t): upper J1 + m/2 (J0 + J2), lower |J1 - m/2 (J0 + J2)|
    beta = 0.03
    t = grid()
    v = (1 + m * np.cos(2 * np.pi * FR * t)) * np.cos(2 * np.pi * F0 * t + beta * np.sin(2 * np.pi * FR * t))
    a = (m / 2) * (jn(0, beta) + jn(2, beta))
    up, lo = db((jn(1, beta) + a) / jn(0, beta)), db((jn(1, beta) - a) / jn(0, beta))
    r = spur_dbc(t, v, F0, FR, T0, T1)
    assert r.dbc_upper == pytest.approx(up, abs=0.3) and r.dbc_lower == pytest.approx(lo, abs=0.3)
    assert r.side == side and r.dbc == pytest.approx(max(up, lo), abs=0.3)
    assert r.carrier == pytest.approx(jn(0, beta), rel=0.01)          # the carrier's amplitude, J0 x 1 V


@pytest.mark.parametrize("f", [F0, 1.0037e9])
def test_floor_of_a_clean_clock(f):
    # a hard-clipped clean clock, integer and non-integer carrier cycles in the window
    t = grid(f)
    v = np.clip(0.6 + 3 * np.sin(2 * np.pi * f * t), 0.0, 1.2)
    assert spur_dbc(t, v, f, FR, T0, T1).dbc < -70


@pytest.mark.parametrize("t0, t1, msg", [
    (T0, T0 + 20.5 / FR, "integer"),
    (T0, T0 + 4 / FR, "at least"),
    (T0, 600e-9, "not inside"),
    (T1, T0, "not inside"),
])
def test_bad_window(t0, t1, msg):
    t = grid()
    with pytest.raises(ValueError, match=msg):
        spur_dbc(t, np.sin(2 * np.pi * F0 * t), F0, FR, t0, t1)


def test_nan_rejected():
    t = grid()
    v = np.sin(2 * np.pi * F0 * t)
    v[50] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        spur_dbc(t, v, F0, FR, T0, T1)
