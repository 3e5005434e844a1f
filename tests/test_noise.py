"""benches/noise.py: the random-jitter estimate's measurement code against known answers.

Known answers typed in from McNeill, "Jitter in Ring Oscillators" (IEEE JSSC 1997): eq. (3),
sigma_x = kappa sqrt(1 / (4 pi f_L)) for a first-order loop; Table II, kappa = 2.73e-8 sqrt(s) at
f_L = 330 kHz gives 13.4 ps rms. The rest are closed forms or synthetic records built here.
"""
import math

import numpy as np
import pytest

from benches import noise as nz
from model import budget

T = 1.0e-9
Q = 1.0e-15


def h_true(x):
    """A made-up sensitivity with a non-zero mean (s/C)."""
    return 1500.0 * np.sin(2 * np.pi * x) - 700.0 * np.cos(4 * np.pi * x) + 250.0


def synthetic_kicks(n_kicks=12, spacing=6, settle=(0.3e-12, -0.1e-12), t0=20.3e-9):
    """Reference edges every T; the kicked record shifted after each kick by h(x) q, with a decaying
    settling error on the first two edges after the kick (which the fit must leave out)."""
    n_edges = 30 + n_kicks * spacing + 10
    ref = t0 + T * np.arange(n_edges)
    kicks = ref[25] + T * (np.arange(n_kicks) * spacing + (np.arange(n_kicks) + 0.5) / n_kicks)
    x = np.mod((kicks - t0) / T, 1.0)
    kicked = ref.copy()
    for k, tk in enumerate(kicks):
        after = np.flatnonzero(ref > tk)
        kicked[after] += h_true(x[k]) * Q
        for j, err in enumerate(settle):
            # settling error that belongs to this kick alone (gone by the third edge)
            kicked[after[j]] += err
    return kicked, ref, kicks, x


def test_isf_of_synthetic_record():
    kicked, ref, kicks, x = synthetic_kicks()
    xs, h = nz.isf_from_kicks(kicked, ref, kicks, Q, skip=3)
    assert xs == pytest.approx(x, abs=1e-9)
    assert h == pytest.approx(h_true(x), rel=1e-6, abs=1e-3)


def test_isf_sign_and_scale():
    """Swapping kicked and reference flips the sign; a charge twice as large halves h."""
    kicked, ref, kicks, x = synthetic_kicks()
    _, h = nz.isf_from_kicks(kicked, ref, kicks, Q)
    _, h_sw = nz.isf_from_kicks(ref, kicked, kicks, Q)
    _, h_2q = nz.isf_from_kicks(kicked, ref, kicks, 2 * Q)
    assert h_sw == pytest.approx(-h, rel=1e-9)
    assert h_2q == pytest.approx(h / 2, rel=1e-9)
    # a positive delay gives a positive h
    assert np.sign(h[np.argmax(h_true(x))]) > 0


def test_isf_settling_left_in_is_wrong():
    """With skip = 0 the settling error enters the offsets: the fit must differ from the truth."""
    kicked, ref, kicks, x = synthetic_kicks()
    _, h0 = nz.isf_from_kicks(kicked, ref, kicks, Q, skip=0)
    assert np.max(np.abs(h0 - h_true(x))) > 10.0


@pytest.mark.parametrize("garble", ["nan", "missing_edge", "short_segment", "zero_q", "kick_after_end"])
def test_isf_garbled_input_fails(garble):
    kicked, ref, kicks, _ = synthetic_kicks()
    q = Q
    if garble == "nan":
        kicked[40] = np.nan
    elif garble == "missing_edge":
        kicked = np.delete(kicked, 60)
    elif garble == "short_segment":
        kicks = np.append(kicks, kicks[-1] + 0.5 * T)
    elif garble == "zero_q":
        q = 0.0
    elif garble == "kick_after_end":
        kicks = np.append(kicks, ref[-1] + T)
    with pytest.raises(ValueError):
        nz.isf_from_kicks(kicked, ref, kicks, q)


