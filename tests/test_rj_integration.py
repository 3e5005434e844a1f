"""benches/noise.py: rj's own integration (closed_loop_by_source), on canned .noise outputs
(tests/cases/noise_closed_loop/, flat densities; make_cases.py there), against a hand-worked answer.

Through a first-order loop, 1 - H = j f / (j f + f_L) with f_L = 1 MHz, each source's closed-loop integral over
10 kHz..25 MHz has a closed form (a = atan(f2 / f_L) - atan(f1 / f_L) = 1.520818):
  white FM  S = c / f^2:  c a / f_L
  flicker   S = c / f^3:  c / (2 f_L^2) [ln(f^2 / (f^2 + f_L^2))]_{f1}^{f2}
  pump      S = c / f^4:  c / f_L^2 [(1 / f1 - 1 / f2) - a / f_L]
  white PM  S = c:        c [(f2 - f1) - f_L a]
with f0 = 1 GHz and the canned densities:
  ring thermal  kappa^2 4e-16:  c = 2 f0^2 kappa^2 = 800        -> 1.2167e-3 rad^2
  ring flicker  F 1e-9:         c = f0^2 F = 1e9                 -> 4.6044e-3
  bias          S_x' 4e-16:     c = f0^2 S_x' = 400              -> 6.0833e-4
  integral pump S_i 2.5e-23 A^2/Hz into C1 = 1 / (2 pi 1e9) F (|Z| = 1e9 / f), K_V -5e9 Hz/V, duty 200 ps x
                50 MHz = 0.01:  c = 25e18 x 1e18 x 0.01 x 2.5e-23 = 6.25e12 (1/f^4)  -> 6.1524e-4
  prop. pump    S_i 4e-22 into R_eff 5 kOhm (C2 1e-18 F: its pole at 32 THz), K_VP -2.5e9:
                c = 6.25e18 x 25e6 x 0.01 x 4e-22 = 625      -> 9.5051e-4
  d2s           on 1e-8, gain 5, over 1 kHz..100 GHz: v_rms^2 = 1e-16 (1e11 - 1e3) / 25 = 4e-7 V^2;
                S = (2 pi f0)^2 (4e-18 + 2 x 4e-7 / f0) / (2e9 V/s)^2 = 7.9351e-15  -> 1.8623e-7
  rj = sqrt(7.9953e-3 rad^2) / (2 pi f0) = 14.231 ps.
A band edge moved (25 -> 2.5 MHz: 13.60 ps; 10 -> 100 kHz: 11.22 ps), H in place of 1 - H (429 ps) or a factor 2
in the integral (20.13 ps) each moves rj far outside the tolerance.
"""
import math
from pathlib import Path

import numpy as np
import pytest

from benches import noise as nz
from model import budget, loop as loopmod

CASES = Path(__file__).resolve().parent / "cases" / "noise_closed_loop"
F0, F_L, F1, F2 = 1e9, 1e6, 10e3, 25e6
LOOP = dict(K_V=-5e9, K_VP=-2.5e9, N=20, f_ref=50e6, I1=1.6e-6, I2=19e-6, C1=1 / (2 * math.pi * 1e9), C2=1e-18,
            R_eff=5e3, T_d=10e-9)
T_RESET, KAPPA2, F_FL, SLEW = 200e-12, 4e-16, 1e-9, 2e9


def hand_worked():
    """{source: rad^2} by the closed forms in the module's text."""
    a = math.atan(F2 / F_L) - math.atan(F1 / F_L)
    white = lambda c: c * a / F_L
    ln = lambda f: math.log(f * f / (f * f + F_L * F_L))
    v_rms2 = 1e-16 * (1e11 - 1e3) / 25.0
    c_d2s = (2 * math.pi * F0) ** 2 * (1e-16 / 25.0 + 2 * v_rms2 / F0) / SLEW ** 2
    return {
        "ring thermal": white(2 * F0 ** 2 * KAPPA2),
        "ring flicker": F0 ** 2 * F_FL / (2 * F_L ** 2) * (ln(F2) - ln(F1)),
        "bias": white(F0 ** 2 * 4e-16),
        "integral pump": 6.25e12 / F_L ** 2 * ((1 / F1 - 1 / F2) - a / F_L),
        "proportional pump": white(6.25e18 * 25e6 * 0.01 * 4e-22),
        "d2s buffer": c_d2s * ((F2 - F1) - F_L * a),
    }


