"""Tests of scripts/acq_slot.py: the acquire slot from the loop's slow-mode settling, with the move bound
taken from band_search.sv's own rule.

Known answer: every band a straight line in ln F with d ln F / d vctrl = -5 /V, band b at the preset
(0.55 V) running 1.2^(4 - b) GHz, R_eff 5900 ohm and the pump unit 0.3 uA everywhere. At N = 20 every
count is exact (band 4: 32, band 5: 26.7, band 6: 22.2) and the search picks band 4 (icode 6 from the pump
table at icode_nom 8, pcode 48). Farthest target above band 4 that still ends there:
(32 x 1.2 + 1)(32 x + 1) = 1024, x = 0.88423, 0.12304 in ln F, 24.61 mV; below:
(32 x - 1)(32 x / 1.2 - 1) = 1024, x = 1.12982, 0.12206, 24.41 mV. tau = 0.64 x 66 pF x 5900 x 48 / 6 =
1.994 us; above: theta0 = 24.61 mV x 20 ns / (0.64 x 48 x 0.3 uA x 5900) = 9.052 ns,
t = tau ln(9.052 ns / 100 ps) = 8.984 us, so that row alone gives T_ACQ = ceil(449.2) - 128 = 322.
End bands: band 0 above, x = 60 / (32 (3 - 1/1.2)) = 0.86538 (0.14458); band 7 below,
x = 68 / (32 (3 - 1.2)) = 1.18056 (0.16599).
"""
from pathlib import Path
import math

import pytest

from scripts import acq_slot, gen_pump_code

# the scalar part of a model parameter file, shared by the model tests (written for them)
BASE = (Path(__file__).resolve().parent / "cases" / "model_params_base.txt").read_text()
LF = [math.log(1.2 ** (4 - b)) for b in range(8)]


def table(tmp_path, name="t.txt", c1=None, extra="", step=1.2):
    rings = ""
    for b in range(8):
        f_p = 1.0e9 * step ** (4 - b)
        rings += f"ring {b} 0.40 {f_p * math.exp(5 * 0.15):.6g}\nring {b} 0.70 {f_p * math.exp(-5 * 0.15):.6g}\n"
    text = BASE if c1 is None else BASE.replace("c1 66e-12", f"c1 {c1}")
    p = tmp_path / name
    p.write_text(text + extra + rings)
    return str(p)


def test_search_rule_known_answers():
    w = 32
    one = lambda counts: acq_slot.search(lambda b: counts[b], lambda r: counts[r], w)
    # band 3 reads 40, band 4 reads 26: 1040 > 1024, the search moves to 4; 39 x 26 = 1014 keeps 3
    assert one([99, 80, 60, 40, 26, 20, 15, 10]) == (4, False)
    assert one([99, 80, 60, 39, 26, 20, 15, 10]) == (3, False)
    # a count of exactly W keeps its trial (>=), one below does not: 33 x 31 = 1023 then keeps band 3
    assert one([99, 80, 60, 33, 32, 20, 15, 10]) == (4, False)
    assert one([99, 80, 60, 33, 31, 20, 15, 10]) == (3, False)
    # band 0 slow: W^2 c_1 = 1024 x 20 = 20480 is not over 28^3 = 21952, but is over 27^3 = 19683
    assert one([28, 20, 15, 12, 10, 8, 7, 6]) == (0, False)
    assert one([27, 20, 15, 12, 10, 8, 7, 6]) == (0, True)
    # band 7 fast: W^2 c_6 = 1024 x 44 = 45056 is not under 35^3 = 42875, but is under 36^3 = 46656
    assert one([99, 90, 80, 70, 60, 50, 44, 35]) == (7, False)
    assert one([99, 90, 80, 70, 60, 50, 44, 36]) == (7, True)
    # the linear test this replaced, 2 |c_r - W| > |c_neighbour - c_r|, let band 7 read 36 with no error


def test_outcomes_reads_each_count_both_ways():
    assert acq_slot.outcomes([1.2 ** (4 - b) for b in range(8)]) == {(4, False)}
    # bands 3 and 4 at 33.5 and 30.6 counts: 33 x 30 = 990 and 33 x 31 = 1023 keep 3, 34 x 31 = 1054 takes 4
    x = [3.0, 2.5, 2.0, 33.5 / 32, 30.6 / 32, 0.7, 0.6, 0.5]
    assert acq_slot.outcomes(x) == {(3, False), (4, False)}


