# ---- tests: scripts/spe_split.py (row spe's spread, block by block) ----
import math
import os
import re

import pytest

from scripts import spe_split as ss

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "spe_split_cells.spice")
DECK = os.path.join(ROOT, "benches", "spe_split.sp")


@pytest.fixture(scope="module")
def nets():
    return ss.subckts(open(CASE).read())


def draws(text, sub):
    """(model, params) of each MOS that takes draws (mismatch on), in order, inside .subckt sub."""
    body = ss.subckts(text)[sub][1]
    out = []
    for ln in body:
        if ss.mos_index(ln) is not None and "mm_ok=0" not in ln:
            t = ln.split()
            out.append((t[5], tuple(t[6:])))
    return out


def test_header_known_answer():
    h = ss.header("tt", 3, "/k").splitlines()
    assert h[1] == ".lib /k/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch"
    assert ".lib /k/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch" in h
    assert ".option seed=3 num_threads=1" in h and ".temp 27" in h and ".param vdd=1.2" in h
    assert h[-1] == ".include cells.spice"
    s = ss.header("slow", 4, "/k")
    assert "mos_ss_mismatch" in s and "res_wcs_mismatch" in s and ".temp 125" in s and "vdd=1.14" in s
    f = ss.header("fast", 4, "/k", mismatch=False)
    assert "mos_ff\n" in f and "_mismatch" not in f and ".temp -40" in f
    with pytest.raises(ValueError):
        ss.header("nokit", 1, "/k")


def test_mm_off_known_answer():
    ln = "XMNO out gdo y vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1"
    assert ss.mm_off(ln) == [ln + " mm_ok=0", "XMNO_mmd 0 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1"]
    for bad in ("XCD dump vss cap_cmim w=4e-6 l=4e-6 m=1", ln + " mm_ok=1", "xir ri ref vdd vss sg13g2_inv_1"):
        with pytest.raises(ValueError):
            ss.mm_off(bad)


@pytest.mark.parametrize("dev, blk", [("MNO", "switches"), ("MPG2", "switches"), ("MBO", "buffer"),
                                      ("MBPT", "buffer"), ("MPS3", "sources"), ("MNBC", "sources"),
                                      ("MNC5", "sources"), ("MND", "sources")])
def test_cp_block(dev, blk):
    assert ss.cp_block(dev) == blk


def test_cp_block_unknown_device_fails():
    with pytest.raises(ValueError):
        ss.cp_block("MZZ1")


@pytest.mark.parametrize("config", ss.CONFIGS + ("none", "not_pfd", "not_rest", "dev:MNO+MBO"))
def test_every_device_keeps_its_draws(nets, config):
    # each subcircuit takes the same draws in the same order as with mismatch everywhere
    ref = ss.cells("all", nets, nets)
    txt = ss.cells(config, nets, nets)
    for sub in ("pfd", "cp_int", "cp_prop", "bias", "vc_preset", "delay_cell"):
        assert draws(txt, sub) == draws(ref, sub)
    for std in ("sg13g2_inv_1", "sg13g2_buf_2"):
        if std + "_mmoff" in ss.subckts(txt):
            assert draws(txt, std + "_mmoff") == draws(open(CASE).read(), std)
    assert "mm_ok=0" not in ref


def test_one_block_alone(nets):
    c = ss.subckts(ss.cells("buffer", nets, nets))
    cpi = c["cp_int"][1]
    assert "XMBO dump o1 vss vss sg13_lv_nmos w=1.2u l=1u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u" in cpi
    for dev in ("XMNR", "XMPS0", "XMNO"):
        ln = next(x for x in cpi if x.startswith(dev + " "))
        assert ln.endswith(" mm_ok=0")
        assert cpi[cpi.index(ln) + 1].startswith(dev + "_mmd 0 0 0 0 ")
    assert all("mm_ok=0" in x for x in c["cp_prop"][1] if x.startswith("XM") and "_mmd" not in x)
    assert "xir ri ref vdd vss sg13g2_inv_1_mmoff" in c["pfd"][1]
    assert "xinv preset preset_n vdd vss sg13g2_inv_1_mmoff" in c["vc_preset"][1]
    assert "sg13g2_buf_2_mmoff" in c and "sg13g2_inv_1_mmoff" in c
    p = ss.subckts(ss.cells("pfd", nets, nets))
    assert "xir ri ref vdd vss sg13g2_inv_1" in p["pfd"][1]
    assert "xinv preset preset_n vdd vss sg13g2_inv_1_mmoff" in p["vc_preset"][1]
    assert not any("mm_ok=0" in x for x in p["pfd"][1])
    assert "XCD dump vss cap_cmim w=4e-6 l=4e-6 m=1" in p["cp_int"][1]


def test_named_devices_alone(nets):
    c = ss.subckts(ss.cells("dev:MNO", nets, nets))
    on = [x.split()[0] for x in c["cp_int"][1] if ss.mos_index(x) is not None and "mm_ok=0" not in x]
    assert on == ["XMNR_mmd", "XMPS0_mmd", "XMNO", "XMBO_mmd"]
    with pytest.raises(ValueError):
        ss.cells("dev:MNO+MZZ", nets, nets)


