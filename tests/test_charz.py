"""benches/charz.py and benches/model.py: the pure parts of the characterisation (netlist wiring, readers,
lock-point choice, parameter file, pump-code table) against known answers; garbled inputs fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
import importlib.util  # noqa: E402

# benches/model.py under another name: `model` is the project's package of the loop model
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)
charz = model_bench.charz

CELLS = """* two cells
.subckt cp up up_b dn dn_b code5 code4 code3 code2 code1 code0 vbn vbp en out vdd vss
XM1 a b c d sg13_lv_nmos w=1u l=1u
.ends cp
.subckt delay_cell inp inn vbn vbp outp outn vdd vss
XM1 outn inp tail vss sg13_lv_nmos w=12u l=0.13u
XM3 tail vbn vss vss sg13_lv_nmos w=24u l=0.26u
+ ng=8
.ends delay_cell
.subckt old up up_b dn dn_b code3 code2 code1 code0 vbn vbp en out vdd vss
.ends old
"""
PLL = """.subckt pll ref vdd vss
xc1 vctrl vss cap_cmim w=210u l=210u
xc2 vbp vss cap_cmim w=28.3u l=28.3u
xw_vbp vbp vss cparasitic C=20f
.ends pll
"""


def test_ports_and_wiring_by_name():
    ports = charz.subckt_ports(CELLS, "delay_cell")
    assert ports == ["inp", "inn", "vbn", "vbp", "outp", "outn", "vdd", "vss"]
    nets = {p: p.upper() for p in ports}
    assert charz.instance("x1", "delay_cell", ports, nets) == "x1 INP INN VBN VBP OUTP OUTN VDD VSS delay_cell"
    del nets["vbn"]
    with pytest.raises(charz.CharzError, match="vbn"):
        charz.instance("x1", "delay_cell", ports, nets)
    with pytest.raises(charz.CharzError):
        charz.subckt_ports(CELLS, "nothere")


def test_code_bits_6_and_4():
    cp = charz.subckt_ports(CELLS, "cp")
    bits, unit = charz.code_bits(cp)
    assert bits == ["code5", "code4", "code3", "code2", "code1", "code0"] and unit == 1024
    n48 = charz.code_nets(cp, 48)                      # 110000: the two MSBs
    assert [n48[b] for b in bits] == ["vdd", "vdd", "0", "0", "0", "0"]
    n1 = charz.code_nets(cp, 1)                        # LSB only: a swapped bit order is caught
    assert n1["code0"] == "vdd" and n1["code5"] == "0"
    with pytest.raises(charz.CharzError):
        charz.code_nets(cp, 64)
    old = charz.subckt_ports(CELLS, "old")
    assert charz.code_bits(old)[1] == 256
    with pytest.raises(charz.CharzError):
        charz.code_bits(["up", "code1", "code0"])


def test_top_caps_and_tail():
    caps = charz.top_caps(PLL)
    assert caps["c1"] == "vctrl 0 cap_cmim w=210u l=210u"       # vss becomes the bench's ground
    assert caps["c2"] == "vbp 0 cap_cmim w=28.3u l=28.3u"
    assert caps["w_vbp"] == "vbp 0 cparasitic C=20f"
    with pytest.raises(charz.CharzError):
        charz.top_caps(PLL.replace("xc2 vbp", "xc2 vbq"))
    assert charz.tail_device(CELLS) == ("xm3", "tail")


def test_read_table_and_log_value(tmp_path):
    p = tmp_path / "dc.txt"
    p.write_text(" v-sweep vctl id\n 1.0 1.0 1e-6\n 0.9 0.9 2e-6\n 0.8 0.8 3e-6\n")
    d = charz.read_table(p, "v-sweep")
    assert d["id"][1] == pytest.approx(2e-6)
    for bad in (" v-sweep vctl id\n 1.0 1.0\n 0.9 0.9 2e-6\n 0.8 0.8 3e-6\n",
                " v-sweep vctl id\n 1.0 1.0 x\n 0.9 0.9 2e-6\n 0.8 0.8 3e-6\n",
                " time vctl id\n 1.0 1.0 1\n 0.9 0.9 2e-6\n 0.8 0.8 3e-6\n", ""):
        p.write_text(bad)
        with pytest.raises(charz.CharzError):
            charz.read_table(p, "v-sweep")
    with pytest.raises(charz.CharzError):
        charz.read_table(tmp_path / "none.txt", "v-sweep")
    assert charz.log_value("reff_0 = 4869.55\nfp_0 = 1.98988E+07\n", "fp_0") == pytest.approx(1.98988e7)
    for txt in ("reff_0 = 4869.55\n", "fp_0 = nan\n", "fp_0 = x\n"):
        with pytest.raises(charz.CharzError):
            charz.log_value(txt, "fp_0")


def test_mismatch():
    assert charz.mismatch(np.array([1.0, 1.1]), np.array([1.0, 0.9]))[1] == pytest.approx(0.2)


# a band table with a known answer: f = f0 exp(-5 (v - 0.4)), band b slower by 1.3^b
def table():
    vs = np.linspace(0.40, 0.70, 5)
    return {b: [(float(v), 2.0e9 / 1.3 ** b * math.exp(-5 * (v - 0.4))) for v in vs] for b in range(8)}


def test_interp_and_choice():
    t = table()
    v = charz.interp_band(t[2], 1.0e9)
    assert v == pytest.approx(0.4 + math.log(2.0 / 1.3 ** 2) / 5, abs=1e-9)     # exact in log f
    assert charz.interp_band(t[0], 5e9) is None                                   # outside: no answer
    assert charz.f_at(t[3], 0.55) == pytest.approx(2.0e9 / 1.3 ** 3 * math.exp(-0.75), rel=1e-9)
    # nearest at the preset 0.55 V: band 2 runs 0.56 GHz there ... 1.0 GHz needs band 0 (0.94 GHz)
    assert charz.choose_band(t, 1.0e9, 0.55) == 0
    assert charz.choose_band(t, 0.6e9, 0.55) == 2
    # unequal values in both orders: the band of the nearer frequency wins whichever way it is listed
    two = {5: [(0.4, 1.05e9), (0.7, 0.9e9)], 6: [(0.4, 1.2e9), (0.7, 0.95e9)]}
    assert charz.choose_band(two, 1.0e9, 0.7) == 6
    assert charz.choose_band(dict(reversed(list(two.items()))), 1.0e9, 0.7) == 6
    assert charz.choose_band(two, 1.0e9, 0.4) == 5
    # nearest in ratio, not in difference: 0.8 and 1.24 GHz for 1.0 GHz (differences 0.20 and 0.24, ratios
    # 1.25 and 1.24): the search keeps the faster band, since 0.8 x 1.24 > 1.0^2
    near = {0: [(0.4, 1.24e9), (0.7, 1.24e9)], 1: [(0.4, 0.8e9), (0.7, 0.8e9)]}
    assert charz.choose_band(near, 1.0e9, 0.5) == 0
    assert charz.choose_band(dict(reversed(list(near.items()))), 1.0e9, 0.5) == 0


def test_params_round_trip_and_garbled(tmp_path):
    p = tmp_path / "model_params.txt"
    charz.write_params(p, "tt", 66e-12, 1.67e-12, 167e-12, 0.38, 0.537, 116e-9, table(), {0.5: 4.87e3},
                       [(0.5, 0.39e-6, 0.40e-6)], (0.38, 0.76))
    r = charz.read_params(p)
    assert r["corner"] == "tt" and r["c1"] == pytest.approx(66e-12) and r["t_reset"] == pytest.approx(167e-12)
    assert r["window"] == (0.38, 0.76)
    assert len(r["ring"]) == 40 and r["ring"][0][0] == 0
    assert r["iunit"][0] == pytest.approx((0.5, 0.39e-6, 0.40e-6))
    text = p.read_text()
    for bad in (text.replace("c1 ", "c1 x"), text.replace("window 0.38000 0.76000", "window 0.38"),
                text + "c1 1e-12\n", text + "bogus 1\n", text.replace("ring 7", "ring 7 nan", 1),
                "\n".join(ln for ln in text.splitlines() if not ln.startswith("reff"))):
        p.write_text(bad)
        with pytest.raises(ValueError):
            charz.read_params(p)


TABLE_SVH = "".join(f"    {{4'd{m}, 3'd{b}}}: code = 6'd{m + b};\n" for m in range(6, 11) for b in range(8))


def test_pump_code_table(tmp_path):
    p = tmp_path / "t.svh"
    p.write_text("case ({m_sel, band_sel})\n" + TABLE_SVH + "endcase\n")
    t = model_bench.pump_code_table(p)
    assert t[(10, 1)] == 11 and t[(6, 7)] == 13 and len(t) == 40
    assert model_bench.pump_code_table(tmp_path / "none.svh") is None
    p.write_text(TABLE_SVH.replace("{4'd10, 3'd7}: code = 6'd17;", ""))
    with pytest.raises(ValueError):
        model_bench.pump_code_table(p)
    p.write_text(TABLE_SVH.replace("6'd17;", "6'd0;"))
    with pytest.raises(ValueError):
        model_bench.pump_code_table(p)


def test_pump_current_mean_of_sides():
    dc = {"vctrl": np.array([0.4, 0.6]), "pumps": {"i8": {"up": np.array([2e-6, 1e-6]),
                                                          "dn": np.array([4e-6, 3e-6])}}}
    mean, up, dn = model_bench.pump_current(dc, "i8", 0.5)
    assert (mean, up, dn) == pytest.approx((2.5e-6, 1.5e-6, 3.5e-6))


def test_bench_outside_signoff_fails(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(charz.CharzError, match="SIGNOFF_HEADER"):
        charz.Bench.from_env()


def square(t_rise, width, edge=20e-12, t_end=5e-9, step=1e-12, vdd=1.2):
    """A trapezoid pulse: 0 -> vdd at t_rise (edge long), back down at t_rise + width (mid-swing to mid-swing)."""
    t = np.arange(0.0, t_end, step)
    up = np.clip((t - (t_rise - edge / 2)) / edge, 0, 1)
    dn = np.clip((t - (t_rise + width - edge / 2)) / edge, 0, 1)
    return t, vdd * (up - dn)


def test_pulse_width_known_answer():
    t, v = square(1e-9, 167e-12)
    rise, width = charz.pulse_in(t, v, 0.6, 0.5e-9, 3e-9)
    assert rise == pytest.approx(1e-9, abs=0.5e-12)
    assert width == pytest.approx(167e-12, abs=0.5e-12)          # a factor of 2 or a missed edge is caught
    # an inverted signal (the falling edge first) has its rise at the pulse's end: the width is not 167 ps
    with pytest.raises(charz.CharzError):
        charz.pulse_in(t, 1.2 - v, 0.6, 0.5e-9, 1.1e-9)
    with pytest.raises(charz.CharzError):
        charz.pulse_in(t, v, 0.6, 1.5e-9, 3e-9)                  # no rise in the window
    t2, v2 = square(1e-9, 3e-9)
    with pytest.raises(charz.CharzError):
        charz.pulse_in(t2, v2, 0.6, 0.5e-9, 2e-9)                # does not fall before the window ends


def test_mean_period():
    rises = 1e-9 * np.arange(12) + 0.3e-9
    assert charz.mean_period(rises, 8) == pytest.approx(1e-9)
    assert charz.mean_period(rises * 2, 8) == pytest.approx(2e-9)
    with pytest.raises(charz.CharzError):
        charz.mean_period(rises[:8], 8)
    with pytest.raises(charz.CharzError):
        charz.mean_period(rises[::-1], 8)


def test_probe_swing_on_both_sides():
    # five points at vctrl 0.5 V, vdd 1.2 V (swing 0.7 V, 10 % = 70 mV): the low output 60 mV above, 60 mV
    # below, 80 mV above, 80 mV below vctrl, and on it with the tail out of saturation
    vc = np.full(5, 0.5)
    d = {"vctl": vc, "vbpv": vc + 0.002, "vds": np.array([0.3, 0.3, 0.3, 0.3, 0.1]),
         "vdss": np.full(5, 0.2), "vlo": vc + np.array([0.06, -0.06, 0.08, -0.08, 0.0]),
         "gain": np.full(5, 3.0), "vgt": np.full(5, 0.2)}
    assert list(charz.probe_ok(d, 1.2)) == [True, True, False, False, False]
    d["gain"] = np.array([3.0, 2.0, 3.0, 3.0, 3.0])     # the gain test alone
    d["vbpv"] = vc + np.array([0.002, 0.002, 0.002, 0.002, 0.0])
    assert list(charz.probe_ok(d, 1.2)) == [True, False, False, False, False]
    d["vgt"] = np.array([0.05, 0.2, 0.2, 0.2, 0.2])      # the load's overdrive alone
    assert list(charz.probe_ok(d, 1.2)) == [False, False, False, False, False]
    d["vgt"] = np.full(5, 0.2)
    d["vbpv"] = vc + np.array([0.02, 0.0, 0.0, 0.0, 0.0])  # vbp off vctrl by 20 mV
    assert list(charz.probe_ok(d, 1.2)) == [False, False, False, False, False]


def dc_text(vs, id_of=lambda v: 1e-3 * v):
    """A dc.txt as the dc run writes it (v-sweep, vctl a hair below it, id, vgt), rows in the order of vs."""
    rows = [" v-sweep vctl id vgt"] + [f" {v:.10e} {v - 1e-5:.10e} {id_of(v):.10e} 0.2" for v in vs]
    return "\n".join(rows) + "\n"


def test_read_dc_either_order_every_point(tmp_path):
    grid = charz.dc_grid()
    assert len(grid) == 81 and grid[0] == pytest.approx(0.2) and grid[-1] == pytest.approx(1.0)
    assert np.diff(grid) == pytest.approx(np.full(80, 0.01))
    p = tmp_path / "dc.txt"
    up_d, down_d = {}, {}
    for vs, out in ((grid, up_d), (grid[::-1], down_d)):      # the sweep upward and the old one downward
        p.write_text(dc_text(vs))
        out.update(charz.read_dc(p))
    for d in (up_d, down_d):
        assert d["vctl"][0] == pytest.approx(0.2 - 1e-5) and d["id"][-1] == pytest.approx(1e-3)
        assert np.all(np.diff(d["vctl"]) > 0)
    assert np.array_equal(up_d["id"], down_d["id"])
    # a sweep that stopped part-way, a missing point, a shifted grid, a missing column: each fails
    for bad in (dc_text(grid[:41]), dc_text(grid[::-1][:41]), dc_text(np.delete(grid, 30)),
                dc_text(grid + 0.005), dc_text(grid).replace(" vgt", " vgx")):
        p.write_text(bad)
        with pytest.raises(charz.CharzError):
            charz.read_dc(p)
