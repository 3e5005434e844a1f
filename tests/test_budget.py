"""model/budget.py against McNeill, "Jitter in Ring Oscillators" (IEEE JSSC 1997).

Figures typed in from the paper: Table III (I_EE = 280 uA) components kappa_rbT = 3.01, kappa_RC = 1.75,
kappa_RE = 0.44, kappa_VCO = 0.22 (e-8 sqrt(s)) combine to 3.52e-8 sqrt(s) (Section V-F; printed there as
3.51 predicted); Table II, 622 MHz PLL: kappa = 2.73e-8 sqrt(s) at f_L = 330 kHz gives 13.4 ps rms (eq. 3).
"""
import math

import numpy as np
import pytest

from model import budget, loop

TABLE_III = {"rbT": 3.01e-8, "RC": 1.75e-8, "RE": 0.44e-8, "VCO": 0.22e-8}
KAPPA_II, F_L_II, F0_II = 2.73e-8, 330e3, 622e6


def test_table_iii_root_sum_square():
    assert budget.kappa_total(TABLE_III) == pytest.approx(3.52e-8, abs=0.01e-8)
    assert budget.kappa_total(list(TABLE_III.values())[::-1]) == pytest.approx(3.52e-8, abs=0.01e-8)


def test_table_ii_first_order_loop():
    assert budget.sigma_x_first_order(KAPPA_II, F_L_II) * 1e12 == pytest.approx(13.4, abs=0.1)


def test_integral_through_first_order_loop_returns_eq3():
    sigma = budget.sigma_through_loop(KAPPA_II, F0_II, budget.h_first_order(F_L_II), 0.0, math.inf)
    assert sigma == pytest.approx(budget.sigma_x_first_order(KAPPA_II, F_L_II), rel=0.01)


def test_band_limited_integral_closed_form():
    """int_{f1}^{f2} 2 f0^2 k^2 / (f^2 + f_L^2) df = 2 f0^2 k^2 / f_L [atan(f2/f_L) - atan(f1/f_L)]."""
    f1, f2 = 10e3, 25e6
    rad2 = 2 * F0_II**2 * KAPPA_II**2 / F_L_II * (math.atan(f2 / F_L_II) - math.atan(f1 / F_L_II))
    expect = math.sqrt(rad2) / (2 * math.pi * F0_II)
    got = budget.sigma_through_loop(KAPPA_II, F0_II, budget.h_first_order(F_L_II), f1, f2)
    assert got == pytest.approx(expect, rel=0.01)


def test_open_loop_eq1():
    assert budget.sigma_open_loop(2e-8, 1e-6) == pytest.approx(2e-11, rel=1e-12)


@pytest.mark.parametrize("args", [(F_L_II, KAPPA_II), (KAPPA_II * 1e8, F_L_II), (KAPPA_II, 0.33)])
def test_swapped_or_wrong_unit_inputs_fail(args):
    """fL and kappa exchanged, or kappa in 1e-8 units, or fL in MHz: refused, or a wildly different figure."""
    try:
        sigma = budget.sigma_x_first_order(*args)
    except ValueError:
        return
    assert abs(sigma * 1e12 - 13.4) > 5.0


@pytest.mark.parametrize("bad", [-1.75e-8, float("nan"), float("inf"), 0.0, "3.01e-8"])
def test_bad_component_fails(bad):
    with pytest.raises((ValueError, TypeError)):
        budget.kappa_total({**TABLE_III, "RC": bad})


def test_empty_components_fail():
    with pytest.raises(ValueError):
        budget.kappa_total([])


def test_rj_through_loop_model_is_labelled_and_below_open_band():
    p = dict(K_V=-1.0e9, N=20, f_ref=50e6, I1=8e-6, I2=30e-6, R_eff=6e3, C1=44e-12, C2=1.5e-12, T_d=10e-9)
    est = budget.rj_ps({"ring thermal": 1.8e-8, "bias": 0.5e-8}, 1.0e9, lambda f: loop.closed_loop(f, p))
    assert est.label == budget.ESTIMATE
    assert est.rj_ps == pytest.approx(math.hypot(*est.by_source_ps.values()))
    # the loop's |1-H|^2 corner sits near half its -3 dB bandwidth (DR-7): between eq. (3) at f_3dB and at f_3dB/4
    f3 = loop.bw_3db_hz(p)
    lo = budget.sigma_x_first_order(1.8e-8, f3) * 1e12
    hi = budget.sigma_x_first_order(1.8e-8, f3 / 4) * 1e12
    assert lo < est.by_source_ps["ring thermal"] < hi


def test_rj_refuses_bad_band():
    with pytest.raises(ValueError):
        budget.rj_ps({"ring": 1e-8}, 1e9, budget.h_first_order(1e6), 25e6, 10e3)


def test_rj_integrates_10khz_to_25mhz():
    """The row's band is 10 kHz to 25 MHz: rj_ps's default band, and its figure, follow it.
    Closed form through a first-order loop at f_L = 2 MHz (kappa 2.73e-8 sqrt(s), f0 1 GHz):
    sigma^2 = 2 f0^2 k^2 / f_L [atan(25e6 / f_L) - atan(10e3 / f_L)] / (2 pi f0)^2 -> 5.2965 ps;
    from 0 to infinity it would be 5.4456 ps. The band's low end moved to 1 kHz gives 5.3045 ps, its top
    moved to 250 MHz 5.4230 ps: each is outside the tolerance below, so a wrong band fails."""
    f_l, f0 = 2e6, 1e9
    est = budget.rj_ps({"ring": KAPPA_II}, f0, budget.h_first_order(f_l))
    assert est.band_hz == (10e3, 25e6)
    rad2 = 2 * f0**2 * KAPPA_II**2 / f_l * (math.atan(25e6 / f_l) - math.atan(10e3 / f_l))
    assert est.rj_ps == pytest.approx(1e12 * math.sqrt(rad2) / (2 * math.pi * f0), rel=2e-4)
    assert est.rj_ps == pytest.approx(5.2965, abs=0.0005)
    full = budget.sigma_through_loop(KAPPA_II, f0, budget.h_first_order(f_l), 0.0, math.inf) * 1e12
    assert full == pytest.approx(5.4456, abs=0.0005)
    for band in ((1e3, 25e6), (10e3, 250e6), (10e3, 2.5e6), (100e3, 25e6)):
        other = budget.rj_ps({"ring": KAPPA_II}, f0, budget.h_first_order(f_l), *band).rj_ps
        assert abs(other / est.rj_ps - 1) > 1e-3
