"""model/loop.py against closed forms of the second-order type-II charge-pump loop.

With C2 = 0 and no PFD delay the loop is H(s) = (2 zeta w_n s + w_n^2) / (s^2 + 2 zeta w_n s + w_n^2),
w_n^2 = |K_V| I1 / (N C1), zeta = (|K_V| I2 R_eff / N) / (2 w_n); its -3 dB frequency, peak, crossover
and step response have closed forms, written out here from the raw parameters (not from loop.py).
"""
import math

import numpy as np
import pytest

from model import loop

TOL = 0.01   # 1 %

BASE = dict(K_V=-1.0e9, N=20, f_ref=50e6, I1=8e-6, I2=30e-6, R_eff=6e3, C1=44e-12, C2=0.0, T_d=0.0)


def reference(p):
    """Closed forms of the ideal second-order loop, from the raw parameters."""
    w_n = math.sqrt(abs(p["K_V"]) * p["I1"] / (p["N"] * p["C1"]))
    w_c0 = abs(p["K_V"]) * p["I2"] * p["R_eff"] / p["N"]
    z = w_c0 / (2 * w_n)
    w_3db = w_n * math.sqrt(1 + 2 * z**2 + math.sqrt((1 + 2 * z**2) ** 2 + 1))
    x_pk = (math.sqrt(1 + 8 * z**2) - 1) / (4 * z**2)          # (w_peak / w_n)^2
    a = 4 * z**2
    peak_db = 10 * math.log10((1 + a * x_pk) / ((1 - x_pk) ** 2 + a * x_pk))
    w_z = w_n**2 / w_c0
    w_c = math.sqrt((w_c0**2 + math.sqrt(w_c0**4 + 4 * w_c0**2 * w_z**2)) / 2)   # |G(j w_c)| = 1
    return dict(zeta=z, w_n=w_n, bw_hz=w_3db / (2 * math.pi), peak_db=peak_db, fc_hz=w_c / (2 * math.pi))


def check_against_closed_form(p_model, p_true):
    """The model's figures of p_model must equal the closed forms of p_true within 1 %."""
    ref = reference(p_true)
    assert loop.zeta(p_model) == pytest.approx(ref["zeta"], rel=TOL)
    assert loop.bw_3db_hz(p_model) == pytest.approx(ref["bw_hz"], rel=TOL)
    assert loop.bw_3db_second_order_hz(p_model) == pytest.approx(ref["bw_hz"], rel=TOL)
    assert loop.peaking_db(p_model) == pytest.approx(ref["peak_db"], rel=TOL)
    assert loop.crossover_hz(p_model) == pytest.approx(ref["fc_hz"], rel=TOL)


@pytest.mark.parametrize("c1", [44e-12, 20e-12, 100e-12])
def test_second_order_closed_forms(c1):
    p = dict(BASE, C1=c1)
    check_against_closed_form(p, p)


def test_known_numbers():
    # zeta 1.49, -3 dB 1.59 MHz, 0.66 dB peaking: worked by hand from the closed forms above
    ref = reference(BASE)
    assert ref["zeta"] == pytest.approx(1.492, abs=0.002)
    assert ref["bw_hz"] == pytest.approx(1.594e6, rel=0.002)
    assert loop.peaking_db(BASE) == pytest.approx(ref["peak_db"], rel=TOL)
    assert 0.6 < ref["peak_db"] < 0.75


def test_factor_two_in_i2_fails():
    """A model whose proportional current is off by 2 is caught by the closed-form check."""
    for wrong in (2.0, 0.5):
        with pytest.raises(AssertionError):
            check_against_closed_form(dict(BASE, I2=BASE["I2"] * wrong), BASE)


def test_step_response_closed_form():
    """e(t) for a reference phase step, overdamped: e/step = (p1 e^{p1 t} - p2 e^{p2 t}) / (p1 - p2)."""
    ref = reference(BASE)
    z, w_n = ref["zeta"], ref["w_n"]
    p1 = -w_n * (z - math.sqrt(z * z - 1))
    p2 = -w_n * (z + math.sqrt(z * z - 1))
    t = np.linspace(0, 5e-6, 501)
    e_ref = 1e-9 * (p1 * np.exp(p1 * t) - p2 * np.exp(p2 * t)) / (p1 - p2)
    e = loop.phase_step_error(t, BASE, step_s=1e-9)
    assert e[0] == pytest.approx(1e-9, rel=1e-6)
    assert np.max(np.abs(e - e_ref)) < TOL * 1e-9