def test_kappa_white_known_answer_and_monte_carlo():
    """kappa^2 = copies <h^2 B> / 2; a random walk of white current noise through a constant h agrees."""
    h0, b0 = 2000.0, 4e-23
    k = nz.kappa_white(np.full(8, h0), np.full(8, b0), copies=1)
    assert k == pytest.approx(math.sqrt(h0 * h0 * b0 / 2), rel=1e-12)
    assert nz.kappa_white(np.full(8, h0), np.full(8, b0), copies=3) == pytest.approx(k * math.sqrt(3))
    # Monte Carlo: one-sided density b0 sampled at dt has variance b0 / (2 dt) a sample
    rng = np.random.default_rng(7)
    dt, n, runs = 1e-10, 2000, 4000
    i = rng.normal(0.0, math.sqrt(b0 / (2 * dt)), size=(runs, n))
    x = h0 * i.sum(axis=1) * dt
    kappa_mc = float(np.std(x)) / math.sqrt(n * dt)
    assert kappa_mc == pytest.approx(k, rel=0.05)


def test_flicker_coefficient_known_answers():
    x = (np.arange(64) + 0.5) / 64
    a0 = 1e-15
    # constant h: F = copies h^2 A
    assert nz.flicker_coefficient(np.full(64, 300.0), np.full(64, a0), copies=3) == pytest.approx(3 * 300.0**2 * a0)
    # zero-mean h with constant A: no upconversion
    assert nz.flicker_coefficient(1000 * np.sin(2 * np.pi * x), np.full(64, a0)) < 1e-6 * 3 * 1000**2 * a0
    # h = sin, sqrt(A) = sqrt(a0) (1 + sin): <h sqrt(A)> = 1000 sqrt(a0) / 2
    got = nz.flicker_coefficient(1000 * np.sin(2 * np.pi * x), a0 * (1 + np.sin(2 * np.pi * x)) ** 2, copies=1)
    assert got == pytest.approx((500.0 * math.sqrt(a0)) ** 2, rel=1e-3)


def test_closed_loop_of_known_kappa_returns_mcneill_eq3():
    f_l, f0, kappa = 330e3, 622e6, 2.73e-8
    f = np.logspace(-1, 13, 20000)
    one_minus_h = 1.0 - budget.h_first_order(f_l)(f)
    sigma = nz.closed_loop_jitter(f, nz.s_phi_white(f, f0, kappa), one_minus_h, f0)
    assert sigma == pytest.approx(kappa * math.sqrt(1 / (4 * math.pi * f_l)), rel=0.01)
    assert sigma * 1e12 == pytest.approx(13.4, abs=0.1)          # McNeill Table II
    # a white source's equivalent kappa is its own kappa
    assert nz.kappa_equivalent(sigma, f, one_minus_h, f0) == pytest.approx(kappa, rel=1e-9)


def test_closed_loop_band_limited_closed_form():
    """int_{f1}^{f2} 2 f0^2 k^2 / (f^2 + fL^2) df = 2 f0^2 k^2 / fL [atan(f2/fL) - atan(f1/fL)]."""
    f_l, f0, kappa, f1, f2 = 1e6, 1e9, 2e-8, 10e3, 25e6
    f = np.logspace(math.log10(f1), math.log10(f2), 4000)
    got = nz.closed_loop_jitter(f, nz.s_phi_white(f, f0, kappa), 1.0 - budget.h_first_order(f_l)(f), f0)
    rad2 = 2 * f0**2 * kappa**2 / f_l * (math.atan(f2 / f_l) - math.atan(f1 / f_l))
    assert got == pytest.approx(math.sqrt(rad2) / (2 * math.pi * f0), rel=1e-3)


def test_pump_and_xdot_phase_noise_known_numbers():
    f = np.array([1e6])
    assert nz.s_phi_pump(f, -1e9, 1e3, 0.01, 1e-24)[0] == pytest.approx(1e-14, rel=1e-12, abs=0)
    assert nz.s_phi_from_xdot(f, 1e9, 1e-14)[0] == pytest.approx(1e-8, rel=1e-12)
    assert nz.s_phi_flicker(f, 1e9, 1e-9)[0] == pytest.approx(1e-9, rel=1e-12)
    with pytest.raises(ValueError):
        nz.s_phi_pump(f, -1e9, 1e3, 1.5, 1e-24)      # duty above 1: t_reset in the wrong unit