def test_move_limits_known_answer():
    assert acq_slot.move_limits(LF, 4) == pytest.approx((0.12304, 0.12206), rel=1e-4)
    # end bands (step s = 1.2): band 0, the root x < 1 of (W x + 1)^3 = W^2 (W x / s - 1), x = 0.845081;
    # band 7, the root x > 1 of W^2 (W x s + 1) = (W x - 1)^3, x = 1.154290 (numpy.roots of the cubics)
    assert acq_slot.move_limits(LF, 0)[0] == pytest.approx(-math.log(0.84508134), rel=1e-6)
    assert acq_slot.move_limits(LF, 7)[1] == pytest.approx(math.log(1.15428953), rel=1e-6)
    # a band not faster than the next one at the preset fails
    bad = list(LF)
    bad[5] = bad[4]
    with pytest.raises(ValueError):
        acq_slot.move_limits(bad, 4)


def test_known_answer(tmp_path):
    p = acq_slot.read_table(table(tmp_path))
    icodes, _ = gen_pump_code.icode_table(gen_pump_code.DEFAULT_RATIOS, 8, 2)
    rows = acq_slot.settle(p, 10, icodes, 48)
    assert [(r[0], r[1], r[2], r[3]) for r in rows] == [(4, "up", 6, 48), (4, "down", 6, 48)]
    band, side, icode, pcode, dv_table, dv_bound, tau, theta0, t = rows[0]
    assert dv_table == pytest.approx(0.0, abs=1e-6)
    assert dv_bound == pytest.approx(24.61e-3, rel=1e-3)
    assert rows[1][5] == pytest.approx(24.41e-3, rel=1e-3)
    assert tau == pytest.approx(1.994e-6, rel=1e-3)
    assert theta0 == pytest.approx(9.052e-9, rel=2e-3)
    assert t == pytest.approx(8.984e-6, rel=2e-3)