def test_rational_form_matches_frequency_domain():
    p = dict(BASE, C2=1.5e-12)
    num, den = loop.open_loop_rational(p)
    w = 2 * math.pi * np.logspace(4, 8, 50)
    g = loop.open_loop(1j * w, p)
    assert np.allclose(np.polyval(num, 1j * w) / np.polyval(den, 1j * w), g, rtol=1e-9)


def test_pade_delay_phase_near_crossover():
    p = dict(BASE, C2=1.5e-12, T_d=10e-9)
    num, den = loop.pade_delay(p["T_d"], 4)
    w = 2 * math.pi * np.array([1e5, 1e6, 5e6, 20e6])
    pade = np.polyval(num, 1j * w) / np.polyval(den, 1j * w)
    assert np.allclose(pade, np.exp(-1j * w * p["T_d"]), atol=1e-4)


def test_pole_and_delay_raise_bandwidth():
    """DR-1: the -3 dB point sits above the ideal one once the C2 pole and the PFD delay are in."""
    ideal = loop.bw_3db_hz(BASE)
    with_pole = loop.bw_3db_hz(dict(BASE, C2=1.5e-12))
    with_both = loop.bw_3db_hz(dict(BASE, C2=1.5e-12, T_d=10e-9))
    assert ideal < with_pole < with_both
    assert loop.peaking_db(dict(BASE, C2=1.5e-12, T_d=10e-9)) > loop.peaking_db(BASE)


def test_settling_criterion():
    t_enter, t_declared = loop.settling_time_s(BASE)
    assert t_declared == pytest.approx(t_enter + 20 / BASE["f_ref"])
    assert 0.1e-6 < t_enter < 2e-6
    # a 10x slower loop settles later
    slow = dict(BASE, I2=BASE["I2"] / 3, I1=BASE["I1"] / 9)
    assert loop.settling_time_s(slow)[0] > t_enter


@pytest.mark.parametrize("key,value,err", [
    ("C1", -44e-12, ValueError), ("C1", 0.0, ValueError), ("C2", -1e-12, ValueError),
    ("I2", float("nan"), ValueError), ("R_eff", float("inf"), ValueError), ("N", "20", ValueError),
    ("K_V", +1.0e9, ValueError),       # wrong sign for the swapped PFD: positive feedback
    ("K_V", 0.0, ValueError),
])
def test_garbled_parameter_raises(key, value, err):
    with pytest.raises(err):
        loop.bw_3db_hz(dict(BASE, **{key: value}))


@pytest.mark.parametrize("key", loop.REQUIRED)
def test_missing_key_raises(key):
    p = dict(BASE)
    del p[key]
    with pytest.raises(KeyError):
        loop.crossover_hz(p)


def test_unswapped_pfd_needs_positive_kv():
    p = dict(BASE, K_V=1.0e9, pfd_swapped=False)
    assert loop.bw_3db_hz(p) == pytest.approx(loop.bw_3db_hz(BASE))


def test_lock_index_known_sequences():
    """Within 150 ps and moving under 5 ps a cycle, for 20 cycles."""
    quiet = np.full(40, 100e-12)
    assert loop.lock_index(quiet) == 0
    ramp = np.concatenate([np.linspace(1e-9, 0.0, 10), np.zeros(30)])
    assert loop.lock_index(ramp) == 9
    drifting = 100e-12 - 6e-12 * np.arange(40)           # 6 ps a cycle: never locked
    assert loop.lock_index(drifting) is None
    outside = np.full(40, 160e-12)                       # steady but outside the window
    assert loop.lock_index(outside) is None
    assert loop.lock_index(-outside) is None
    assert loop.lock_index(np.full(20, 0.0)) is None     # too short for 20 cycle-to-cycle moves


