"""benches/noise.py: rj's assembly from its parts (pump duty, the C1 and R_eff || C2 nodes, the steady runs'
sign of <h>, the d2s buffer's folded term, the root-sum-square) and the standalone entry's loop, against
known answers worked by hand. The loop's C1 and C2 are picked for round impedances:
C1 = 1 / (2 pi 1e9) F (159.2 pF): |Z_int| = 1 kOhm at 1 MHz; C2 = 1 / (2 pi 1.25e11) F (1.27 pF) with
R_eff = 5 kOhm: the pole 2 pi f R_eff C2 = 1 at 25 MHz, |Z_prop| = 5 kOhm / sqrt 2 there.
"""
import math

import numpy as np
import pytest

from benches import noise as nz

C1 = 1 / (2 * math.pi * 1e9)
C2 = 1 / (2 * math.pi * 1.25e11)
LOOP = dict(K_V=-5e9, K_VP=-2.5e9, N=20, f_ref=50e6, I1=1.6e-6, I2=19e-6, C1=C1, C2=C2, R_eff=5e3, T_d=10e-9)
F = np.array([1e6, 25e6])
T_RESET = 200e-12                  # duty 200 ps x 50 MHz = 0.01


def approx(expected, rel=1e-9, **kw):
    """pytest.approx with no absolute floor (its default 1e-12 would pass any picosecond or smaller figure)."""
    kw.setdefault("abs", 0.0)
    return pytest.approx(expected, rel=rel, **kw)


def by_source(loop=LOOP, t_reset=T_RESET, s_d2s=None):
    s_d2s = np.array([3e-17, 4e-17]) if s_d2s is None else s_d2s
    return nz.phase_noise_by_source(F, 1e9, loop, t_reset, 4e-16, 1e-9, np.full(2, 1e-20), np.full(2, 1e-24),
                                    np.full(2, 4e-24), s_d2s)


def test_filter_impedances_known_numbers():
    z_int, z_prop = nz.filter_impedances(F, LOOP)
    assert abs(z_int[0]) == approx(1000.0, rel=1e-12)              # C1 on vctrl at 1 MHz
    assert abs(z_int[1]) == approx(40.0, rel=1e-12)                # falls as 1/f
    assert np.angle(z_int[0], deg=True) == approx(-90.0)
    assert abs(z_prop[1]) == approx(5e3 / math.sqrt(2), rel=1e-12)  # R_eff || C2 at its pole
    assert np.angle(z_prop[1], deg=True) == approx(-45.0)
    assert abs(z_prop[0]) == approx(5e3 / math.sqrt(1 + 0.04 ** 2), rel=1e-12)


def test_pump_terms_known_numbers():
    """S = K^2 |Z|^2 duty S_i / f^2: integral at 1 MHz 25e18 x 1e6 x 0.01 x 1e-24 / 1e12 = 2.5e-13;
    proportional at 25 MHz 6.25e18 x 1.25e7 x 0.01 x 4e-24 / 6.25e14 = 5e-15."""
    s = by_source()
    assert s["integral pump"][0] == approx(2.5e-13, rel=1e-9)
    assert s["proportional pump"][1] == approx(5e-15, rel=1e-9)
    # the proportional path takes K_VP; without it, K_V (four times the power here)
    s_kv = by_source(loop={k: v for k, v in LOOP.items() if k != "K_VP"})
    assert s_kv["proportional pump"][1] == approx(2e-14, rel=1e-9)
    assert s_kv["integral pump"][0] == approx(2.5e-13, rel=1e-9)


def test_pump_duty_is_reset_times_f_ref():
    """Twice the reset pulse doubles both pumps' terms and leaves every other source alone."""
    s1, s2 = by_source(), by_source(t_reset=2 * T_RESET)
    for k in ("integral pump", "proportional pump"):
        assert s2[k] == approx(2 * s1[k], rel=1e-12)
    for k in ("ring thermal", "ring flicker", "bias", "d2s buffer"):
        assert s2[k] == approx(s1[k], rel=1e-12)
    with pytest.raises(ValueError):
        by_source(t_reset=200.0)                       # ps given as s: a duty above 1


def test_other_sources_known_numbers_and_order():
    """Ring white 2 f0^2 kappa^2 / f^2 = 8e-10, flicker f0^2 F / f^3 = 1e-9, bias f0^2 S_x' / f^2 = 1e-14
    (f0 1 GHz, f 1 MHz); the d2s term is the one given."""
    s = by_source()
    assert list(s) == ["ring thermal", "ring flicker", "bias", "integral pump", "proportional pump", "d2s buffer"]
    assert s["ring thermal"][0] == approx(8e-10, rel=1e-12)
    assert s["ring flicker"][0] == approx(1e-9, rel=1e-12)
    assert s["bias"][0] == approx(1e-14, rel=1e-12)
    assert s["d2s buffer"] == approx([3e-17, 4e-17], rel=1e-12)


