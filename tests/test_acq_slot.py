"""Tests of scripts/acq_slot.py: the acquire slot from the loop's slow-mode settling.

Known answer: every band a straight line in ln F with d ln F / d vctrl = -5 /V, band b at the preset
(0.55 V) running 1.2^(4 - b) GHz, R_eff 5900 ohm and the pump unit 0.3 uA everywhere. At N = 20 the search
picks band 4 (1 GHz at the preset, icode 6 from the pump table at icode_nom 8, pcode 48); the move bound is
(ln 1.2 / 2 + 1/32) / 5 = 24.48 mV; tau = 0.64 x 66 pF x 5900 x 48 / 6 = 1.994 us;
theta0 = 24.48 mV x 20 ns / (0.64 x 48 x 0.3 uA x 5900) = 9.00 ns; t = tau ln(9.00 ns / 100 ps) = 8.97 us,
so that row alone would give T_ACQ = ceil(8.97 us x 50 MHz) - 128 = 321. Worst over tables in both orders; garbled or missing fail.
"""
from pathlib import Path
import math

import pytest

from scripts import acq_slot, gen_pump_code

# the scalar part of a model parameter file, shared by the model tests (written for them)
BASE = (Path(__file__).resolve().parent / "cases" / "model_params_base.txt").read_text()


def table(tmp_path, name="t.txt", c1=None, extra=""):
    rings = ""
    for b in range(8):
        f_p = 1.0e9 * 1.2 ** (4 - b)
        rings += f"ring {b} 0.40 {f_p * math.exp(5 * 0.15):.6g}\nring {b} 0.70 {f_p * math.exp(-5 * 0.15):.6g}\n"
    text = BASE if c1 is None else BASE.replace("c1 66e-12", f"c1 {c1}")
    p = tmp_path / name
    p.write_text(text + extra + rings)
    return str(p)


def test_known_answer(tmp_path):
    p = acq_slot.read_table(table(tmp_path))
    icodes, _ = gen_pump_code.icode_table(gen_pump_code.DEFAULT_RATIOS, 8, 2)
    band, dv_table, dv_bound, tau, theta0, t = acq_slot.settle(p, 10, icodes, 48)
    assert band == 4 and icodes[(10, 4)] == 6
    assert dv_table == pytest.approx(0.0, abs=1e-6)
    assert dv_bound == pytest.approx(24.48e-3, rel=1e-3)
    assert tau == pytest.approx(1.994e-6, rel=1e-3)
    assert theta0 == pytest.approx(9.00e-9, rel=2e-3)
    assert t == pytest.approx(8.97e-6, rel=2e-3)


def test_slot_worst_in_both_orders(tmp_path, capsys):
    fast = table(tmp_path, "a.txt")
    slow = table(tmp_path, "b.txt", c1="132e-12")      # tau twice as long
    slots = []
    for order in ([fast, slow], [slow, fast]):
        assert acq_slot.main(["--icode-nom", "8", "--pcode", "48"] + order) == 0
        last = capsys.readouterr().out.strip().splitlines()[-1]
        slots.append(int(last.split("=")[1]))
    assert slots[0] == slots[1]
    assert acq_slot.main(["--icode-nom", "8", "--pcode", "48", fast]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    alone = int(out[-1].split("=")[1])
    row = [r.split() for r in out if r.startswith("a.txt 20 ")]
    assert len(row) == 1 and row[0][2:4] == ["4", "6"]   # the known answer's row (N = 20)
    assert [float(x) for x in row[0][5:]] == pytest.approx([24.5, 1.99, 9.00, 8.97], rel=3e-3)
    assert alone >= 321                                   # the worst of M = 6..10, at least N = 20's
    assert slots[0] > 1.8 * alone                       # the slower table decides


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
