"""benches/loop.py's arithmetic without a simulator: the runs started in lock correct with the right sign,
model_agree's figure (model_error_pct) and its normaliser, and the time to the lock verdict."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllmeas import judge


def approx(expected, rel=1e-9, **kw):
    """pytest.approx with no absolute floor (its default 1e-12 would pass any picosecond or smaller figure)."""
    kw.setdefault("abs", 0.0)
    return pytest.approx(expected, rel=rel, **kw)


ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("loop_bench_arith", ROOT / "benches/loop.py")
lb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lb)

PS = 1e-12
NS = 1e-9


# ---- the in-lock runs' correction -----------------------------------------------------------------------

@pytest.mark.parametrize("e0, err, v, right", [
    (+100 * PS, [100, 80, 60], (0.5000, 0.4999), True),     # fb late: error falls, vctrl falls (ring speeds up)
    (-100 * PS, [-100, -80, -60], (0.4999, 0.5000), True),  # fb early: error rises, vctrl rises
    (+100 * PS, [100, 120, 140], (0.5000, 0.4999), False),  # error grows
    (-100 * PS, [-100, -120, -140], (0.4999, 0.5000), False),
    (+100 * PS, [100, 80, 60], (0.4999, 0.5000), False),    # vctrl moves the wrong way
    (-100 * PS, [-100, -80, -60], (0.5000, 0.4999), False),
    (+100 * PS, [100, 97, 95], (0.5000, 0.4999), False),    # a 5 ps correction: under a tenth of the start
    (+100 * PS, [100, 95, 90], (0.5000, 0.4999), True),     # exactly a tenth
    (+100 * PS, [100, 40, 90], (0.5000, 0.4999), True),     # judged from the first to the last edge
])
def test_correction_sign(e0, err, v, right):
    assert lb.correction_right_sign(e0, np.array(err) * PS, np.array(v)) is right


@pytest.mark.parametrize("e0, err, v", [
    (0.0, [100, 80], (0.5, 0.4)), (float("nan"), [100, 80], (0.5, 0.4)), (100 * PS, [100], (0.5, 0.4)),
    (100 * PS, [100, float("nan")], (0.5, 0.4)), (100 * PS, [100, 80], (0.5,)), (100 * PS, [100, 80], (0.5, np.nan)),
    (None, [100, 80], (0.5, 0.4)),
])
def test_correction_sign_garbled_fails(e0, err, v):
    with pytest.raises(ValueError):
        lb.correction_right_sign(e0, np.array(err, dtype=float) * PS, np.array(v, dtype=float))


# ---- model_agree: model_error_pct -----------------------------------------------------------------------

TR = np.array([1.0, 1.25, 0.5, 0.1, 0.0]) * NS        # the transistors overshoot to 1.25 ns
MO = np.array([1.0, 0.95, 0.45, 0.1, 0.0]) * NS        # the model does not


def test_model_error_normalised_by_the_transistors_largest_error():
    """Largest difference 0.30 ns (second edge) over the transistors' largest error 1.25 ns: 24 %; the records
    the other way round: 0.30 ns over 1.0 ns, 30 % (a normaliser of the model's or the first error swaps these)."""
    assert lb.model_error_pct(MO, TR) == approx(24.0, rel=1e-12)
    assert lb.model_error_pct(TR, MO) == approx(30.0, rel=1e-12)
    # negative errors (fb leading) give the same shares
    assert lb.model_error_pct(-MO, -TR) == approx(24.0, rel=1e-12)
    assert lb.model_error_pct(-TR, -MO) == approx(30.0, rel=1e-12)
    # the worst difference found wherever it lies
    assert lb.model_error_pct(MO[::-1], TR[::-1]) == approx(24.0, rel=1e-12)


def test_model_error_over_the_cycles_both_hold():
    """A longer record is cut to the shorter: a model that runs on, or transistors that run on with a large
    error, do not enter the figure."""
    assert lb.model_error_pct(np.append(MO, [5 * NS, 5 * NS]), TR) == approx(24.0, rel=1e-12)
    assert lb.model_error_pct(MO, np.append(TR, [5 * NS])) == approx(24.0, rel=1e-12)


@pytest.mark.parametrize("m, e", [
    ([], TR), (MO, []), (MO[:1], TR[:1]), (np.append(MO[:-1], np.nan), TR), (MO, np.append(TR[:-1], np.inf)),
    (MO, np.zeros(5)), (np.stack([MO, MO]), np.stack([TR, TR])),
])
def test_model_error_garbled_fails(m, e):
    with pytest.raises(ValueError):
        lb.model_error_pct(m, e)


# ---- the verdict's time --------------------------------------------------------------------------------

def test_verdict_time_is_lock_time_plus_the_window():
    """20 reference cycles at 50 MHz: 400 ns after the locked tail's first edge."""
    assert lb.LOCK_CYCLES == 20
    assert lb.verdict_time_s(1.0e-6) == approx(1.4e-6, rel=1e-12)
    assert lb.verdict_time_s(0.0) == approx(400e-9, rel=1e-12)
    for bad in (None, float("nan"), -1e-9):
        with pytest.raises(ValueError):
            lb.verdict_time_s(bad)


def test_verdict_time_agrees_with_the_lock_verdict():
    """A record with a 200 ps glitch at edge 9 locks from edge 10; the verdict needs edges 10..30: it is given
    on a record that ends at edge 30 (30 cycles after the start), not on one that ends at edge 29."""
    t = 20 * NS
    err = np.zeros(31)
    err[9] = 200 * PS
    ref = 1e-6 + t * np.arange(31)
    r = judge(ref, err, t / 20, t / 20, n_last=lb.LOCK_CYCLES, t_start=1e-6)
    assert r.locked and r.lock_time == approx(10 * t)
    assert lb.verdict_time_s(r.lock_time) == approx(ref[-1] - 1e-6, rel=1e-12)
    assert not judge(ref[:30], err[:30], t / 20, t / 20, n_last=lb.LOCK_CYCLES).locked


# ---- the proportional code at the band the bench runs in ---------------------------------------------------

def _pcode_bits(text):
    """The deck's pcode from its static lines `r_pcodeK pcodeK vddb|0 1k`."""
    bits = {int(l.split()[0][len("r_pcode"):]): l.split()[2] == "vddb" for l in text.splitlines()
            if l.startswith("r_pcode")}
    assert sorted(bits) == list(range(6))
    return sum(1 << k for k, on in bits.items() if on)


def test_deck_pcode_is_the_bands(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt vco a b\n.ends\n")
    assert lb.PCODES == {"PCODE": 58, "PCODE_B0": 63}
    for band, want in ((0, 63), (1, 58), (7, 58)):
        text = lb.deck(str(tmp_path / "h.spice"), str(net), 1.2, 0.45, 1e-9, 2e-9, 10e-9, "t", band, 12)
        assert _pcode_bits(text) == want, band
        assert f"band {band}, icode 12, pcode {want}" in text.splitlines()[0]
    assert [lb.pcode_of(b) for b in range(8)] == [63] + [58] * 7
    with pytest.raises(ValueError):
        lb.pcode_of(8)