def test_slot_worst_in_both_orders(tmp_path, capsys):
    fast = table(tmp_path, "a.txt")
    slow = table(tmp_path, "b.txt", c1="132e-12")      # tau twice as long
    slots = []
    for order in ([fast, slow], [slow, fast]):
        assert acq_slot.main(["--icode-nom", "8", "--pcode", "48"] + order) == 0
        out = capsys.readouterr().out.strip().splitlines()
        slots.append(int(out[-1].split("=")[1]))
        assert "b.txt" in out[-2]                       # the slower table is named as the worst
    assert slots[0] == slots[1]
    assert acq_slot.main(["--icode-nom", "8", "--pcode", "48", fast]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    alone = int(out[-1].split("=")[1])
    row = [r.split() for r in out if r.startswith("a.txt 20 4 up ")]
    assert len(row) == 1 and row[0][4:6] == ["6", "48"]  # the known answer's row (N = 20): icode, pcode
    assert [float(x) for x in row[0][7:]] == pytest.approx([24.6, 1.99, 9.05, 8.98], rel=3e-3)
    assert alone >= 322                                   # the worst of M = 6..10, at least N = 20's
    assert slots[0] > 1.8 * alone                       # the slower table decides


def test_no_fit_is_left_out(tmp_path, capsys):
    # every band 4x slower: at N = 20 band 0 runs 0.52 GHz, so every reading ends in error
    slow = table(tmp_path, "q.txt", step=1.2)
    text = Path(slow).read_text().splitlines()
    quarter = [f"ring {t[1]} {t[2]} {float(t[3]) / 4:.6g}" if t and t[0] == "ring" else " ".join(t)
               for t in (l.split() for l in text)]
    Path(slow).write_text("\n".join(quarter) + "\n")
    p = acq_slot.read_table(slow)
    icodes, _ = gen_pump_code.icode_table(gen_pump_code.DEFAULT_RATIOS, 8, 2)
    assert acq_slot.settle(p, 10, icodes, 48) == []
    # a set where no table and M fits gives no slot (fails), never a zero
    with pytest.raises(ValueError):
        acq_slot.main(["--icode-nom", "8", "--pcode", "48", slow])


def test_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        acq_slot.read_table(str(tmp_path / "none.txt"))
    with pytest.raises(ValueError):
        acq_slot.read_table(table(tmp_path, extra="c1 abc\n"))
    with pytest.raises(ValueError):
        acq_slot.read_table(table(tmp_path, extra="ring 3 0.5\n"))
    bad = tmp_path / "nokvp.txt"
    bad.write_text(open(table(tmp_path)).read().replace("kvp_ratio 0.64\n", ""))
    with pytest.raises(ValueError):
        acq_slot.read_table(str(bad))
    other = tmp_path / "fref.txt"
    other.write_text(open(table(tmp_path)).read().replace("f_ref 50e6", "f_ref 25e6"))
    with pytest.raises(ValueError):
        acq_slot.main([table(tmp_path, "x.txt"), str(other)])


def band0_table(tmp_path):
    """The known answer's table with every ring 1.2^4 slower: band 0 runs 1.0 GHz at the preset, so at N = 20
    every count is exact (band 0: 32, band 1: 26.7) and the search picks band 0."""
    path = table(tmp_path, "b0.txt")
    lines = [f"ring {t[1]} {t[2]} {float(t[3]) / 1.2 ** 4:.6g}" if t and t[0] == "ring" else " ".join(t)
             for t in (l.split() for l in Path(path).read_text().splitlines())]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def test_band_pcode():
    assert acq_slot.band_pcode(0, 58, 63) == 63
    assert [acq_slot.band_pcode(b, 58, 63) for b in range(1, 8)] == [58] * 7
    assert acq_slot.band_pcode(0, 63, 58) == 58 and acq_slot.band_pcode(3, 63, 58) == 63
    assert acq_slot.band_pcode(0, 58) == 58                      # no band-0 code: the one code everywhere
    for args in ((8, 58, 63), (-1, 58, 63), (0, 58, 0), (2, 64, 63)):
        with pytest.raises(ValueError):
            acq_slot.band_pcode(*args)


def test_band0_code_known_answer(tmp_path, capsys):
    icodes, _ = gen_pump_code.icode_table(gen_pump_code.DEFAULT_RATIOS, 8, 2)
    # band 4 (the known answer): the band-0 code does not touch it, either way round
    p4 = acq_slot.read_table(table(tmp_path))
    base = acq_slot.settle(p4, 10, icodes, 24)
    assert acq_slot.settle(p4, 10, icodes, 24, 48) == base
    doubled = acq_slot.settle(p4, 10, icodes, 48, 24)
    assert doubled[0][3] == 48 and doubled[0][6] == pytest.approx(2 * base[0][6], rel=1e-12)
    # band 0: its rows take the band-0 code; tau ~ pcode, theta0 ~ 1 / pcode (twice the code: tau x2, theta0 / 2)
    path0 = band0_table(tmp_path)
    p0 = acq_slot.read_table(path0)
    one = acq_slot.settle(p0, 10, icodes, 24)
    assert [r[0] for r in one] == [0, 0] and all(r[3] == 24 for r in one)
    two = acq_slot.settle(p0, 10, icodes, 24, 48)
    assert all(r[3] == 48 for r in two)
    for a, b in zip(one, two):
        assert b[6] == pytest.approx(2 * a[6], rel=1e-12)
        assert b[7] == pytest.approx(a[7] / 2, rel=1e-12)
        assert b[8] == pytest.approx(2 * a[6] * math.log(a[7] / 2 / 100e-12), rel=1e-9)
    assert acq_slot.settle(p0, 10, icodes, 48, 24) == one       # swapped: band 0 keeps its own code
    # the command line: --pcode-b0 reaches the band-0 rows (N = 20 here), --pcode the others
    assert acq_slot.main(["--icode-nom", "8", "--pcode", "24", "--pcode-b0", "48", path0]) == 0
    rows = [r.split() for r in capsys.readouterr().out.splitlines() if r.startswith("b0.txt ")]
    assert {(r[2], r[5]) for r in rows if r[1] == "20"} == {("0", "48")}
    assert all(r[5] == ("48" if r[2] == "0" else "24") for r in rows if len(r) == 11)
