"""model/budget.py refuses inputs in a wrong unit: f_L outside 1e4..1e8 Hz and kappa outside 1e-10..1e-6
sqrt(s) raise, in every function that takes them; the specification's acceptance figures still hold
(McNeill, "Jitter in Ring Oscillators", IEEE JSSC 1997: Table III's components 3.01, 1.75, 0.44, 0.22 e-8
sqrt(s) give 3.52e-8; Table II's 2.73e-8 sqrt(s) at f_L = 330 kHz gives 13.4 ps)."""
import math

import pytest

from model import budget

KAPPA, F_L = 2.73e-8, 330e3
TABLE_III = [3.01e-8, 1.75e-8, 0.44e-8, 0.22e-8]


def test_acceptance_figures():
    assert budget.kappa_total(TABLE_III) == pytest.approx(3.52e-8, abs=0.005e-8)
    assert budget.sigma_x_first_order(KAPPA, F_L) * 1e12 == pytest.approx(13.4, abs=0.05)


@pytest.mark.parametrize("f_l", [0.33, 330.0, 9.99e3, 1.01e8, 330e6, 0.0, -330e3])
def test_loop_bandwidth_in_a_wrong_unit_raises(f_l):
    """330 kHz given in MHz (0.33) or kHz (330), or as 330 MHz; just outside either end."""
    with pytest.raises(ValueError):
        budget.sigma_x_first_order(KAPPA, f_l)
    with pytest.raises(ValueError):
        budget.h_first_order(f_l)


@pytest.mark.parametrize("f_l", [1e4, 1e8, F_L, 3.5e6])
def test_loop_bandwidth_in_range_is_taken(f_l):
    assert budget.sigma_x_first_order(KAPPA, f_l) > 0
    assert abs(budget.h_first_order(f_l)(0.0)) == pytest.approx(1.0, rel=1e-12, abs=0.0)


def test_loop_bandwidth_in_rad_per_s_is_off_by_root_2pi():
    """330 kHz given as 2 pi 330e3 rad/s (2.07e6) lies inside the range and is not refused; the acceptance
    figure is what a caller in rad/s misses: 13.4 / sqrt(2 pi) = 5.35 ps."""
    got = budget.sigma_x_first_order(KAPPA, 2 * math.pi * F_L) * 1e12
    assert got == pytest.approx(13.4 / math.sqrt(2 * math.pi), abs=0.02)
    assert abs(got - 13.4) > 5.0


@pytest.mark.parametrize("kappa", [KAPPA * 100, 2.73, 0.99e-10, 1.01e-6, 0.0, -KAPPA])
def test_kappa_in_a_wrong_unit_raises(kappa):
    """100x, in units of 1e-8 (2.73), just outside either end."""
    with pytest.raises(ValueError):
        budget.sigma_x_first_order(kappa, F_L)
    with pytest.raises(ValueError):
        budget.kappa_total([3.01e-8, kappa])
    with pytest.raises(ValueError):
        budget.sigma_open_loop(kappa, 1e-6)
    with pytest.raises(ValueError):
        budget.sigma_through_loop(kappa, 622e6, budget.h_first_order(F_L), 10e3, 25e6)
    with pytest.raises(ValueError):
        budget.rj_ps({"ring": kappa}, 1e9, budget.h_first_order(2e6))


@pytest.mark.parametrize("kappa", [1e-10, 1e-6, KAPPA])
def test_kappa_in_range_is_taken(kappa):
    assert budget.sigma_x_first_order(kappa, F_L) == pytest.approx(kappa / math.sqrt(4 * math.pi * F_L),
                                                                   rel=1e-12, abs=0.0)


def test_rj_band_is_the_rows():
    assert budget.RJ_BAND == (10e3, 25e6)
    assert budget.rj_ps({"ring": KAPPA}, 1e9, budget.h_first_order(2e6)).band_hz == (10e3, 25e6)
