"""scripts/band_ratios.py: known ratios from made-up run logs, a missing or garbled figure fails."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import band_ratios  # noqa: E402


def log(lo, hi):
    return "".join(f"f_b{b}_lo_ghz = {lo[b]}\nf_b{b}_hi_ghz = {hi[b]}\n" for b in range(8))


def test_geometric_mean_of_sets():
    lo = [2.0 * 0.8 ** b for b in range(8)]       # r_b = 0.8^b at the low end
    hi = [0.5 * 0.5 ** b for b in range(8)]       # r_b = 0.5^b at the high end
    sets = band_ratios.window_end_sets(log(lo, hi))
    assert sets == [lo, hi]
    r = band_ratios.mean_ratios(sets)
    assert r[0] == 1.0
    assert r[3] == pytest.approx(math.sqrt(0.8 ** 3 * 0.5 ** 3), rel=1e-12)   # not the arithmetic mean
    assert band_ratios.mean_ratios([hi, lo]) == pytest.approx(r, rel=1e-12)


def test_missing_twice_or_garbled_fails():
    lo = hi = [1.0 - 0.1 * b for b in range(8)]
    text = log(lo, hi)
    with pytest.raises(ValueError, match="f_b7_hi_ghz found 0"):
        band_ratios.window_end_sets(text.replace("f_b7_hi_ghz", "f_b7_xx_ghz"))
    with pytest.raises(ValueError, match="found 2"):
        band_ratios.window_end_sets(text + "f_b3_lo_ghz = 0.5\n")
    with pytest.raises(ValueError, match="not a number"):
        band_ratios.window_end_sets(text.replace("f_b2_lo_ghz = 0.8", "f_b2_lo_ghz = nan?"))
    with pytest.raises(ValueError, match="not positive"):
        band_ratios.window_end_sets(text.replace("f_b2_lo_ghz = 0.8", "f_b2_lo_ghz = -0.8"))
    with pytest.raises(ValueError):
        band_ratios.mean_ratios([])


def test_record_sections(tmp_path):
    lo = [2.0 * 0.8 ** b for b in range(8)]
    hi = [0.5 * 0.5 ** b for b in range(8)]
    rec = tmp_path / "ring_tt.txt"
    rec.write_text("# make ring-corners\nrow ring_low, met\n## temp -40\n" + log(lo, hi) + "## temp 125\n" + log(hi, lo))
    parts = band_ratios.sections(rec.read_text())
    assert len(parts) == 2
    assert band_ratios.window_end_sets(parts[1]) == [hi, lo]
    assert band_ratios.sections("f_b0_lo_ghz = 1\n") == ["f_b0_lo_ghz = 1\n"]