def test_density_fit():
    a, b = 2e-15, 3e-23
    s = lambda f: a / f + b
    assert nz.density_fit(s(1e4), 1e4, s(1e9), 1e9) == pytest.approx((a, b), rel=1e-9)
    # a rising density keeps the larger point as white, no flicker
    assert nz.density_fit(1e-24, 1e4, 2e-24, 1e9) == (0.0, 2e-24)
    with pytest.raises(ValueError):
        nz.density_fit(s(1e9), 1e9, s(1e4), 1e4)      # frequencies swapped
    with pytest.raises(ValueError):
        nz.density_fit(float("nan"), 1e4, 1e-23, 1e9)


def test_corner_1f3():
    kappa, F = 2e-8, 8e-10
    fc = nz.corner_1f3(kappa**2, F)
    assert nz.s_phi_white(fc, 1e9, kappa) == pytest.approx(nz.s_phi_flicker(fc, 1e9, F), rel=1e-12)


def test_bias_gains_known_answer():
    """F = F0 + kn dvbn + kp dvbp + c dvbp^2: the central differences drop the curvature c."""
    kn, kp, c = 6e9, -2.5e9, 7e10
    base = (1.0e9, 0.50, 0.51)
    mv = lambda dn, dp: (base[0] + kn * dn + kp * dp + c * dp * dp, base[1] + dn, base[2] + dp)
    got = nz.bias_gains(mv(0.0, 9e-3), mv(0.0, -9e-3), mv(-3.5e-3, 5e-3), mv(3.5e-3, -5e-3))
    assert got == pytest.approx((kn, kp), rel=1e-9)
    # plus and minus swapped in a pair flip both differences: the gains are unchanged
    bad = nz.bias_gains(mv(0.0, -9e-3), mv(0.0, 9e-3), mv(-3.5e-3, 5e-3), mv(3.5e-3, -5e-3))
    assert bad == pytest.approx((kn, kp), rel=1e-9)          # a pair's sign cancels in dF / dv
    one_sided = nz.bias_gains(mv(0.0, 9e-3), base, mv(-3.5e-3, 5e-3), base)
    assert abs(one_sided[1] - kp) > 0.2 * abs(kp)             # a one-sided probe carries the curvature
    with pytest.raises(nz.NoiseError):
        nz.bias_gains(mv(1e-3, 2e-3), base, mv(2e-3, 4e-3), base)     # both probes move alike


NETLIST = """* cells
.subckt cp up up_b dn dn_b code5 code4 code3 code2 code1 code0 vbn vbp en out vdd vss
.ends cp
.subckt d2s inp inn vbn clk
+ vdd vss
.ends d2s
"""


def test_netlist_ports_and_codes():
    assert nz.subckt_ports(NETLIST, "d2s") == ["inp", "inn", "vbn", "clk", "vdd", "vss"]
    codes = nz.code_nets(NETLIST, "i", 48)
    assert codes == {"code5": "hi", "code4": "hi", "code3": "0", "code2": "0", "code1": "0", "code0": "0"}
    with pytest.raises(nz.NoiseError):
        nz.code_nets(NETLIST, "i", 64)
    with pytest.raises(nz.NoiseError):
        nz.instance("x1", "d2s", NETLIST, {"inp": "a", "inn": "b", "clk": "c", "vdd": "vdd", "vss": "0"})
    with pytest.raises(nz.NoiseError):
        nz.subckt_ports(NETLIST, "bias")


def test_read_columns_refuses_garbled(tmp_path):
    p = tmp_path / "nz.txt"
    with pytest.raises(nz.NoiseError):
        nz.read_columns(p, "frequency")                      # missing
    p.write_text("frequency onoise_spectrum\n1e3 1e-9\n1e4 abc\n")
    with pytest.raises(nz.NoiseError):
        nz.read_columns(p, "frequency")                      # non-numeric
    p.write_text("time v(a)\n0 1\n1 2\n")
    with pytest.raises(nz.NoiseError):
        nz.read_columns(p, "frequency")                      # wrong record
    p.write_text("frequency onoise_spectrum\n1e3 1e-9\n1e4 1e-10\n")
    assert nz.read_columns(p, "frequency")["onoise_spectrum"][1] == 1e-10


