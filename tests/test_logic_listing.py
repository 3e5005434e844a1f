"""benches/logic.py: every cold run on a table counts its failures unless the case is listed and its output
shows what the listing says; a table of a superseded loop (C1 above 100 pF) stops the bench; the table's c1 is
read or the run fails; the end-band tables put the target where they say."""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

EDGE = "CHECK FAIL cold: N = 20: edge error at the lock flag -448.4 ps, within 150 ps"
LOCK = "LOCK cold N=20 band=0 icode=22 t_lock_us=10.6 edge_error_ps=-448.4 vctrl=0.56"
NOLOCK = "CHECK FAIL cold: N = 20: lock within 25 us of reset (error=1)"
NOFIT = "NOFIT cold N=20: no band fits at the preset 0.431 V; error=1 lock=0"
KEY = ("drawn2_slow_m40", 10)


def test_edge_error_on_a_table_counts():
    """The change from the superseded-loop listing: a locked run whose only failure is its edge error counts."""
    assert logic.judge_cold(KEY, "\n".join([EDGE, LOCK]), 1) == (1, None, [])
    assert logic.judge_cold(KEY, LOCK, 0) == (0, None, [])


def test_unlisted_no_lock_counts(monkeypatch):
    counted, listed, msgs = logic.judge_cold(KEY, NOLOCK, 1)
    assert (counted, listed) == (2, None) and "not a listed miss" in msgs[0]
    counted, listed, _ = logic.judge_cold(KEY, NOFIT, 0)
    assert (counted, listed) == (1, None)


def test_listed_miss_only_as_listed(monkeypatch):
    monkeypatch.setitem(logic.LISTED_MISSES, KEY, "a reason")
    assert logic.judge_cold(KEY, NOFIT, 0) == (0, "a reason", [])
    counted, listed, msgs = logic.judge_cold(KEY, LOCK, 0)                      # locks now: counts
    assert (counted, listed) == (1, None) and "locks now" in msgs[0]
    counted, listed, _ = logic.judge_cold(KEY, NOFIT.replace("error=1", "error=0"), 1)   # no error raised
    assert (counted, listed) == (2, None)
    counted, listed, _ = logic.judge_cold(("drawn2_slow_m40", 9), NOFIT, 0)    # another N is not listed
    assert (counted, listed) == (1, None)


def test_listed_error_only_as_listed(monkeypatch):
    monkeypatch.setitem(logic.LISTED_ERRORS, KEY, "an end-test case")
    assert logic.judge_cold(KEY, NOLOCK, 1) == (0, "an end-test case", [])
    counted, listed, msgs = logic.judge_cold(KEY, "\n".join([EDGE, LOCK]), 1)
    assert (counted, listed) == (2, None) and "locks now" in msgs[0]
    counted, listed, _ = logic.judge_cold(KEY, "\n".join([NOLOCK, EDGE]), 2)   # a second failure
    assert (counted, listed) == (3, None)


def test_the_present_loops_tables_only(tmp_path):
    for t in logic.TABLES:
        assert logic.check_present_loop(ROOT / "tests" / "cases" / f"band_table_{t}.txt") < 100e-12
    p = tmp_path / "t.txt"
    p.write_text("corner tt\nc1 160e-12\n")
    with pytest.raises(RuntimeError):
        logic.check_present_loop(p)
    assert len(logic.TABLES) == 6 and all(t.startswith("drawn2_") for t in logic.TABLES)


def test_table_c1(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("# c1 9e-9 in a comment\ncorner tt\nc1 4.8e-11   # the integrating capacitor\n")
    assert logic.table_c1(p) == pytest.approx(48e-12)
    p.write_text("corner tt\nc2 1e-12\n")
    with pytest.raises(RuntimeError):
        logic.table_c1(p)
    p.write_text("c1 abc\n")
    with pytest.raises(ValueError):
        logic.table_c1(p)


def straight_table(path):
    """Bands at 1.0 / 1.2^b GHz at the preset 0.5 V (ln F straight in vctrl, the same slope in each band)."""
    lines = ["corner tt", "v_preset 0.5"]
    for b in range(8):
        f = 1.0e9 / 1.2 ** b
        lines += [f"ring {b} 0.4 {f * 1.5:.9g}", f"ring {b} 0.5 {f:.9g}", f"ring {b} 0.6 {f / 1.5:.9g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_end_factor_known_answers(tmp_path):
    """Step ln 1.2 = 0.18232, half 0.09116. Band 0 (1.0 GHz) for a 1.0 GHz target: misses at ln(T / F0) =
    0.09116 + 0.1, k = exp(-0.19116) = 0.82600; fits at 0.04558, k = 0.95545. Band 7 (1 / 1.2^7 = 0.27908 GHz)
    for 0.6 GHz: F7 k / T = exp(0.19116) or exp(0.04558)."""
    t = straight_table(tmp_path / "t.txt")
    assert logic.end_factor(t, 0, False, 1.0e9) == pytest.approx(math.exp(-0.19116), rel=1e-4)
    assert logic.end_factor(t, 0, True, 1.0e9) == pytest.approx(math.exp(-0.04558), rel=1e-4)
    f7 = 1.0e9 / 1.2 ** 7
    assert logic.end_factor(t, 7, False, 0.6e9) * f7 / 0.6e9 == pytest.approx(math.exp(0.19116), rel=1e-4)
    assert logic.end_factor(t, 7, True, 0.6e9) * f7 / 0.6e9 == pytest.approx(math.exp(0.04558), rel=1e-4)
    with pytest.raises(ValueError):
        logic.end_factor(t, 3, True, 1.0e9)
