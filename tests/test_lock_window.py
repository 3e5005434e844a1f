"""pllmeas.lock.judge: the lock verdict's window holds the last 20 reference cycles, 21 paired edges and 20
steps, and its output period is measured over the same span; an offence at the window's first edge or
first step counts, one just before it does not."""
import numpy as np
import pytest

from pllmeas import judge


def approx(expected, rel=1e-9, **kw):
    """pytest.approx with no absolute floor (its default 1e-12 would pass any picosecond or smaller figure)."""
    kw.setdefault("abs", 0.0)
    return pytest.approx(expected, rel=rel, **kw)


T = 20e-9                       # 50 MHz reference
T_OUT = T / 20                  # N = 20
T0 = 1e-6
PS = 1e-12


def refs(n):
    return T0 + T * np.arange(n)


def test_window_span():
    r = judge(refs(40), np.zeros(40), T_OUT, T_OUT)
    assert r.window == (approx(refs(40)[-21]), approx(refs(40)[-1]))
    assert r.n_cycles == 39


@pytest.mark.parametrize("rising", [False, True])
def test_error_at_the_windows_first_or_last_edge(rising):
    """A ramp of 0.8 ps a cycle (under the 1 ps step bound) at 80.5 ps on one end of the window and 64.5 ps on
    the other: beyond the 80 ps bound at one edge only, so not locked, whichever end it is."""
    k = np.arange(21)
    ramp = 80.5 * PS - 0.8 * PS * k
    err = np.concatenate([np.zeros(19), ramp[::-1] if rising else ramp])
    if not rising:
        err[:19] = 80.5 * PS + 0.8 * PS * np.arange(19, 0, -1)     # the ramp from before the window
    r = judge(refs(40), err, T_OUT, T_OUT)
    assert r.err_max == approx(80.5 * PS)
    assert not r.err_ok and r.step_ok and not r.locked
    # the same ramp one edge later clears the bound at the window's first edge
    if not rising:
        r1 = judge(refs(41), np.append(err, 63.7 * PS), T_OUT, T_OUT)
        assert r1.err_max == approx(79.7 * PS) and r1.locked


@pytest.mark.parametrize("at", ["first", "last"])
def test_step_at_the_windows_first_or_last_step(at):
    """A single 1.5 ps step (the bound is 1 ps) at the window's first step (edges -21 to -20) or its last."""
    err = np.zeros(40)
    if at == "first":
        err[:-20] = 1.5 * PS
    else:
        err[-1] = 1.5 * PS
    r = judge(refs(40), err, T_OUT, T_OUT)
    assert r.step_max == approx(1.5 * PS)
    assert r.err_ok and not r.step_ok and not r.locked
    if at == "first":
        # the step one cycle before the window is outside it
        assert judge(refs(41), np.append(err, 0.0), T_OUT, T_OUT).locked


def test_output_period_over_the_window():
    """Output edges from the window's first reference edge: its first cycle 0.3 % slow, then on time. The window
    holds 400 edges spanning 20 x 1.003 + 379 output periods: a mean 20 x 0.003 / 399 = 1.504e-4 high, beyond
    100 ppm; a window starting one reference edge later would see no error at all."""
    ref = refs(40)
    w0 = ref[-21]
    first = w0 + T_OUT * 1.003 * np.arange(21)
    later = first[-1] + T_OUT * np.arange(1, 400)
    before = w0 - T_OUT * np.arange(400, 0, -1)
    out = np.concatenate([before, first, later])
    r = judge(ref, np.zeros(40), out, T_OUT)
    assert r.period_rel_err == approx(20 * 0.003 / 399, rel=1e-6)
    assert not r.period_ok and not r.locked