LOOP = dict(K_V=-5e9, K_VP=-3.2e9, N=20, f_ref=50e6, I1=1.6e-6, I2=19e-6, C1=66e-12, C2=1.4e-12,
            R_eff=6e3, T_d=10e-9)


@pytest.mark.parametrize("bad", [dict(t_reset=165.0), dict(t_reset=0.0), dict(band=9)])
def test_rj_estimate_refuses_bad_input_before_running(tmp_path, bad):
    hdr = tmp_path / "h.spice"
    hdr.write_text("* header\n")
    args = dict(band=2, t_reset=165e-12)
    args.update(bad)
    with pytest.raises(nz.NoiseError):
        nz.rj_estimate(str(hdr), str(hdr), tmp_path, args["band"], 0.5, LOOP, icode=4, pcode=48,
                       t_reset=args["t_reset"], vdd=1.2)


def test_rj_estimate_missing_file_fails(tmp_path):
    with pytest.raises(nz.NoiseError):
        nz.rj_estimate(str(tmp_path / "none.spice"), str(tmp_path / "none.spice"), tmp_path, 2, 0.5, LOOP,
                       icode=4, pcode=48, t_reset=165e-12, vdd=1.2)


def test_rj_estimate_refuses_positive_feedback_loop(tmp_path):
    hdr = tmp_path / "h.spice"
    hdr.write_text("* header\n")
    with pytest.raises(ValueError):
        nz.rj_estimate(str(hdr), str(hdr), tmp_path, 2, 0.5, {**LOOP, "K_V": 5e9, "K_VP": 3.2e9},
                       icode=4, pcode=48, t_reset=165e-12, vdd=1.2)


def test_flicker_through_gain_known_answer():
    """Gate-referred flicker 1e-11 V^2 (x 1/f) at 1 GHz/V of one device, three copies: F = 3e-11."""
    gm = np.array([1e-3, 2e-3, 2e-3, 1e-6])          # the last point is off and left out
    a = 1e-11 * gm ** 2
    a[-1] = 1.0                                        # whatever an off point reads, it is not used
    assert nz.flicker_through_gain(1e9, 1e9, a, gm) == pytest.approx(3e-11, rel=1e-12)
    # a device with twice the gain gives four times F; the gain's sign does not matter
    assert nz.flicker_through_gain(-2e9, 1e9, a, gm) == pytest.approx(12e-11, rel=1e-12)
    with pytest.raises(ValueError):
        nz.flicker_through_gain(1e9, 1e9, a, np.zeros(4))


CELL = """.subckt delay_cell inp inn vbn vbp outp outn vdd vss
XM1 outn inp tail vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1 as=3.18p
XM3 tail vbn vss vss sg13_lv_nmos w=24u l=0.26u ng=8 m=1
XM5 outn vbp vdd vdd sg13_lv_pmos w=12u l=0.26u ng=4 m=1
XC1 outn vss cparasitic C=1f
.ends delay_cell
"""


def test_stage_devices_and_fixture(tmp_path):
    devs = nz.stage_devices(CELL)
    assert [d[:5] for d in devs] == [("M1", "outn", "inp", "tail", "vss"), ("M3", "tail", "vbn", "vss", "vss"),
                                    ("M5", "outn", "vbp", "vdd", "vdd")]
    assert "as=3.18p" in devs[0][6]
    pt = dict(inp=0.9, inn=0.6, outp=1.0, outn=0.7, tail=0.2, vbn=0.5, vbp=0.5, vdd=1.2, vss=0.0)
    deck = nz.fixture_deck("h.spice", "n.spice", 1.2, devs, [pt, pt])
    # one meter and one noise run per device and point, its input at that device's gate source
    assert deck.count("noise v(o_m3_1) vg_m3_1 ") == 1
    assert "vg_m5_0 g_m5_0 0 dc 0.500000 ac 1" in deck
    assert "vd_m1_1 dd_m1_1 0 dc 0.700000" in deck
    with pytest.raises(nz.NoiseError):
        nz.stage_devices(".subckt delay_cell a b\nXC1 a b cparasitic C=1f\n.ends delay_cell\n")


