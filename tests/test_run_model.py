"""Tests of model/run_model.py and the model it runs (model/pll_model.sv, Icarus Verilog).

Known answers: a ring table of one straight line in ln F (two points a band) runs free at F(vctrl) / N;
a step response corrects in the direction of its error, for a lag and a lead; the pump code generator's
table for a known input. Bad inputs (a missing file, a garbled line, a missing item, points out of
order) must fail. Without iverilog these tests fail: a check that can't run is not a pass.
"""
from pathlib import Path
import math
import os

import pytest

from model import run_model
from scripts import gen_pump_code

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TT = os.path.join(ROOT, "tests", "cases", "band_table_tt_m40.txt")

# the scalar part of a model parameter file, shared by the model tests (written for them)
BASE = (Path(__file__).resolve().parent / "cases" / "model_params_base.txt").read_text()


def line_table(tmp_path, f_lo=1.5e9, f_hi=0.5e9, extra="", drop=None, ring_override=None):
    """Every band the same straight line in ln F from (0.40 V, f_lo) to (0.70 V, f_hi)."""
    text = BASE + extra
    if drop:
        text = "\n".join(l for l in text.splitlines() if not l.startswith(drop)) + "\n"
    rings = ring_override if ring_override is not None else "".join(
        f"ring {b} 0.40 {f_lo:g}\nring {b} 0.70 {f_hi:g}\n" for b in range(8))
    p = tmp_path / "params.txt"
    p.write_text(text + rings)
    return str(p)


def test_free_run_equals_f_over_n(tmp_path):
    params = line_table(tmp_path)
    v = 0.55
    f = math.exp(math.log(1.5e9) + (v - 0.40) * (math.log(0.5e9) - math.log(1.5e9)) / 0.30)   # 0.866 GHz
    for m in (6, 10):
        fb = run_model.free_run_fb_hz(params, band=3, m=m, vctrl=v, workdir=str(tmp_path / f"w{m}"))
        assert abs(fb / (f / (2 * m)) - 1.0) < 1e-3, (m, fb, f / (2 * m))


def test_free_run_follows_vctrl_down(tmp_path):
    # frequency falls as vctrl rises (K_V < 0): a swapped sign would fail
    params = line_table(tmp_path)
    lo = run_model.free_run_fb_hz(params, 3, 10, 0.45, str(tmp_path / "a"))
    hi = run_model.free_run_fb_hz(params, 3, 10, 0.65, str(tmp_path / "b"))
    assert lo > 1.5 * hi


def _lock_vctrl(f_target, f_lo=1.5e9, f_hi=0.5e9):
    return 0.40 + 0.30 * math.log(f_target / f_lo) / math.log(f_hi / f_lo)


@pytest.mark.parametrize("err_s", [1e-9, -1e-9])
def test_step_response_corrects_its_error(tmp_path, err_s):
    params = line_table(tmp_path)
    start = {"band": 3, "icode": 8, "pcode": 48, "m": 10, "vctrl0": _lock_vctrl(1.0e9),
             "phase_err_s": err_s, "t_run_s": 3e-6}
    t_ref, e = run_model.step_response(params, start, str(tmp_path / "w"))
    assert len(t_ref) == len(e) > 100
    assert abs(e[0] - err_s) < 30e-12          # the first edge where it was set
    assert abs(e[5]) < 0.7 * abs(err_s)        # corrected within five cycles, in the right direction
    assert math.copysign(1, e[5]) == math.copysign(1, err_s) or abs(e[5]) < 0.2e-9
    assert abs(e[-1]) < 20e-12                 # settled (a noiseless model: no jitter figure)
    # Known answer for the first cycle: the proportional pump's charge through R_eff moves the ring's phase
    # by g = |K_VP| I2 R_eff T_ref / N of the error (the integral path adds ~1e-5 of it, and C2's pole,
    # tau2 = 7 ns, leaves ~7% of the area for the next cycle), so e1 / e0 ~ 1 - g.
    f = 1.0e9
    kv = f * math.log(0.5e9 / 1.5e9) / 0.30                  # dF/dvctrl of the straight line at 1 GHz
    g = abs(0.64 * kv) * (48 * 0.3e-6) * 5900 * 20e-9 / 20   # = 0.199
    assert abs(e[1] / e[0] - (1.0 - g)) < 0.03, (e[1] / e[0], 1.0 - g)


def test_cold_start_tt(tmp_path):
    # known good: the present drawn vco's tt -40 C table (C1 48 pF) at N = 20; the flag comes after the
    # preset (1.44 us), the search, the acquire slot (34 cycles, 0.68 us) and two windows, with the slow mode
    # settled: edge error well inside 150 ps (bench logic: 10.637 us, band 1, -2.5 ps)
    tt2 = os.path.join(ROOT, "tests", "cases", "band_table_drawn2_tt_m40.txt")
    r = run_model.cold_start(tt2, 10, str(tmp_path / "w"))
    assert 10.0 < r["cold_start_us"] < 11.5
    assert r["band"] == 1
    assert abs(r["edge_error_ps"]) < 50.0
    assert run_model.cold_start_us(tt2, 10, str(tmp_path / "w10")) == r["cold_start_us"]
    assert run_model.cold_start_us(tt2, 6, str(tmp_path / "w6")) < 15.0


