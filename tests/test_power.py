"""pllmeas.power: exact answers, the supply sign, the window, a real ngspice supply current."""
from pathlib import Path

import numpy as np
import pytest

from pllmeas import avg_power_w, read_wrdata

T = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 10e-9])     # nonuniform grid


def test_constant_current_exact():
    # a supply delivering 2.5 mA at 1.2 V: ngspice's i(vdd) is -2.5 mA, P = +3 mW
    assert avg_power_w(T, np.full(5, -2.5e-3), 1.2, 0.3e-9, 7e-9) == pytest.approx(3e-3, rel=1e-12)


def test_sign_of_a_sinking_supply():
    assert avg_power_w(T, np.full(5, +1e-3), 1.2, 0.0, 10e-9) == pytest.approx(-1.2e-3, rel=1e-12)


def test_ramp_with_window_off_grid():
    # i = -a t: the mean over [t0, t1] is -a (t0 + t1) / 2, exact for a linear current
    a = 1e6
    p = avg_power_w(T, -a * T, 1.0, 0.7e-9, 6.2e-9)
    assert p == pytest.approx(a * (0.7e-9 + 6.2e-9) / 2, rel=1e-12)


def test_supply_voltage_waveform():
    assert avg_power_w(T, np.full(5, -1e-3), np.full(5, 1.1), 0.0, 10e-9) == pytest.approx(1.1e-3, rel=1e-12)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 2e-9)])
def test_window_outside_data(t0, t1):
    with pytest.raises(ValueError, match="not inside"):
        avg_power_w(T, np.zeros(5), 1.2, t0, t1)


def test_bad_inputs():
    with pytest.raises(ValueError, match="equal length"):
        avg_power_w(T, np.zeros(4), 1.2, 0.0, 1e-9)
    with pytest.raises(ValueError, match="NaN"):
        avg_power_w(T, np.array([0, np.nan, 0, 0, 0]), 1.2, 0.0, 1e-9)


def test_real_buffer_supply():
    # a kit buf_2 toggling at 100 MHz into an inv_4 draws power from its own supply vdut
    w = read_wrdata(Path(__file__).parent / "cases" / "buf_wrdata.csv")
    p = avg_power_w(w["time"], w["i(vdut)"], 1.2, 1e-9, 21e-9)
    assert 1e-6 < p < 100e-6
    assert p == pytest.approx(-1.2 * np.trapezoid(w["i(vdut)"][w["time"] >= 1e-9],
                                                  w["time"][w["time"] >= 1e-9]) / 20e-9, rel=1e-9)