def test_saved_result_plots_and_garbled_fails(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("plot_phase_noise", "scripts/plot_phase_noise.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    f = np.logspace(4, math.log10(25e6), 50)
    one_minus_h = 1.0 - budget.h_first_order(1e6)(f)
    s = {"ring thermal": nz.s_phi_white(f, 1e9, 2e-8), "ring flicker": nz.s_phi_flicker(f, 1e9, 1e-9)}
    res = {"f_hz": f, "s_phi": s, "s_phi_closed": {k: v * np.abs(one_minus_h) ** 2 for k, v in s.items()},
           "sigma_ps": {k: 1e12 * nz.closed_loop_jitter(f, v, one_minus_h, 1e9) for k, v in s.items()},
           "rj_ps": 1.0, "f0": 1e9}
    nz.save_result(res, tmp_path / "r.npz", "tt", "test record")
    plot.main(["plot", str(tmp_path / "r.npz"), str(tmp_path / "r.png")])
    assert (tmp_path / "r.png").stat().st_size > 1000
    np.savez(tmp_path / "bad.npz", f_hz=f)
    with pytest.raises(SystemExit):
        plot.main(["plot", str(tmp_path / "bad.npz"), str(tmp_path / "bad.png")])
    with pytest.raises(SystemExit):
        plot.main(["plot", str(tmp_path / "none.npz"), str(tmp_path / "none.png")])


def test_standalone_outside_signoff_fails_clearly():
    import os
    import subprocess
    import sys
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    args = ["--band", "2", "--vctrl", "0.5", "--kv=-5e9", "--kvp-ratio", "0.64", "--iunit", "0.39e-6",
            "--reff", "5e3", "--icode", "4", "--pcode", "48", "--t-reset", "165e-12", "--c1", "160e-12",
            "--c2", "0.6e-12"]
    r = subprocess.run([sys.executable, "benches/noise.py"] + args, env=env, capture_output=True, text=True,
                       timeout=60)
    assert r.returncode == 1 and "SIGNOFF_HEADER is not set" in r.stderr
    r = subprocess.run([sys.executable, "benches/noise.py", "--band", "2"], env=env, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode != 0


def test_d2s_phase_noise_known_answer():
    """White 10 nV/rtHz at the first stage's output over 1 kHz-10 GHz, gain 5, slew 2 V/ns, f0 1 GHz:
    v_rms = 10n sqrt(1e10) / 5 = 0.2 mV, an edge 0.1 ps; S_phi = (2 pi f0)^2 (4e-18 + 2 (2e-4)^2 / f0) / 4e18."""
    fz = np.logspace(3, 10, 71)
    on = np.full(fz.size, 10e-9)
    s, sigma = nz.d2s_phase_noise(np.array([1e6]), 1e9, fz, on, on / 5.0, 2e9)
    v2 = (10e-9) ** 2 * (1e10 - 1e3) / 25.0
    assert sigma == pytest.approx(math.sqrt(v2) / 2e9, rel=1e-9, abs=0)
    assert sigma == pytest.approx(0.1e-12, rel=1e-3, abs=0)
    assert s[0] == pytest.approx((2 * math.pi * 1e9) ** 2 * (4e-18 + 2 * v2 / 1e9) / 4e18, rel=1e-9, abs=0)
    # twice the slew halves the edge jitter
    assert nz.d2s_phase_noise(np.array([1e6]), 1e9, fz, on, on / 5.0, 4e9)[1] == pytest.approx(sigma / 2, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        nz.d2s_phase_noise(np.array([1e6]), 1e9, fz[::-1], on, on / 5.0, 2e9)
    with pytest.raises(ValueError):
        nz.d2s_phase_noise(np.array([1e6]), 1e9, fz, on, on / 5.0, -2e9)


def test_d2s_first_stage():
    text = """.subckt d2s inp inn vbn clk vdd vss
XM1 nd inp tail vss sg13_lv_nmos w=2u l=0.13u
XM2 a inn tail vss sg13_lv_nmos w=2u l=0.13u
.ends d2s
"""
    assert nz.d2s_first_stage(text) == "a"
    with pytest.raises(nz.NoiseError):
        nz.d2s_first_stage(text.replace(" inn tail", " inx tail"))
