"""pllmeas.edges: crossings of known signals, the two edge senses kept apart, bad inputs rejected."""
from pathlib import Path

import numpy as np
import pytest

from pllmeas import crossings, read_wrdata

F, PHI, STEPS = 1e9, 0.7, 50     # a 1 GHz sine of phase 0.7 rad, 50 time steps a cycle


def sine_run():
    rng = np.random.default_rng(7)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, 10 * STEPS) / (STEPS * F))))
    return t, np.sin(2 * np.pi * F * t + PHI)


def test_sine_rise_and_fall_to_a_thousandth_of_a_step():
    t, v = sine_run()
    k = np.arange(1, 9)
    rise = (k - PHI / (2 * np.pi)) / F              # sin(x) = 0 rising at x = 2 pi k
    fall = (k - 0.5 - PHI / (2 * np.pi)) / F        # falling at x = 2 pi k - pi
    r, f = crossings(t, v, 0.0, "rise"), crossings(t, v, 0.0, "fall")
    step = 1 / (STEPS * F)
    assert np.max(np.abs(r[:8] - rise)) < 1e-3 * step
    assert np.max(np.abs(f[:8] - fall)) < 1e-3 * step


def test_linear_segments_exact():
    t = np.array([0.0, 1.0, 3.0, 4.0, 6.0])
    v = np.array([0.0, 1.0, 1.0, -1.0, 0.5])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 4.0 + 5.0 / 3.0], abs=1e-15)
    assert crossings(t, v, 0.25, "fall") == pytest.approx([3.375], abs=1e-15)


def test_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 0.5, 1.0, 0.0])
    assert crossings(t, v, 0.5, "rise").tolist() == [1.0]
    assert crossings(t, v, 0.5, "fall").tolist() == [3.5]


@pytest.mark.parametrize("edge", ["rising", "Rise", "up", None])
def test_bad_edge_name(edge):
    with pytest.raises(ValueError, match="edge"):
        crossings([0, 1], [0, 1], 0.5, edge)


def test_length_mismatch():
    with pytest.raises(ValueError, match="length"):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")


@pytest.mark.parametrize("t, v", [([0, np.nan, 2], [0, 1, 0]), ([0, 1, 2], [0, np.nan, 0])])
def test_nan(t, v):
    with pytest.raises(ValueError, match="NaN"):
        crossings(t, v, 0.5, "rise")


def test_real_buffer_delay():
    w = read_wrdata(Path(__file__).parent / "cases" / "buf_wrdata.csv")
    a = crossings(w["time"], w["v(a)"], 0.6, "rise")
    y = crossings(w["time"], w["v(y)"], 0.6, "rise")
    assert len(a) == len(y) == 2
    assert np.all((y - a > 5e-12) & (y - a < 200e-12))     # a kit buffer lags its input by tens of ps
