"""Power by block in bench loop's lag run started in lock: the rewrite of the pll body with a supply port a
block (benches/loop.py metered_subckt), the meters in the deck, the averaging and the sum check
(pllmeas.power block_powers_w, split_sum_w; loop.block_power_figures), and a small ngspice run of a metered
body of resistors with known answers."""
import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pllmeas import read_wrdata
from pllmeas.power import block_powers_w, split_sum_w

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("loop_bench_power", ROOT / "benches/loop.py")
lb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lb)

BLOCKS = list(lb.POWER_BLOCKS.values())
T = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 10e-9])     # nonuniform grid

# ---- a small pll body ------------------------------------------------------------------------------------

SMALL = """* top comment, outside the subckt
.subckt pll ref clk_out fb vdd vss band2 band1
+ band0 m0
* pfd
xpfd ref fb up dn vdd vss pfd
xcpi dn up vbn vbp
+ vctrl vdd vss cp
xcpp dn up vbn vbp iprop vdd vss cp
xvco vctrl iprop band2 band1 band0 outp outn vbn vbp vdd vss vco
xd2s outp outn vbn clk_out vdd vss d2s
xdiv2 clk_out q2 vdd vss tspc_div2
xcnt q2 m0 fb vdd vss counter
xpre vctrl vdd vss vc_preset
xc1 vctrl vss cap_cmim w=126.5u l=126.5u m=2
xw_fb fb vss cparasitic C=17f
.ends pll
"""

SMALL_METERED = """.subckt pll_metered ref clk_out fb vdd_pfd vdd_cp_int vdd_cp_prop vdd_vco vdd_d2s vdd_div2 vdd_counter vdd_preset vss band2 band1 band0 m0
* pfd
xpfd ref fb up dn vdd_pfd vss pfd
xcpi dn up vbn vbp vctrl vdd_cp_int vss cp
xcpp dn up vbn vbp iprop vdd_cp_prop vss cp
xvco vctrl iprop band2 band1 band0 outp outn vbn vbp vdd_vco vss vco
xd2s outp outn vbn clk_out vdd_d2s vss d2s
xdiv2 clk_out q2 vdd_div2 vss tspc_div2
xcnt q2 m0 fb vdd_counter vss counter
xpre vctrl vdd_preset vss vc_preset
xc1 vctrl vss cap_cmim w=126.5u l=126.5u m=2
xw_fb fb vss cparasitic C=17f
.ends pll_metered"""


def test_small_body_rewritten_exactly():
    assert lb.metered_subckt(SMALL) == SMALL_METERED


def _pll_header_and_body(text):
    """The pll subckt's header tokens (continuations joined) and its body's physical lines, read plainly."""
    lines = text.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith(".subckt pll "))
    head = lines[k].split()
    k += 1
    while lines[k].startswith("+"):
        head += lines[k][1:].split()
        k += 1
    end = next(i for i in range(k, len(lines)) if lines[i].startswith(".ends"))
    return head, lines[k:end]


def test_project_pll_every_block_metered_once_nothing_else_changed():
    text = (ROOT / "spice/pll.spice").read_text()
    out = lb.metered_subckt(text).splitlines()
    head, body = _pll_header_and_body(text)
    assert out[0].split() == [".subckt", "pll_metered"] + [
        t for p in head[2:] for t in ([f"vdd_{b}" for b in BLOCKS] if p == "vdd" else [p])]
    assert out[-1] == ".ends pll_metered"
    toks = [ln.split() for ln in out[1:-1]]
    assert not any("vdd" in t for t in toks)                          # no element left on the plain vdd
    for inst, b in lb.POWER_BLOCKS.items():
        lines = [t for t in toks if t and t[0] == inst]
        assert len(lines) == 1 and lines[0].count(f"vdd_{b}") == 1
        assert sum(t.count(f"vdd_{b}") for t in toks) == 1           # its port nowhere else
    # every other line of the body as written (the blocks' continuation lines, if any, joined into them)
    kept, last = [], None
    for ln in body:
        if ln.startswith("+") and last in lb.POWER_BLOCKS:
            continue
        last = ln.split()[0] if ln.split() and not ln.startswith("+") else last
        if last not in lb.POWER_BLOCKS or not ln.split():
            kept.append(ln)
    assert [ln for ln in out[1:-1] if not (ln.split() and ln.split()[0] in lb.POWER_BLOCKS)] == kept


@pytest.mark.parametrize("inst", list(lb.POWER_BLOCKS))
def test_body_missing_an_instance_fails(inst):
    body = "\n".join(ln for ln in SMALL.replace("\n+", " ").splitlines() if not ln.startswith(inst + " "))
    with pytest.raises(lb.BenchError, match=inst):
        lb.metered_subckt(body)