# --- the proportional path's own ring gain K_VP (dF/dVbp with vbn held) and the PFD's sampling delay ---

def test_zero_with_kvp_known_number():
    """w_z = I1 K_V / (I2 R_eff K_VP C1): at K_VP = K_V / 2 the zero doubles.
    By hand: I1 8 uA, I2 30 uA, R_eff 6 kOhm, C1 44 pF: I1 / (2 pi I2 R C1) = 160.8 kHz; with K_VP = K_V / 2,
    321.5 kHz."""
    assert loop.zero_hz(BASE) == pytest.approx(160.76e3, rel=0.002)
    half = dict(BASE, K_VP=BASE["K_V"] / 2)
    assert loop.zero_hz(half) == pytest.approx(321.5e3, rel=0.002)
    # ... and K_VP = 2 K_V halves it (a swapped ratio is caught)
    assert loop.zero_hz(dict(BASE, K_VP=2 * BASE["K_V"])) == pytest.approx(80.38e3, rel=0.002)


@pytest.mark.parametrize("ratio", [0.5, 0.64, 1.6])
def test_zero_is_where_paths_are_equal(ratio):
    """At f_z the integral and proportional paths have equal magnitude (C2 = 0)."""
    p = dict(BASE, K_VP=BASE["K_V"] * ratio)
    s = 2j * math.pi * loop.zero_hz(p)
    assert abs(loop.integral_path(s, p)) == pytest.approx(abs(loop.proportional_path(s, p)), rel=1e-9)


@pytest.mark.parametrize("ratio", [0.5, 0.64])
def test_kvp_equals_scaled_i2(ratio):
    """A loop with K_VP = r K_V is, to second order, the loop with K_VP = K_V and I2 scaled by r: its
    closed forms (reference() of the scaled loop) hold for the model's K_VP loop."""
    check_against_closed_form(dict(BASE, K_VP=BASE["K_V"] * ratio), dict(BASE, I2=BASE["I2"] * ratio))


def test_kvp_zeta_known_number():
    # BASE zeta 1.492 (test_known_numbers); K_VP = 0.5 K_V halves the proportional gain: zeta 0.746
    assert loop.zeta(dict(BASE, K_VP=0.5 * BASE["K_V"])) == pytest.approx(0.746, abs=0.002)


def test_kvp_ignored_would_be_caught():
    """A model that used K_V for the proportional path would miss the K_VP loop's closed forms."""
    with pytest.raises(AssertionError):
        check_against_closed_form(dict(BASE, K_VP=BASE["K_V"] * 0.5), BASE)


def test_sampling_delay_is_half_reference_period():
    assert loop.sampling_delay_s(50e6) == pytest.approx(10e-9, rel=1e-12)
    assert loop.sampling_delay_s(25e6) == pytest.approx(20e-9, rel=1e-12)
    for bad in (0.0, -50e6, float("nan"), "50e6", True):
        with pytest.raises(ValueError):
            loop.sampling_delay_s(bad)


def test_phase_margin_with_stated_pfd_delay():
    """C2 = 0, T_d = T_ref / 2 = 10 ns: the delay leaves the crossover and lowers the phase margin by
    w_c T_d. By hand from the closed forms: w_c = 9.056e6 rad/s (1.441 MHz), w_z = 1.010e6 rad/s,
    PM = 90 - atan(w_z / w_c) = 83.64 deg without delay; w_c T_d = 5.19 deg; PM = 78.45 deg."""
    p = dict(BASE, T_d=loop.sampling_delay_s(BASE["f_ref"]))
    assert loop.crossover_hz(p) == pytest.approx(1.4413e6, rel=0.002)
    assert loop.phase_margin_deg(BASE) == pytest.approx(83.64, abs=0.05)
    assert loop.phase_margin_deg(p) == pytest.approx(78.45, abs=0.05)
    # a delay of a whole period (the sampling stated wrongly) misses the figure by 5 deg
    assert abs(loop.phase_margin_deg(dict(BASE, T_d=20e-9)) - 78.45) > 4.0