def test_steady_sensitivity_sign_and_scale():
    """dF/F = -<h> I: +10 uA into a node takes 1 GHz to 0.98 GHz, -10 uA to 1.02 GHz: <h> = +2000 s/C
    (charge into the node delays the edges); the runs the other way round give -2000 s/C."""
    assert nz.steady_sensitivity(0.98e9, 1.02e9, 1e9, 10e-6) == approx(2000.0, rel=1e-9)
    assert nz.steady_sensitivity(1.02e9, 0.98e9, 1e9, 10e-6) == approx(-2000.0, rel=1e-9)
    assert nz.steady_sensitivity(0.99e9, 1.01e9, 1e9, 10e-6) == approx(1000.0, rel=1e-9)
    assert nz.steady_sensitivity(1e9, 1e9, 1e9, 10e-6) == 0.0


@pytest.mark.parametrize("args", [(float("nan"), 1.02e9, 1e9, 1e-5), (0.98e9, 1.02e9, 0.0, 1e-5),
                                  (0.98e9, 1.02e9, 1e9, 0.0), (0.98e9, None, 1e9, 1e-5), (-1.0, 1e9, 1e9, 1e-5)])
def test_steady_sensitivity_garbled_fails(args):
    with pytest.raises(ValueError):
        nz.steady_sensitivity(*args)


def test_rj_is_root_sum_square_of_sources():
    """Flat S_phi 1e-12 and 3e-12 rad^2/Hz over 1 MHz with |1 - H| = 1: 1e-6 and 3e-6 rad^2, so
    sigma = 1 mrad and sqrt(3) mrad over 2 pi f0, rj = 2 mrad over 2 pi f0 (a plain sum would be 2.73)."""
    f = np.linspace(1e4, 1.01e6, 101)
    sigma, rj = nz.rj_by_source(f, {"a": np.full(101, 1e-12), "b": np.full(101, 3e-12)}, np.ones(101), 1e9)
    unit = 1e-3 / (2 * math.pi * 1e9)
    assert sigma["a"] == approx(unit, rel=1e-9)
    assert sigma["b"] == approx(math.sqrt(3) * unit, rel=1e-9)
    assert rj == approx(2 * unit, rel=1e-9)
    with pytest.raises(ValueError):
        nz.rj_by_source(f, {}, np.ones(101), 1e9)
    with pytest.raises(ValueError):
        nz.rj_by_source(f, {"a": np.full(100, 1e-12)}, np.ones(101), 1e9)


def test_d2s_folded_term():
    """White 10 nV/rtHz at the first stage over 1 kHz-10 GHz, gain 5, slew 2 V/ns: v_rms^2 = 4e-8 V^2 at the
    input, folded by the once-a-cycle sampling into 0..f0/2 as 2 v_rms^2 / f0 = 8e-17 V^2/Hz at f0 = 1 GHz,
    20 times the input density 4e-18 V^2/Hz; the folded term goes as f0 (x (2 pi f0)^2 / f0), the input
    term as f0^2."""
    fz = np.logspace(3, 10, 71)
    on = np.full(fz.size, 10e-9)
    v2 = (10e-9) ** 2 * (1e10 - 1e3) / 25.0
    k = lambda f0: (2 * math.pi * f0) ** 2 / (2e9) ** 2
    for f0 in (1e9, 2e9):
        s, _ = nz.d2s_phase_noise(np.array([1e6]), f0, fz, on, on / 5.0, 2e9)
        folded = s[0] - k(f0) * 4e-18
        assert folded == approx(k(f0) * 2 * v2 / f0, rel=1e-9)
    assert 2 * v2 / 1e9 == approx(8e-17, rel=1e-6)


def test_standalone_loop_from_arguments(monkeypatch, tmp_path):
    """The standalone entry's loop: K_VP = K_V x ratio, the pumps' currents code x unit, the PFD's sampling
    delay half a reference period (10 ns at 50 MHz, 20 ns at 25 MHz) unless given."""
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(k, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    seen = []

    class Stop(Exception):
        pass

    def fake(header, netlist, workdir, band, vctrl, loop, f0, **kw):
        seen.append((loop, kw))
        raise Stop
    monkeypatch.setattr(nz, "rj_estimate", fake)
    args = ["--band", "2", "--vctrl", "0.5", "--kv=-5e9", "--kvp-ratio", "0.64", "--iunit", "0.39e-6",
            "--reff", "5e3", "--icode", "4", "--pcode", "48", "--t-reset", "165e-12", "--c1", "160e-12",
            "--c2", "0.6e-12"]
    for extra, t_d in (([], 10e-9), (["--f-ref", "25e6"], 20e-9), (["--td", "5e-9"], 5e-9)):
        with pytest.raises(Stop):
            nz.main(args + extra)
        loop, kw = seen[-1]
        assert loop["T_d"] == approx(t_d, rel=1e-12)
    assert loop["K_VP"] == approx(-3.2e9, rel=1e-12)
    assert loop["I1"] == approx(4 * 0.39e-6, rel=1e-12) and loop["I2"] == approx(48 * 0.39e-6, rel=1e-12)
    assert (loop["C1"], loop["C2"]) == (160e-12, 0.6e-12)
    assert kw["t_reset"] == 165e-12 and (kw["icode"], kw["pcode"]) == (4, 48)