@pytest.mark.parametrize("inst", list(lb.POWER_BLOCKS))
def test_instance_without_vdd_pin_fails(inst):
    lines = SMALL.replace("\n+", " ").splitlines()
    body = "\n".join(ln.replace(" vdd ", " vcc ") if ln.startswith(inst + " ") else ln for ln in lines)
    with pytest.raises(lb.BenchError, match=f"{inst} has no vdd pin"):
        lb.metered_subckt(body)


@pytest.mark.parametrize("bad, match", [
    (SMALL.replace("xpre vctrl vdd vss vc_preset\n", "xpre vctrl vdd vss vc_preset\nxpre vctrl vdd vss vc_preset\n"),
     "twice"),
    (SMALL.replace(".ends pll", "r_leak vdd vss 100k\n.ends pll"), "r_leak is on vdd"),
    (SMALL.replace(".ends pll", "xw_vdd vdd vss cparasitic C=5f\n.ends pll"), "xw_vdd is on vdd"),
    (SMALL.replace(".subckt pll ", ".subckt pll2 "), "no subckt pll"),
    (SMALL.replace(".ends pll\n", ""), "no .ends"),
    (SMALL.replace(".subckt pll ref clk_out fb vdd", ".subckt pll ref clk_out fb vcc"), "no single port vdd"),
    ("", "no subckt pll"),
])
def test_garbled_body_fails(bad, match):
    with pytest.raises(lb.BenchError, match=match):
        lb.metered_subckt(bad)


# ---- the meters in the lag run's deck --------------------------------------------------------------------

def _deck(tmp_path, metered):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt vco a\n.ends vco\n")     # signoff's netlist holds the drawn vco
    return lb.deck("header.spice", str(net), 1.2, 0.5, 60e-9, 90e-9, 300e-9, "inlock_lag", 3, 16, 95e-9,
                   metered=metered)


def test_lag_deck_meters_every_block_once(tmp_path):
    d = _deck(tmp_path, lb.metered_subckt((ROOT / "spice/pll.spice").read_text()))
    lines = [ln.split() for ln in d.splitlines()]
    for b in BLOCKS:
        assert [t for t in lines if t and t[0] == f"vm_{b}"] == [[f"vm_{b}", f"vdd_{b}", "vdd", "0"]]
    save = [t for t in lines if t and t[0] == "save"][0]
    assert save[7:] == [f"i(vm_{b})" for b in BLOCKS] and "i(vdd)" in save
    xpll = " ".join(ln for ln in d.splitlines() if ln.startswith("xpll ") or ln.startswith("+ pcode2"))
    assert " ".join(f"vdd_{b}" for b in BLOCKS) in xpll and xpll.split()[-1] == "pll_metered"
    assert "spice/pll.spice" not in d


def test_plain_deck_has_no_meters(tmp_path):
    d = _deck(tmp_path, None)
    assert "vm_" not in d and "pll_metered" not in d and f".include {ROOT}/spice/pll.spice" in d


# ---- averaging and the sum check -------------------------------------------------------------------------

def test_constant_1ma_at_1v2_is_1mw2():
    # the meters have the supply's sign: -1 mA while the block draws 1 mA
    p = block_powers_w(T, {"vco": np.full(5, -1e-3), "pfd": np.full(5, -0.25e-3)}, 1.2, 0.3e-9, 7e-9)
    assert p["vco"] == pytest.approx(1.2e-3, rel=1e-12, abs=0)       # a 2x error (0.6 or 2.4 mW) fails here
    assert p["pfd"] == pytest.approx(0.3e-3, rel=1e-12, abs=0)


def test_window_is_the_totals():
    # a current that changes inside the record: only [t0, t1] counts, as for power_mw
    i = -np.array([0.0, 0.0, 2e-3, 2e-3, 2e-3])
    p = block_powers_w(T, {"a": i}, 1.0, 1.5e-9, 10e-9)
    assert p["a"] == pytest.approx(2e-3, rel=1e-12, abs=0)


@pytest.mark.parametrize("currents", [{}, None, {"a": np.zeros(4)}, {"a": np.array([0, np.nan, 0, 0, 0])}])
def test_averaging_garbled_fails(currents):
    with pytest.raises(ValueError):
        block_powers_w(T, currents, 1.2, 0.0, 1e-9)


PARTS = {b: (k + 1) * 0.1e-3 for k, b in enumerate(BLOCKS)}        # 0.1 .. 0.8 mW, 3.6 mW in all
TOTAL = sum(PARTS.values())


def test_sum_matches():
    assert split_sum_w(TOTAL, PARTS) == pytest.approx(TOTAL, rel=1e-12, abs=0)


@pytest.mark.parametrize("left_out", BLOCKS)
def test_sum_fails_when_one_block_is_left_out(left_out):
    with pytest.raises(ValueError, match="add up"):
        split_sum_w(TOTAL, {b: p for b, p in PARTS.items() if b != left_out})


