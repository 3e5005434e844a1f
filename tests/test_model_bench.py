"""Tests of bench model's pure parts for the loop at every N (benches/model.py): the table's ln-F slope,
the linear-in-N and in-code interpolations, and the worst over N."""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)


def test_ln_slope_known_answers():
    # ln f = 1, 0.5, 0.2, 0 at 0.4..0.7 V: the parabola through the first three has slope -4 /V at 0.5 V
    pts = [(0.4, math.exp(1.0)), (0.5, math.exp(0.5)), (0.6, math.exp(0.2)), (0.7, 1.0)]
    assert mb.ln_slope(pts, 0.5) == pytest.approx(-4.0, rel=1e-9)
    assert mb.ln_slope(list(reversed(pts)), 0.5) == pytest.approx(-4.0, rel=1e-9)   # order of the points
    # at 0.68 V the nearest three are 0.5..0.7 (ln f 0.5, 0.2, 0): 0.5 x 0.06 / 0.02 - 0.2 x 0.16 / 0.01 = -1.7
    assert mb.ln_slope(pts, 0.68) == pytest.approx(-1.7, rel=1e-9)
    # two points: the straight line, ln(1/2) / 0.2 V
    assert mb.ln_slope([(0.4, 2e9), (0.6, 1e9)], 0.5) == pytest.approx(math.log(0.5) / 0.2, rel=1e-12)
    with pytest.raises(ValueError):
        mb.ln_slope([(0.5, 1e9)], 0.5)


def test_lin_n_and_code_current():
    assert mb.lin_n(16, 1.0, 3.0) == pytest.approx(2.0)
    assert mb.lin_n(18, 3.0, 1.0) == pytest.approx(1.5)
    assert mb.code_current({1: 0.3e-6, 8: 2.5e-6, 20: 6e-6}, 12) == pytest.approx(2.5e-6 + 4 * 3.5e-6 / 12)
    assert mb.code_current({20: 6e-6, 1: 0.3e-6, 8: 2.5e-6}, 8) == pytest.approx(2.5e-6)
    with pytest.raises(ValueError):
        mb.code_current({1: 0.3e-6, 8: 2.5e-6}, 9)


def test_worst_over_n_both_orders():
    bw = {12: 2.0, 14: 1.5, 16: 1.9, 18: 2.5, 20: 2.1}
    pk = {12: 1.0, 14: 1.2, 16: 0.9, 18: 1.5, 20: 1.1}
    want = {"bw_min_mhz": 1.5, "bw_min_n": 14, "bw_max_mhz": 2.5, "bw_max_n": 18,
            "bw_spread_pct": pytest.approx(100 * (2.5 / 1.5 - 1)), "peak_max_db": 1.5, "peak_max_n": 18}
    assert mb.worst_over_n(bw, pk) == want
    rev = lambda d: dict(reversed(list(d.items())))
    assert mb.worst_over_n(rev(bw), rev(pk)) == want
    # the worst moves with the figures, not with the position
    bw2, pk2 = {**bw, 20: 1.2}, {**pk, 12: 1.9}
    w2 = mb.worst_over_n(bw2, pk2)
    assert (w2["bw_min_n"], w2["peak_max_n"]) == (20, 12)


@pytest.mark.parametrize("bw, pk", [({}, {}), ({12: 2.0}, {20: 1.0}), ({12: float("nan")}, {12: 1.0}),
                                     ({12: 2.0}, {12: float("inf")}), ({12: 0.0}, {12: 1.0})])
def test_worst_over_n_bad_input_fails(bw, pk):
    with pytest.raises(ValueError):
        mb.worst_over_n(bw, pk)


# ---- the proportional codes, read from the RTL ------------------------------------------------------------

CTRL = """module pll_ctrl #(
  parameter int         T_ACQ       = 34,
  parameter logic [5:0] PCODE       = 6'd{a},  // bands 1..7
  parameter logic [5:0] PCODE_B0    = 6'd{b},  // band 0
  parameter logic [3:0] M_RESET     = 4'd10
) ();
endmodule
"""


def test_rtl_pcode_reads_both_codes(tmp_path):
    for a, b in ((58, 63), (63, 58)):                  # unequal values both ways: each name keeps its own
        p = tmp_path / f"ctrl_{a}.sv"
        p.write_text(CTRL.format(a=a, b=b))
        assert mb.rtl_pcode(p) == {"PCODE": a, "PCODE_B0": b}
    # the order of the declarations does not matter
    lines = CTRL.format(a=58, b=63).splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    p = tmp_path / "swapped.sv"
    p.write_text("\n".join(lines))
    assert mb.rtl_pcode(p) == {"PCODE": 58, "PCODE_B0": 63}
    # the tree's own logic
    assert mb.rtl_pcode() == {"PCODE": 58, "PCODE_B0": 63}
    assert mb.PCODES == {"PCODE": 58, "PCODE_B0": 63}


@pytest.mark.parametrize("text", [
    CTRL.format(a=58, b=63).replace("  parameter logic [5:0] PCODE_B0    = 6'd63,  // band 0\n", ""),   # no B0
    CTRL.format(a=58, b=63).replace("  parameter logic [5:0] PCODE       = 6'd58,  // bands 1..7\n", ""),  # no PCODE
    CTRL.format(a=58, b=63) + CTRL.format(a=58, b=63),                                  # each given twice
    CTRL.format(a=0, b=63),                                                              # outside 1..63
    CTRL.format(a=58, b=64),
    CTRL.format(a=58, b="x3"),                                                           # garbled
    "",
])
def test_rtl_pcode_missing_or_garbled_fails(tmp_path, text):
    p = tmp_path / "ctrl.sv"
    p.write_text(text)
    with pytest.raises(ValueError):
        mb.rtl_pcode(p)


def test_rtl_pcode_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        mb.rtl_pcode(tmp_path / "none.sv")


def test_pcode_of_band():
    codes = {"PCODE": 58, "PCODE_B0": 63}
    assert mb.pcode_of(0, codes) == 63
    assert [mb.pcode_of(b, codes) for b in range(1, 8)] == [58] * 7
    swapped = {"PCODE": 63, "PCODE_B0": 58}
    assert mb.pcode_of(0, swapped) == 58 and mb.pcode_of(1, swapped) == 63
    for bad in (-1, 8, None):
        with pytest.raises(ValueError):
            mb.pcode_of(bad, codes)