@pytest.fixture
def first_order(monkeypatch):
    """model/loop.py's error transfer replaced by a first-order loop's 1 - H at f_L = 1 MHz; the calls seen."""
    seen = []
    h = budget.h_first_order(F_L)

    def fake(f, p):
        seen.append((np.array(f), p))
        return 1.0 - h(f)
    monkeypatch.setattr(loopmod, "error_transfer", fake)
    return seen


def test_hand_worked_numbers():
    r = hand_worked()
    assert r["ring thermal"] == pytest.approx(1.2167e-3, rel=1e-4)
    assert r["ring flicker"] == pytest.approx(4.6044e-3, rel=1e-4)
    assert r["integral pump"] == pytest.approx(6.1524e-4, rel=1e-4)
    assert r["d2s buffer"] == pytest.approx(1.8623e-7, rel=1e-4)
    assert 1e12 * math.sqrt(sum(r.values())) / (2 * math.pi * F0) == pytest.approx(14.231, abs=0.001)


def test_each_source_and_rj_against_the_hand_worked_answer(first_order):
    res = nz.closed_loop_by_source(CASES, F0, LOOP, T_RESET, KAPPA2, F_FL, SLEW)
    want = hand_worked()
    assert list(res["sigma"]) == list(want)
    for k, rad2 in want.items():
        assert res["sigma"][k] == pytest.approx(math.sqrt(rad2) / (2 * math.pi * F0), rel=1e-3, abs=0.0), k
    assert res["rj"] * 1e12 == pytest.approx(14.231, abs=0.005)
    assert res["sigma_edge_d2s"] == pytest.approx(math.sqrt(4e-7) / SLEW, rel=1e-6, abs=0.0)
    # the loop's error transfer was asked once, of this loop, on the row's band 10 kHz..25 MHz
    assert len(first_order) == 1
    f, p = first_order[0]
    assert p is LOOP
    assert f[0] == pytest.approx(10e3, rel=1e-12) and f[-1] == pytest.approx(25e6, rel=1e-12)
    assert np.all(np.diff(np.log(f)) > 0) and f.size >= 400
    assert np.array_equal(res["f"], f)


def test_the_band_is_the_rows(first_order):
    assert nz.F_BAND == (10e3, 25e6)
    g = nz.band_grid()
    assert (g[0], g[-1]) == pytest.approx((10e3, 25e6), rel=1e-12)


def test_through_the_loop_model_against_budgets_own_integral():
    """Unpatched: the ring's white term through model/loop.py's loop agrees with budget.sigma_through_loop,
    an independent integrator that forms 1 - H from loop.closed_loop (a factor of 0.1 % between grids);
    H in place of 1 - H would take the white term's integral from ~f_c down to 10 kHz, hundreds of times more."""
    p = dict(K_V=-1.0e9, N=20, f_ref=50e6, I1=8e-6, I2=30e-6, R_eff=6e3, C1=44e-12, C2=1.5e-12, T_d=10e-9)
    res = nz.closed_loop_by_source(CASES, F0, p, T_RESET, KAPPA2, F_FL, SLEW)
    kappa = math.sqrt(KAPPA2)
    want = budget.sigma_through_loop(kappa, F0, lambda f: loopmod.closed_loop(f, p), 10e3, 25e6)
    assert res["sigma"]["ring thermal"] == pytest.approx(want, rel=2e-3, abs=0.0)
    wrong = budget.sigma_through_loop(kappa, F0, lambda f: 1.0 - loopmod.closed_loop(f, p), 10e3, 25e6)
    assert wrong > 5 * want
    assert np.allclose(res["one_minus_h"], loopmod.error_transfer(res["f"], p), rtol=1e-12, atol=0.0)


@pytest.mark.parametrize("name", ["nz_bias.txt", "nz_cpi.txt", "nz_cpp.txt", "nz_d2s.txt"])
def test_missing_or_short_noise_output_fails(tmp_path, name):
    for f in CASES.glob("nz_*.txt"):
        (tmp_path / f.name).write_text(f.read_text())
    (tmp_path / name).unlink()
    with pytest.raises(nz.NoiseError):
        nz.closed_loop_by_source(tmp_path, F0, LOOP, T_RESET, KAPPA2, F_FL, SLEW)
    # a record that stops below the band's top (1 MHz) fails rather than being held flat
    lines = (CASES / name).read_text().splitlines()
    keep = [lines[0]] + [ln for ln in lines[1:] if float(ln.split()[0]) <= 1e6]
    (tmp_path / name).write_text("\n".join(keep) + "\n")
    with pytest.raises(nz.NoiseError):
        nz.closed_loop_by_source(tmp_path, F0, LOOP, T_RESET, KAPPA2, F_FL, SLEW)
