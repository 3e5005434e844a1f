"""pllmeas.lock: error sign, pairing, the lock definition on settling traces with known lock edges."""
import numpy as np
import pytest

from pllmeas import edge_errors, judge

T = 20e-9                       # 50 MHz reference
T_OUT = T / 20                  # N = 20
T0 = 1e-6                       # first judged reference edge and t_start


def refs(n):
    return T0 + T * np.arange(n)


@pytest.mark.parametrize("shift", [+80e-12, -80e-12])
def test_error_sign(shift):
    # fb lagging ref (later edges) is positive, leading negative
    t, e = edge_errors(refs(10), refs(10) + shift)
    assert e == pytest.approx(np.full(10, shift), abs=1e-18)


def test_nearest_edge_and_unpaired_ends():
    ref = refs(20)
    fb = ref[5:15] + 0.3 * T                       # fb starts late and stops early
    t, e = edge_errors(ref, fb)
    # ref[4] lies 1.3 T before the first fb edge, ref[15] 0.7 T after the last: both unpaired
    assert t == pytest.approx(ref[5:15])
    assert e == pytest.approx(np.full(10, 0.3 * T))


def test_fewer_than_two_pairs():
    with pytest.raises(ValueError, match="fewer than 2"):
        edge_errors(refs(10), [refs(10)[9] + 1e-12])
    with pytest.raises(ValueError, match="fewer than 2"):
        edge_errors(refs(1), refs(1))


@pytest.mark.parametrize("ref, fb", [([0, np.nan, 2e-8], [0, 1e-8]), ([0, 2e-8, 1e-8], [0, 1e-8])])
def test_bad_edges(ref, fb):
    with pytest.raises(ValueError):
        edge_errors(ref, fb)


def test_lock_time_set_by_step_bound():
    # err_k = 1 ns 0.8^k: within 80 ps from k = 12, steps 0.2 ns 0.8^k under 1 ps from k = 24
    # (0.8^23 gives a 1.18 ps step, 0.8^24 a 0.94 ps step)
    k = np.arange(60)
    r = judge(refs(60), 1e-9 * 0.8 ** k, T_OUT, T_OUT, t_start=T0)
    assert r.locked and r.lock_time == pytest.approx(24 * T)


def test_lock_time_set_by_error_bound():
    # err_k = 160 ps - 0.8 ps k: steps always under 1 ps, within 80 ps from k = 100
    k = np.arange(130)
    r = judge(refs(130), 160e-12 - 0.8e-12 * k, T_OUT, T_OUT, t_start=T0)
    assert r.locked and r.lock_time == pytest.approx(100 * T)
    assert r.err_max == pytest.approx(abs(160e-12 - 0.8e-12 * 109), rel=1e-9, abs=0) and r.step_max == pytest.approx(0.8e-12, rel=1e-9, abs=0)


def test_old_bounds_no_longer_lock():
    # a tail within 150 ps moving 4 ps a cycle was locked by the first loop's verdict; not by R-4's
    k = np.arange(60)
    r = judge(refs(60), 140e-12 - 4e-12 * (k % 2), T_OUT, T_OUT)
    assert not r.locked and not r.err_ok and not r.step_ok


@pytest.mark.parametrize("at, locked, lock_k", [(25, True, 26), (35, False, None)])
def test_glitch(at, locked, lock_k):
    # a 200 ps error at edge 'at' breaks its steps on both sides: the good tail starts at at + 1
    err = np.zeros(50)
    err[at] = 200e-12
    r = judge(refs(50), err, T_OUT, T_OUT, t_start=T0)
    assert r.locked is locked
    assert r.lock_time == (None if lock_k is None else pytest.approx(lock_k * T))


@pytest.mark.parametrize("sign", [+1, -1])
def test_worst_error_and_step_in_both_orders(sign):
    err = np.zeros(30)
    err[-5], err[-3] = sign * 50e-12, -sign * 60e-12
    r = judge(refs(30), err, T_OUT, T_OUT)
    assert r.err_max == pytest.approx(60e-12, rel=1e-9, abs=0) and r.step_max == pytest.approx(60e-12, rel=1e-9, abs=0)
    assert not r.locked and not r.step_ok and r.err_ok


@pytest.mark.parametrize("rel, locked", [(+1.5e-4, False), (-1.5e-4, False), (+0.9e-4, True), (-0.9e-4, True)])
def test_output_period(rel, locked):
    r = judge(refs(30), np.zeros(30), T_OUT * (1 + rel), T_OUT)
    assert r.locked is locked and r.period_rel_err == pytest.approx(rel)


def test_output_period_from_edges_in_last_window():
    out = T0 + T_OUT * 1.0002 * np.arange(30 * 20)
    out[:100] += 1e-9                              # early disturbance outside the last window
    r = judge(refs(30), np.zeros(30), out, T_OUT)
    assert r.period_rel_err == pytest.approx(2e-4) and not r.period_ok and not r.locked


def test_run_shorter_than_window_fails():
    with pytest.raises(ValueError, match="too short"):
        judge(refs(20), np.zeros(20), T_OUT, T_OUT)
    assert judge(refs(21), np.zeros(21), T_OUT, T_OUT).locked     # exactly 20 cycles


def test_mismatch_and_nan():
    with pytest.raises(ValueError, match="length"):
        judge(refs(30), np.zeros(29), T_OUT, T_OUT)
    with pytest.raises(ValueError, match="NaN"):
        judge(refs(30), np.full(30, np.nan), T_OUT, T_OUT)