@pytest.mark.parametrize("scale, ok", [(1.019, True), (0.981, True), (1.021, False), (0.979, False)])
def test_sum_tolerance_both_ways(scale, ok):
    parts = dict(PARTS, vco=PARTS["vco"] + (scale - 1) * TOTAL)
    if ok:
        split_sum_w(TOTAL, parts)
    else:
        with pytest.raises(ValueError, match="add up"):
            split_sum_w(TOTAL, parts)


def test_sum_fails_with_a_meter_reversed():
    with pytest.raises(ValueError, match="add up"):
        split_sum_w(TOTAL, dict(PARTS, cp_int=-PARTS["cp_int"]))


@pytest.mark.parametrize("total, parts", [(TOTAL, {}), (TOTAL, None), (0.0, PARTS), (-TOTAL, PARTS),
                                          (float("nan"), PARTS), (TOTAL, dict(PARTS, pfd=float("nan")))])
def test_sum_garbled_fails(total, parts):
    with pytest.raises(ValueError):
        split_sum_w(total, parts)


def _data(skip=None, zero=None):
    d = {"time": T}
    for k, b in enumerate(BLOCKS):
        if b != skip:
            d[f"i(vm_{b})"] = np.full(5, 0.0 if b == zero else -(k + 1) * 0.1e-3)
    return d


def test_block_figures_from_the_meters():
    p = lb.block_power_figures(_data(), 1.2, 0.0, 10e-9, 1.2 * 3.6e-3)
    assert list(p) == BLOCKS
    assert [p[b] for b in BLOCKS] == pytest.approx([1.2 * (k + 1) * 0.1e-3 for k in range(8)], rel=1e-12, abs=0)


def test_block_figures_missing_meter_fails():
    with pytest.raises(lb.BenchError, match="no meter current for counter"):
        lb.block_power_figures(_data(skip="counter"), 1.2, 0.0, 10e-9, 1.2 * 3.6e-3)


def test_block_figures_unmetered_block_fails():
    # a block whose supply bypasses its meter reads zero: the sum falls short of the supply's
    with pytest.raises(lb.BenchError, match="add up"):
        lb.block_power_figures(_data(zero="div2"), 1.2, 0.0, 10e-9, 1.2 * 3.6e-3)


# ---- a metered body of resistors in ngspice --------------------------------------------------------------

LEAVES = """.subckt load a vdd vss r=1k
ra vdd vss {r}
rb a vss 1e9
.ends load
.subckt drive a vdd vss
ra vdd a 12k
.ends drive
.subckt sink a vdd vss
ra a vss 12k
.ends sink
.subckt wire a vss
ra a vss 1e9
.ends wire
"""
TOY = """.subckt pll ref vdd vss
xpfd ref vdd vss load r=2.4k
xcpi up vdd vss sink
xcpp up vdd vss drive
xvco ref vdd vss load r=1.2k
xd2s ref vdd vss load r=3.6k
xdiv2 ref vdd vss load r=4.8k
xcnt ref vdd vss load r=6k
xpre ref vdd vss load r=7.2k
xw ref vss wire
.ends pll
"""


def test_ngspice_metered_body_known_answers(tmp_path):
    # each block's supply power: V^2 / R of its resistor; cp_prop drives 1.2 V / 24 kohm through the signal net
    # up into cp_int's resistor, and that supply power is cp_prop's (60 uW), cp_int draws none from vdd
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: this check can't run")
    deck = "\n".join([
        "* metered toy pll", LEAVES + lb.metered_subckt(TOY), "vdd vdd 0 1.2", lb.meter_sources(), "vref ref 0 0",
        "xpll ref " + " ".join(f"vdd_{b}" for b in BLOCKS) + " 0 pll_metered",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save i(vdd) " + " ".join(f"i(vm_{b})" for b in BLOCKS), "tran 0.1n 10n",
        "wrdata toy.txt i(vdd) " + " ".join(f"i(vm_{b})" for b in BLOCKS), "quit", ".endc", ".end", ""])
    (tmp_path / "toy.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    d = read_wrdata(tmp_path / "toy.txt")
    from pllmeas.power import avg_power_w
    total = avg_power_w(d["time"], d["i(vdd)"], 1.2, 1e-9, 9e-9)
    p = lb.block_power_figures(d, 1.2, 1e-9, 9e-9, total)
    want = {"pfd": 1.44 / 2.4e3, "cp_int": 0.0, "cp_prop": 1.44 / 24e3, "vco": 1.44 / 1.2e3, "d2s": 1.44 / 3.6e3,
            "div2": 1.44 / 4.8e3, "counter": 1.44 / 6e3, "preset": 1.44 / 7.2e3}
    for b in BLOCKS:
        assert p[b] == pytest.approx(want[b], rel=1e-6, abs=1e-12), b
    assert p["vco"] == pytest.approx(1.2e-3, rel=1e-6, abs=0)
    assert sum(p.values()) == pytest.approx(total, rel=1e-6, abs=0)