def test_cells_missing_subckt_or_config_fails(nets):
    part = {k: v for k, v in nets.items() if k != "bias"}
    with pytest.raises(ValueError):
        ss.cells("all", part, nets)
    with pytest.raises(ValueError):
        ss.cells("dump", nets, nets)
    with pytest.raises(ValueError):
        ss.subckts(".subckt pfd a b\nXM1 a b 0 0 sg13_lv_nmos w=1u l=1u\n")


def test_deck_assembly():
    d = open(DECK).read()
    t = ss.deck(d, "switches", (0.4075, 13, 58), 5e-12)
    assert ".param vhold=0.4075 code=13 pcode=58 dt=5e-12" in t
    assert re.search(r"^xcpi .* cp_int$", t, re.M) and re.search(r"^xcpp .* cp_prop$", t, re.M)
    assert re.search(r"^xbr ref_i rsrc vddd 0 sg13g2_buf_2_mmoff$", t, re.M)
    a = ss.deck(d, "all", (0.5418, 17, 58))
    assert re.search(r"^xbr ref_i rsrc vddd 0 sg13g2_buf_2$", a, re.M) and "dt=0\n" in a
    with pytest.raises(ValueError):
        ss.deck(d.replace(".param vhold=", ".param vh="), "all", (0.5, 17, 58))


LOG = """qx = 1e-19
spe_split_begin
i_d_ua = 350.2
vgp_mv = 810.1
vgn_mv = 290.0
q_cycle_2_fc = -0.30
q_cycle_3_fc = -0.281
q_cycle_4_fc = -0.279
q_settled_fc = -0.28
q_agree_fc = 0.002
settled = 1
vctrl_move_mv = -0.03
spe_split_end
"""


def test_parse_log_known_answer():
    f = ss.parse_log(LOG)
    assert f["q_settled_fc"] == -0.28 and f["settled"] == 1 and f["q_cycles"] == [-0.30, -0.281, -0.279]


@pytest.mark.parametrize("bad", [
    "",
    LOG.replace("spe_split_end\n", ""),
    LOG.replace("q_settled_fc = -0.28", "q_settled_fc = nan"),
    LOG.replace("q_settled_fc = -0.28", "q_settled_fc = -0.28 fC"),
    LOG.replace("q_settled_fc = -0.28\n", ""),
    LOG.replace("q_cycle_3_fc = -0.281\n", ""),
    LOG.replace("settled = 1", "settled = "),
])
def test_parse_log_garbled_fails(bad):
    with pytest.raises(ValueError):
        ss.parse_log(bad)


def test_table_known_answer_both_orders():
    seeds = [1, 2, 3]
    q = {"all": {1: 0.1, 2: -0.3, 3: 0.2}, "pfd": {1: 0.1, 2: -0.3, 3: 0.2},
         "buffer": {1: -0.1, 2: 0.3, 3: -0.2}, "rest": {1: 0.0, 2: 0.05, 3: -0.05}}
    rows, ps = ss.table(q, 0.01, seeds)
    r = {x[0]: x for x in rows}
    # the charge falls as dt rises: +0.1 fC at dt = 0 is zero at dt = +10 ps (fb 10 ps late)
    assert ps["all"] == pytest.approx([10.0, -30.0, 20.0])
    assert r["all"][3] == pytest.approx(-30.0) and r["all"][4] == 2
    assert r["all"][1] == pytest.approx(0.0)
    assert r["all"][2] == pytest.approx(math.sqrt((10 ** 2 + 30 ** 2 + 20 ** 2) / 2))
    assert r["pfd"][5] == pytest.approx(1.0) and r["buffer"][5] == pytest.approx(-1.0)
    assert r["buffer"][3] == pytest.approx(30.0)
    # the worst is the largest magnitude whichever sign and place it has
    q2 = {"all": {1: -0.3, 2: 0.1, 3: 0.29}}
    rows2, _ = ss.table(q2, 0.01, seeds)
    assert rows2[0][3] == pytest.approx(-30.0) and rows2[0][4] == 1
    q3 = {"all": {1: 0.29, 2: 0.1, 3: -0.3}}
    rows3, _ = ss.table(q3, 0.01, seeds)
    assert rows3[0][3] == pytest.approx(-30.0) and rows3[0][4] == 3


def test_table_missing_or_wrong_inputs_fail():
    with pytest.raises(ValueError):
        ss.table({"all": {1: 0.1, 2: 0.2}}, 0.01, [1, 2, 3])
    with pytest.raises(ValueError):
        ss.table({"pfd": {1: 0.1, 2: 0.2, 3: 0.0}}, 0.01, [1, 2, 3])
    with pytest.raises(ValueError):
        ss.table({"all": {1: 0.1, 2: 0.2, 3: 0.0}}, -0.01, [1, 2, 3])