def test_cold_start_steep_ring_no_false_assertion(tmp_path):
    # the drawn ring at slow 125 C, N = 12 (band 1 near the preset, K_VP x I2 R_eff over F): a down pulse's
    # proportional current, extrapolated past the interval's end, drove the linear f below zero and the
    # model's "fb edge predicted" assertion failed at every cycle; the edge is now sought inside the interval
    # (that table's loop has C1 160 pF, three times the acquire slot's: its edge error at the flag is not judged
    # here; the run ending without the assertion, in band 1, is)
    drawn = os.path.join(ROOT, "tests", "cases", "band_table_drawn_slow_125.txt")
    r = run_model.cold_start(drawn, 6, str(tmp_path / "w"))
    assert r["band"] == 1


def test_cold_start_unsettled_flag_raises(tmp_path):
    # known bad: C1 four times larger (48 -> 190 pF on the present drawn vco's tt -40 C table) makes the slow
    # mode four times slower (tau = kvp C1 R_eff pcode / icode) than the acquire slot is sized for; at N = 20 the
    # flag comes with the edge error still ~+0.27 ns: cold_start reports it and cold_start_us refuses the figure
    tt2 = os.path.join(ROOT, "tests", "cases", "band_table_drawn2_tt_m40.txt")
    text = open(tt2).read().replace("c1 4.804723e-11", "c1 1.9e-10")
    assert "c1 1.9e-10" in text
    params = tmp_path / "slow_mode.txt"
    params.write_text(text)
    r = run_model.cold_start(str(params), 10, str(tmp_path / "a"))
    assert r["edge_error_ps"] > 200.0
    with pytest.raises(RuntimeError, match="edge error at the lock flag"):
        run_model.cold_start_us(str(params), 10, str(tmp_path / "b"))


@pytest.mark.parametrize("e_ps, ok", [(149.0, True), (-149.0, True), (151.0, False), (-151.0, False),
                                      (0.0, True), (float("nan"), False), (1e9, False), (None, False)])
def test_edge_error_bound_both_signs(e_ps, ok):
    r = {"cold_start_us": 15.8, "edge_error_ps": e_ps, "band": 0, "icode": 14}
    if ok:
        assert run_model.check_edge_error(r, 10) == 15.8
    else:
        with pytest.raises(RuntimeError):
            run_model.check_edge_error(r, 10)


def test_cold_start_no_fit_raises(tmp_path):
    params = line_table(tmp_path, f_lo=0.2e9, f_hi=0.1e9)   # every band far below 0.6 GHz
    with pytest.raises(RuntimeError):
        run_model.cold_start(params, 10, str(tmp_path / "w"))


def _step(tmp_path, params):
    return run_model.step_response(params, {"band": 3, "icode": 8, "pcode": 48, "m": 10, "vctrl0": 0.51,
                                            "phase_err_s": 1e-9, "t_run_s": 0.2e-6}, str(tmp_path / "w"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        _step(tmp_path, str(tmp_path / "nothing.txt"))


@pytest.mark.parametrize("extra", ["c1 abc\n", "f_ref 50e6 7\n", "c1 66e-12\n", "bogus 1\n", "window 0.7 0.4\n",
                                   "vdd 1.2.3\n", "ring 3 0.5\n", "iunit 0.5 1e-7 1e-7x\n", "ring 9 0.5 1e9\n"])
def test_garbled_or_repeated_line_fails(tmp_path, extra):
    params = line_table(tmp_path, extra=extra)
    with pytest.raises(RuntimeError):
        _step(tmp_path, params)


@pytest.mark.parametrize("drop", ["c2", "t_reset", "window", "iunit", "reff"])
def test_missing_item_fails(tmp_path, drop):
    params = line_table(tmp_path, drop=drop)
    with pytest.raises(RuntimeError):
        _step(tmp_path, params)


def test_ring_points_out_of_order_fail(tmp_path):
    rings = "".join(f"ring {b} 0.70 0.5e9\nring {b} 0.40 1.5e9\n" for b in range(8))
    with pytest.raises(RuntimeError):
        _step(tmp_path, line_table(tmp_path, ring_override=rings))


def test_band_with_one_point_fails(tmp_path):
    rings = "".join(f"ring {b} 0.40 1.5e9\nring {b} 0.70 0.5e9\n" for b in range(7)) + "ring 7 0.40 1.5e9\n"
    with pytest.raises(RuntimeError):
        _step(tmp_path, line_table(tmp_path, ring_override=rings))


def test_edge_errors_pairs_nearest():
    ref = [0.0, 20e-9, 40e-9]
    fb = [1e-9, 19.5e-9, 41e-9]
    e = run_model.edge_errors(ref, fb)
    assert e == pytest.approx([1e-9, -0.5e-9, 1e-9])
    with pytest.raises(RuntimeError):
        run_model.edge_errors(ref, [])


def test_pump_code_known_answer():
    table, clamped = gen_pump_code.icode_table(gen_pump_code.DEFAULT_RATIOS, 8, 2)
    assert table[(10, 2)] == 8                               # the nominal point
    assert table[(6, 2)] == round(8 * 20 / 12)               # 13: follows 1/N
    assert table[(10, 0)] == round(8 / 0.575)                # 14: follows the band ratio
    assert table[(10, 7)] < table[(10, 0)]                   # slower band, smaller code
    assert not clamped


@pytest.mark.parametrize("ratios", [[1.0] * 8, [1.0, 0.7, 0.8, 0.5, 0.4, 0.3, 0.2, 0.1], [1.0] * 7])
def test_pump_code_bad_ratios_fail(ratios):
    with pytest.raises(ValueError):
        gen_pump_code.icode_table(ratios, 8, 2)
