"""rtl/band_search.sv in Icarus Verilog (model/tb_band_search.sv, self-checking) at its fast and slow ends.

Counts are what fb_count reads over W = 32 reference cycles in each band (band 0 the fastest, so the counts
fall with the band); W^2 = 1024. Hand-worked outcomes:
  search ends at band 0: c0 c1 = 40 x 25 = 1000 <= 1024 keeps band 0; 40 x 26 = 1040 > 1024 takes band 1;
    64 x 16 = 1024 exactly keeps band 0.
  fast end (band 0 too slow, c0 < 32): error when W^2 c1 > c0^3: c0 28: 28^3 = 21952, c1 21 (21504) fits,
    22 (22528) errs; c0 31: 29791, c1 29 (29696) fits, 30 (30720) errs; c0 16, c1 4: 4096 = 4096 fits, c1 5 errs;
    c0 = 32 exactly is no miss.
  search ends at band 7: c6 c7 = 36 x 30 = 1080 > 1024 takes band 7 from r = 6, 34 x 30 = 1020 keeps band 6.
  slow end (band 7 too fast, c7 > 32): error when W^2 c6 < c7^3: c7 40: 64000, c6 62 (63488) errs, 63 (64512)
    fits; c7 33: 35937, c6 35 (35840) errs, 36 (36864) fits; c7 48, c6 108: 110592 = 110592 fits, 107 errs;
    c7 = 32 exactly is no miss.
"""
import re

import pytest

from model import run_model

SLOW = [40, 25, 20, 16, 13, 11, 9, 8]          # band 0 fast enough, every other band slow: r = 0


def with_c(base, **kw):
    c = list(base)
    for k, v in kw.items():
        c[int(k[1:])] = v
    return c


def fast_end(c0, c1):
    return [c0, c1, 20, 16, 13, 11, 9, 8]


def slow_end(c6, c7):
    return [250, 220, 190, 160, 140, 120, c6, c7]


CASES = [
    # (what, counts c0..c7, band, error)
    ("ends at band 0", SLOW, 0, 0),
    ("band 0 nearer: 40 x 26 > 1024 takes band 1", with_c(SLOW, c1=26), 1, 0),
    ("product exactly W^2 keeps band 0", [64, 16, 12, 10, 9, 8, 7, 6], 0, 0),
    ("fast end 28 / 21 fits", fast_end(28, 21), 0, 0),
    ("fast end 28 / 22 no fit", fast_end(28, 22), 0, 1),
    ("fast end 31 / 29 fits", fast_end(31, 29), 0, 0),
    ("fast end 31 / 30 no fit", fast_end(31, 30), 0, 1),
    ("fast end cube equal fits", [16, 4, 3, 3, 2, 2, 2, 1], 0, 0),
    ("fast end cube plus one no fit", [16, 5, 3, 3, 2, 2, 2, 1], 0, 1),
    ("fast end c0 = W no miss", fast_end(32, 31), 0, 0),
    ("far too slow in band 0", [8, 6, 5, 4, 3, 3, 2, 2], 0, 1),
    ("ends at band 7", slow_end(40, 34), 7, 0),
    ("band 7 nearer from band 6: 36 x 30", slow_end(36, 30), 7, 0),
    ("band 6 kept: 34 x 30", slow_end(34, 30), 6, 0),
    ("slow end 62 / 40 no fit", slow_end(62, 40), 7, 1),
    ("slow end 63 / 40 fits", slow_end(63, 40), 7, 0),
    ("slow end 35 / 33 no fit", slow_end(35, 33), 7, 1),
    ("slow end 36 / 33 fits", slow_end(36, 33), 7, 0),
    ("slow end cube equal fits", slow_end(108, 48), 7, 0),
    ("slow end 107 / 48 no fit", slow_end(107, 48), 7, 1),
    ("slow end c7 = W no miss", slow_end(33, 32), 7, 0),
    ("far too fast in band 7", [400, 350, 300, 260, 230, 210, 190, 170], 7, 1),
    ("middle: band 3 (33 x 30 = 990)", [90, 70, 50, 33, 30, 25, 20, 16], 3, 0),
    ("middle: band 4 nearer than 3 (34 x 31 = 1054)", [90, 70, 50, 34, 31, 25, 20, 16], 4, 0),
]


@pytest.fixture(scope="module")
def tb(tmp_path_factory):
    work = tmp_path_factory.mktemp("tb_band_search")
    return run_model.compile_tb(str(work), "tb_band_search", with_rtl=True, model_path=None), str(work)


def run(tb, counts, band, error):
    vvp, work = tb
    args = {f"c{b}": c for b, c in enumerate(counts)}
    args.update(band=band, error=error)
    out = run_model.run_vvp(vvp, args, work, "run.log")
    res = re.findall(r"^RESULT case=band_search failures=(\d+) checks=(\d+) band=(\d) error=(\d)$", out, re.M)
    assert len(res) == 1, out
    fails = [ln for ln in out.splitlines() if ln.startswith("CHECK FAIL")]
    checks = [ln for ln in out.splitlines() if ln.startswith("CHECK ")]
    assert int(res[0][0]) == len(fails) and int(res[0][1]) == len(checks) == 8, out
    return fails, int(res[0][2]), int(res[0][3]), out


@pytest.mark.parametrize("what,counts,band,error", CASES, ids=[c[0] for c in CASES])
def test_band_search_ends(tb, what, counts, band, error):
    assert all(counts[b] >= counts[b + 1] for b in range(7)), "counts must fall with the band"
    fails, got_band, got_error, out = run(tb, counts, band, error)
    assert not fails, "\n".join(fails)
    assert (got_band, got_error) == (band, error)


def test_the_bench_fails_a_wrong_expectation(tb):
    """The self-check can fail: the fast-end miss expected to fit, and a wrong band, each fail its check."""
    fails, got_band, got_error, _ = run(tb, fast_end(28, 22), 0, 0)
    assert got_error == 1 and len(fails) == 1 and "error 1, expected 0" in fails[0]
    fails, _, _, _ = run(tb, SLOW, 1, 0)
    assert len(fails) == 1 and "band 0 chosen, expected 1" in fails[0]


def test_a_missing_count_fails(tb):
    vvp, work = tb
    with pytest.raises(RuntimeError):
        run_model.run_vvp(vvp, {f"c{b}": 10 for b in range(7)} | {"band": 0, "error": 1}, work, "bad.log")
    with pytest.raises(RuntimeError):
        run_model.run_vvp(vvp, {f"c{b}": 10 for b in range(8)} | {"band": 0}, work, "bad.log")
