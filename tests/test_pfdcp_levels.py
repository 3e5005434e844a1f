"""scripts/pfdcp_levels.py: lock points, ranges, levels and codes on a made-up two-band record worked by hand
(tests/cases/pfdcp_levels_two_band.txt, pfdcp_levels_table.svh); both orders where a band, a code or an end
is picked; a missing, repeated or garbled figure, a missing end or table entry and a record that disagrees
with itself fail; the deck's block is the generator's output."""
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import pfdcp_levels as P  # noqa: E402

REC = (ROOT / "tests/cases/pfdcp_levels_two_band.txt").read_text()
TAB = (ROOT / "tests/cases/pfdcp_levels_table.svh").read_text()


def runs(text=REC):
    corner, r = P.parse_record(text, bands=2)
    assert corner == "slow"
    return r


def test_lock_points_by_hand():
    # -40 C: own picks M6, M7 in band 1 (nearer 0.5 than 1.0 GHz in ratio), M8..M10 in band 0; band 0 above
    # the preset quarters per 0.2 V, so M8 (0.8 GHz) sits at 0.5 + 0.1 log2(1 / 0.8), not 0.2 log2
    e = P.end_lock(runs(), -40, bands=2)
    want = {(6, 1): 0.5 + 0.2 * math.log2(0.5 / 0.6), (7, 1): 0.5 + 0.2 * math.log2(0.5 / 0.7),
            (8, 0): 0.5 + 0.1 * math.log2(1 / 0.8), (9, 0): 0.5 + 0.1 * math.log2(1 / 0.9), (10, 0): 0.5,
            # held from 125 C, where every target picks band 0
            (6, 0): 0.5 + 0.1 * math.log2(1 / 0.6), (7, 0): 0.5 + 0.1 * math.log2(1 / 0.7)}
    assert e["lock"].keys() == want.keys()
    for k, v in want.items():
        assert e["lock"][k] == pytest.approx(v, abs=1e-9)
    assert e["lock"][(8, 0)] == pytest.approx(0.532193, abs=1e-6)
    assert e["lock"][(6, 1)] == pytest.approx(0.447393, abs=1e-6)
    # 125 C: band 0 halves per 0.2 V from 0.8 GHz at 0.55 V; held from -40 C: M6, M7 in band 1
    e = P.end_lock(runs(), 125, bands=2)
    assert e["lock"][(10, 0)] == pytest.approx(0.485614, abs=1e-6)
    assert e["lock"][(7, 1)] == pytest.approx(0.388529, abs=1e-6)
    assert len(e["lock"]) == 7


def test_half_step_ranges_by_hand():
    # -40 C: band 0's interval 0.707 .. 1.414 GHz (its one step, ln 2, mirrored above) -> 0.4 .. 0.55 V;
    # band 1 (mirrored below) 0.354 .. 0.707 GHz -> 0.4 .. 0.6 V; band 0 picked at 125 C, 0.566 .. 1.131 GHz
    # -> 0.4644 .. 0.5822 V: range 0.4 .. 0.6, both ends the run's own picks
    e = P.end_lock(runs(), -40, bands=2)
    assert e["lo"][0] == pytest.approx(0.4, abs=1e-9)
    assert e["hi"][0] == pytest.approx(0.6, abs=1e-9)
    assert "band 1 picked at -40 C, slow side" == e["hi"][1]
    # 125 C: own band 0 0.566 .. 1.131 GHz -> 0.45 .. 0.65 V; held bands 0 and 1 from -40 C -> 0.3856 ..
    # 0.5856 V: the low end from a held band, the high end from the own pick
    e = P.end_lock(runs(), 125, bands=2)
    assert e["lo"][0] == pytest.approx(0.55 - 0.2 * math.log2(2 ** 0.5 / 0.8), abs=1e-9)
    assert e["lo"][1].endswith("picked at -40 C, fast side")
    assert e["hi"] == (pytest.approx(0.65, abs=1e-9), "band 0 picked at 125 C, slow side")
    assert e["gaps"] == []


def test_pick_interval_and_pick_both_orders():
    assert P.pick_interval([1.0, 0.5], 0) == pytest.approx((2 ** -0.5, 2 ** 0.5))
    assert P.pick_interval([1.0, 0.5], 1) == pytest.approx((0.5 * 2 ** -0.5, 2 ** -0.5))
    # the inner band's sides: its own neighbours' steps, not the same
    lo, hi = P.pick_interval([2.0, 1.0, 0.25], 1)
    assert (lo, hi) == pytest.approx((0.5, 2 ** 0.5))
    # nearest in ratio, not in difference: 0.7 GHz between 1.0 and 0.5 is nearer 0.5 in ratio (0.707 splits)
    assert P.pick([1.0, 0.5], 0.7) == 1
    assert P.pick([1.0, 0.5], 0.72) == 0
    assert P.pick([0.5, 1.0], 0.7) == 0
    assert P.pick([0.5, 1.0], 0.72) == 1


def test_levels_and_codes():
    t = P.parse_table(TAB)
    levels, lp, _ = P.corner_levels(runs(), t, 125, bands=2)
    # own end (125 C) first: 0.3856 (outward from 0.38561) .. 0.65, then -40 C: 0.4 .. 0.6; code = 10 b + M
    assert [(v, T) for v, T, _ in levels] == [(0.3856, 125), (0.5178, 125), (0.65, 125),
                                              (0.4, -40), (0.5, -40), (0.6, -40)]
    assert [c for _, _, (c, _) in levels] == [17, 9, 6, 17, 10, 6]
    assert lp[0] == pytest.approx((0.388529, 0.633007), abs=1e-6)
    assert lp[1] == pytest.approx((0.402915, 0.573697), abs=1e-6)
    # the other end first when the corner's own temperature is -40 C
    levels, lp2, _ = P.corner_levels(runs(), t, -40, bands=2)
    assert [T for _, T, _ in levels] == [-40] * 3 + [125] * 3
    assert lp2 == [lp[1], lp[0]]
    # neither end (tt 27 C): the union in three levels, codes from both ends' lock points
    levels, lp3, _ = P.corner_levels(runs(), t, 27, bands=2)
    assert [(v, T, c) for v, T, (c, _) in levels] == [(0.3856, 27, 17), (0.5178, 27, 9), (0.65, 27, 6)]
    assert lp3[0] == lp3[1] == pytest.approx((0.388529, 0.633007), abs=1e-6)


def test_ends_swapped_swap_the_results():
    # the same record with its ends' labels swapped: each end's lock points and range follow their section
    sw = REC.replace("temp_-40/", "temp_X/").replace("temp_125/", "temp_-40/").replace("temp_X/", "temp_125/")
    a, b = runs(), runs(sw)
    for t, u in ((-40, 125), (125, -40)):
        ea, eb = P.end_lock(a, t, 2), P.end_lock(b, u, 2)
        assert ea["lock"] == pytest.approx(eb["lock"])
        assert (ea["lo"][0], ea["hi"][0]) == pytest.approx((eb["lo"][0], eb["hi"][0]))
    # tt's union takes its low end from 125 C in one and from "-40 C" in the other: the same span
    t = P.parse_table(TAB)
    assert P.corner_levels(a, t, 27, 2)[0] == P.corner_levels(b, t, 27, 2)[0]


def test_nearest_code_both_orders_and_tie():
    t = {(6, 0): 30, (7, 0): 20, (8, 0): 10}
    assert P.nearest_code(t, {(6, 0): 0.40, (7, 0): 0.50}, 0.44) == (30, (6, 0))
    assert P.nearest_code(t, {(7, 0): 0.50, (6, 0): 0.40}, 0.44) == (30, (6, 0))
    assert P.nearest_code(t, {(6, 0): 0.40, (7, 0): 0.50}, 0.46) == (20, (7, 0))
    assert P.nearest_code(t, {(7, 0): 0.50, (6, 0): 0.40}, 0.46) == (20, (7, 0))
    # a tie takes the larger code, whichever comes first
    assert P.nearest_code(t, {(8, 0): 0.40, (7, 0): 0.50}, 0.45)[0] == 20
    assert P.nearest_code(t, {(7, 0): 0.50, (8, 0): 0.40}, 0.45)[0] == 20


def test_lock_v_segments_and_sort():
    pts = [(0.3, 2.0), (0.5, 1.0), (0.7, 0.25)]
    assert P.lock_v(pts, 0.5) == pytest.approx(0.6)          # second segment: quarters per 0.2 V
    assert P.lock_v(pts, 1.5) == pytest.approx(0.3 + 0.2 * math.log2(2 / 1.5))
    assert P.lock_v(list(reversed(pts)), 0.5) == pytest.approx(0.6)
    assert P.lock_v(pts, 4.0) == pytest.approx(0.1)          # end line extended
    with pytest.raises(ValueError, match="flat"):
        P.lock_v([(0.3, 1.0), (0.5, 1.0), (0.7, 0.5)], 1.2)


@pytest.mark.parametrize("edit, msg", [
    (("f_b1_hi_ghz = 0.25\n", ""), "f_b1_hi_ghz missing"),
    (("hold_0p9_mv = 166.015\n", ""), "hold_0p9_mv missing"),
    (("preset_v = 0.5\n", "preset_v = 0.5\npreset_v = 0.5\n"), "preset_v found twice"),
    (("window_hi_v = 0.7\n", "window_hi_v = 0.7x\n"), "not a number"),
    (("window_hi_v = 0.7\n", "window_hi_v = nan\n"), "not a number"),
    (("f_b0_lo_ghz = 2.0\n", "f_b0_lo_ghz = -2.0\n"), "not positive"),
    (("pick_0p8_band = 0\n", "pick_0p8_band = 2\n"), "not a band"),
    (("## figures of spec/ring/slow_temp_125/run.log", "## figures of spec/ring/slow_temp_27/run.log"),
     r"ends \[-40, 27\]"),
    (("## figures of spec/ring/slow_temp_125/run.log", "## figures of spec/ring/fast_temp_125/run.log"),
     "two corners"),
])
def test_bad_record_fails(edit, msg):
    bad = REC.replace(*edit, 1)
    assert bad != REC
    with pytest.raises(ValueError, match=msg):
        P.parse_record(bad, bands=2)


def test_no_section_fails():
    with pytest.raises(ValueError, match="no `## figures"):
        P.parse_record("window_lo_v = 0.3\n", bands=2)


@pytest.mark.parametrize("edit, msg", [
    (("pick_0p7_band = 1\n", "pick_0p7_band = 0\n"), "the record picked 0"),
    (("move_0p9_mv = 15.2003\n", "move_0p9_mv = 15.25\n"), "move"),
    (("hold_0p7_mv = 38.529\n", "hold_0p7_mv = 39.0\n"), "held from -40 C"),
    (("window2_lo_v = 0.35\n", "window2_lo_v = 0.351\n"), "window2_lo_v"),
])
def test_record_that_disagrees_fails(edit, msg):
    bad = REC.replace(*edit, 1)
    assert bad != REC
    r = runs(bad)
    with pytest.raises(ValueError, match=msg):
        for t in P.ENDS:
            P.end_lock(r, t, bands=2)


def test_table_entry_missing_or_twice_fails():
    t = P.parse_table(TAB)
    assert t[(7, 1)] == 17 and len(t) == 10
    short = P.parse_table(TAB.replace("    {4'd7, 3'd1}: code = 6'd17;\n", ""))
    with pytest.raises(ValueError, match="no table entry for M=7 band 1"):
        P.corner_levels(runs(), short, 125, bands=2)
    with pytest.raises(ValueError, match="twice"):
        P.parse_table(TAB + "    {4'd7, 3'd1}: code = 6'd17;\n")
    with pytest.raises(ValueError, match="no table entry"):
        P.parse_table("// empty\n")


def test_deck_block_is_the_generators(tmp_path):
    deck = (ROOT / "benches/pfdcp.sp").read_text()
    cmd = [l for l in deck.splitlines() if l.startswith("*   python3 scripts/pfdcp_levels.py")]
    assert len(cmd) == 1
    args = cmd[0].split()[3:]
    i = args.index("--deck")
    copy = tmp_path / "pfdcp.sp"
    copy.write_text(deck)
    args[i + 1] = str(copy)
    subprocess.run([sys.executable, str(ROOT / "scripts/pfdcp_levels.py")] + args, cwd=ROOT, check=True)
    assert copy.read_text().replace(str(copy), "benches/pfdcp.sp") == deck


def test_replace_block_needs_one_pair():
    with pytest.raises(ValueError, match="marker"):
        P.replace_block("no markers\n", "x\n")
    d = f"a\n{P.BEGIN}\nold\n{P.END}\nb\n"
    assert P.replace_block(d, f"{P.BEGIN}\nnew\n{P.END}\n") == f"a\n{P.BEGIN}\nnew\n{P.END}\nb\n"


CTRL = ("  parameter logic [5:0] PCODE       = 6'd{a},  // bands 1..7\n"
        "  parameter logic [5:0] PCODE_B0    = 6'd{b},  // band 0\n")


def test_pcodes_from_the_logic_and_by_band():
    assert P.parse_pcodes(CTRL.format(a=58, b=63)) == {"PCODE": 58, "PCODE_B0": 63}
    assert P.parse_pcodes(CTRL.format(a=63, b=58)) == {"PCODE": 63, "PCODE_B0": 58}
    assert P.parse_pcodes((ROOT / "rtl/pll_ctrl.sv").read_text()) == {"PCODE": 58, "PCODE_B0": 63}
    pc = {"PCODE": 58, "PCODE_B0": 63}
    assert [P.pcode_of(pc, b) for b in range(8)] == [63] + [58] * 7
    assert [P.pcode_of({"PCODE": 63, "PCODE_B0": 58}, b) for b in (0, 1)] == [58, 63]
    for b in (-1, 8):
        with pytest.raises(ValueError):
            P.pcode_of(pc, b)


@pytest.mark.parametrize("text", [CTRL.format(a=58, b=63).splitlines()[0], CTRL.format(a=58, b=63).splitlines()[1],
                                  CTRL.format(a=58, b=63) * 2, CTRL.format(a=0, b=63), CTRL.format(a=58, b=64),
                                  CTRL.format(a="x", b=63), ""])
def test_pcodes_missing_twice_or_garbled_fail(text):
    with pytest.raises(ValueError):
        P.parse_pcodes(text)


def test_level_pcodes_follow_the_nearest_lock_points_band():
    # the two-band record's slow levels: nearest lock points M7 b1, M9 b0, M6 b0, M7 b1, M10 b0, M6 b0
    t = P.parse_table(TAB)
    levels, _, _ = P.corner_levels(runs(), t, 125, bands=2)
    bands = [b for _, _, (_, (_, b)) in levels]
    assert bands == [1, 0, 0, 1, 0, 0]
    assert [P.pcode_of({"PCODE": 58, "PCODE_B0": 63}, b) for b in bands] == [58, 63, 63, 58, 63, 63]
    assert [P.pcode_of({"PCODE": 63, "PCODE_B0": 58}, b) for b in bands] == [63, 58, 58, 63, 58, 58]


def test_deck_levels_carry_their_bands_pcode():
    # every level in the deck: lpc is 63 where its nearest lock point is in band 0, else 58
    lines = (ROOT / "benches/pfdcp.sp").read_text().splitlines()
    seen = 0
    for i, l in enumerate(lines):
        if l.strip().startswith("* level ") and "nearest lock point" in l:
            band = int(l.split("band")[1])
            pc = [x for x in lines[i + 1:i + 5] if x.strip().startswith("let lpc[")]
            assert len(pc) == 1 and int(pc[0].split("=")[1]) == (63 if band == 0 else 58), l
            seen += 1
    assert seen == 21                                         # tt 3, slow 6, fast 6, ss_cold 3, ff_hot 3


NAMED = [("tt", 27.0, 1.2, "tt", "typ"), ("slow", 125.0, 1.14, "ss", "wcs"), ("fast", -40.0, 1.26, "ff", "bcs")]
CROSS = [{"name": "ss_cold", "process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs"},
         {"name": "ff_hot", "process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs"},
         {"name": "ff_wcs", "process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs"},
         {"name": "ss_bcs", "process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs"}]


def test_crossing_plan_nearest_record_by_process():
    want = [("ss_cold", "slow", False), ("ff_hot", "fast", False), ("ff_wcs", "fast", True),
            ("ss_bcs", "slow", True)]
    assert P.crossing_plan(NAMED, CROSS) == want
    # the named corners in another order: the same
    assert P.crossing_plan(list(reversed(NAMED)), CROSS) == want
    # the crossings in another order: each keeps its own
    assert P.crossing_plan(NAMED, list(reversed(CROSS))) == list(reversed(want))
    # the project's own crossings (scripts/crossings.py) and limits
    named = P.corners_of((ROOT / "signoff/pll.limits.toml").read_text(), with_process=True)
    from scripts import crossings
    assert P.crossing_plan(named, crossings.CORNERS) == want


@pytest.mark.parametrize("edit, msg", [
    (lambda n, x: (n, [dict(x[0], temp=27)]), "not a ring end"),
    (lambda n, x: (n + [("slow2", 125.0, 1.2, "ss", "wcs")], x), "2 named corners of process ss"),
    (lambda n, x: ([c for c in n if c[0] != "fast"], x), "0 named corners of process ff"),
    (lambda n, x: (n, [{k: v for k, v in x[0].items() if k != "process"}]), "no process"),
])
def test_crossing_plan_bad_input_fails(edit, msg):
    n, x = edit(NAMED, CROSS)
    with pytest.raises(ValueError, match=msg):
        P.crossing_plan(n, x)


def test_corners_of_with_process():
    named = P.corners_of((ROOT / "signoff/pll.limits.toml").read_text(), with_process=True)
    assert named == NAMED


def test_one_end_levels():
    # a crossed corner at -40 C runs that end's three levels alone, the same as the named corner's -40 C end
    t = P.parse_table(TAB)
    both, lp2, _ = P.corner_levels(runs(), t, 125, bands=2)
    one, lp1, _ = P.corner_levels(runs(), t, -40, bands=2, use=(-40,))
    assert one == both[3:] and lp1 == [lp2[1]]
    one, lp1, _ = P.corner_levels(runs(), t, 125, bands=2, use=(125,))
    assert one == both[:3] and lp1 == [lp2[0]]
    with pytest.raises(ValueError, match="without that end"):
        P.corner_levels(runs(), t, 125, bands=2, use=(-40,))


def test_deck_tells_crossings_apart():
    # slow and ff_hot share 125 C and 1.14 V: each asks the process; ss_cold (its own temperature and supply)
    # and the named tt and fast do not; ss_cold and ff_hot run one end (nend 1)
    d = (ROOT / "benches/pfdcp.sp").read_text()
    conds = {}
    for blk in d.split("\nif (")[1:]:
        head, body = blk.split("\n", 1)
        m = re.search(r"set corner = (\w+)", body.split("\nend\n")[0])
        if m:
            conds[m.group(1)] = (head, re.search(r"let nend = (\d)", body).group(1))
    assert set(conds) == {"tt", "slow", "fast", "ss_cold", "ff_hot"}
    assert conds["slow"][0].endswith("& (pss > 0.5)") and conds["ff_hot"][0].endswith("& (pss < 0.5)")
    for c in ("tt", "fast", "ss_cold"):
        assert "pss" not in conds[c][0]
    assert [conds[c][1] for c in ("tt", "slow", "fast", "ss_cold", "ff_hot")] == ["2", "2", "2", "1", "1"]
    assert f"let pss = idp lt {P.ISPLIT_UA:g}" in d


XRING = (ROOT / "tests/cases/pfdcp_levels_cross_ring.txt").read_text()
XHOLD = (ROOT / "tests/cases/pfdcp_levels_cross_ring_hold.txt").read_text()


def crossed(ring=XRING, hold=XHOLD):
    (c1, r), (c2, h) = P.parse_crossing(ring, "ring", bands=2), P.parse_crossing(hold, "ring_hold", bands=2)
    assert c1 == c2 == "ff_hot"
    return P.Crossed(r, h, 125)


def test_crossing_levels_by_hand():
    # 125 C alone: M6 picks band 1 (0.6 GHz nearer 0.5 than 0.8 in ratio), quartering per 0.2 V: 0.55 + 0.1
    # log2(0.5 / 0.6); M7..M10 band 0, halving per 0.2 V: 0.55 + 0.2 log2(0.8 / f)
    x = crossed()
    e = P.own_lock(x.ring, 125, bands=2)
    want = {(6, 1): 0.55 + 0.1 * math.log2(0.5 / 0.6), (7, 0): 0.55 + 0.2 * math.log2(0.8 / 0.7),
            (8, 0): 0.55, (9, 0): 0.55 + 0.2 * math.log2(0.8 / 0.9), (10, 0): 0.55 + 0.2 * math.log2(0.8 / 1.0)}
    assert e["lock"].keys() == want.keys()
    for k, v in want.items():
        assert e["lock"][k] == pytest.approx(v, abs=1e-9)
    # band 0's half step (ln 1.6 to band 1, mirrored above) -> 0.55 -+ 0.1 log2 1.6 = 0.4822 .. 0.6178 V;
    # band 1's (quartering) 0.5161 .. 0.5839 V lies inside
    assert e["lo"] == (pytest.approx(0.55 - 0.1 * math.log2(1.6), abs=1e-9), "band 0 picked at 125 C, fast side")
    assert e["hi"] == (pytest.approx(0.55 + 0.1 * math.log2(1.6), abs=1e-9), "band 0 picked at 125 C, slow side")
    levels, lp, ends = P.crossing_levels(x, P.parse_table(TAB), bands=2)
    # outward to 0.1 mV: 0.4821, 0.6179, the middle 0.55; nearest lock points M10 b0, M8 b0, M7 b0 (code 10 b + M)
    assert levels == [(0.4821, 125, (10, (10, 0))), (0.55, 125, (8, (8, 0))), (0.6179, 125, (7, (7, 0)))]
    assert lp == [pytest.approx((0.485614, 0.588529), abs=1e-6)]
    assert list(ends) == [125]


def test_crossing_levels_follow_the_bands_points():
    # band 0 twice as steep (quartering per 0.2 V): its half step narrows to 0.55 -+ 0.05 log2 1.6, the
    # range ends move in by half; M10's lock point to 0.55 + 0.1 log2 0.8
    ring = (XRING.replace("f_b0_lo_ghz = 1.6", "f_b0_lo_ghz = 3.2").replace("f_b0_hi_ghz = 0.4", "f_b0_hi_ghz = 0.2")
            .replace("move_0p7_mv = 38.5290", "move_0p7_mv = 19.2645").replace("move_0p9_mv = -33.9850", "move_0p9_mv = -16.9925")
            .replace("move_1p0_mv = -64.3856", "move_1p0_mv = -32.1928"))
    e = P.own_lock(crossed(ring).ring, 125, bands=2)
    assert e["lock"][(10, 0)] == pytest.approx(0.55 + 0.1 * math.log2(0.8), abs=1e-9)
    assert (e["lo"][0], e["hi"][0]) == pytest.approx((0.55 - 0.05 * math.log2(1.6), 0.55 + 0.05 * math.log2(1.6)))


@pytest.mark.parametrize("which, edit, msg", [
    ("ring", ("f_b1_hi_ghz = 0.125\n", ""), "ff_hot ring: f_b1_hi_ghz missing"),
    ("ring", ("move_0p8_mv = 0\n", "move_0p8_mv = 0\nmove_0p8_mv = 0\n"), "found twice"),
    ("ring", ("preset_v = 0.55\n", "preset_v = 0.55V\n"), "not a number"),
    ("ring", ("lock_margin_mv = 85.614\n", "lock_margin_mv = 85.614\n# exit 1\n"), "run failed"),
    ("ring", ("## figures of build/crossings/ff_hot.ring/spec/ring/ff_hot/run.log\n", "# no run log under x\n"),
     "run failed"),
    ("ring", ("ring/ff_hot/run.log", "ring/ff_wcs/run.log"), "a section of ring at ff_wcs"),
    ("ring", ("# make crossing-ring-ff_hot:", "# make crossing-ring_hold-ff_hot:"), "bench ring_hold, not ring"),
    ("ring", ("# make crossing-ring-ff_hot:", "# made by hand:"), "no `# make crossing"),
    ("hold", ("hold_0p9_mv = 70\n", ""), "ff_hot ring_hold: hold_0p9_mv missing"),
    ("hold", ("window2_hi_v = 0.7\n", "window2_hi_v = inf\n"), "not a number"),
    ("hold", ("band_hold_margin_mv = 60\n", "band_hold_margin_mv = 60\n## figures of build/crossings/ff_hot."
                                            "ring_hold/spec/ring_hold/ff_hot/run.log\n"), "2 `## figures"),
])
def test_bad_crossing_record_fails(which, edit, msg):
    text = XRING if which == "ring" else XHOLD
    bad = text.replace(*edit, 1)
    assert bad != text
    with pytest.raises(ValueError, match=msg):
        P.parse_crossing(bad, "ring" if which == "ring" else "ring_hold", bands=2)


@pytest.mark.parametrize("which, edit, msg", [
    ("ring", ("pick_0p6_band = 1\n", "pick_0p6_band = 0\n"), "the record picked 0"),
    ("ring", ("move_0p9_mv = -33.9850\n", "move_0p9_mv = -34.05\n"), "move"),
    ("hold", ("band_hold_margin_mv = 60\n", "band_hold_margin_mv = 70\n"), "band_hold_margin_mv"),
    ("hold", ("preset2_v = 0.5\n", "preset2_v = 0.71\n"), "outside window2"),
])
def test_crossing_record_that_disagrees_fails(which, edit, msg):
    text = XRING if which == "ring" else XHOLD
    bad = text.replace(*edit, 1)
    assert bad != text
    x = crossed(bad, XHOLD) if which == "ring" else crossed(XRING, bad)
    with pytest.raises(ValueError, match=msg):
        P.crossing_levels(x, P.parse_table(TAB), bands=2)


def generate(*extra):
    r = subprocess.run([sys.executable, str(ROOT / "scripts/pfdcp_levels.py"), *extra, "docs/runs/ring_tt.txt",
                        "docs/runs/ring_slow.txt", "docs/runs/ring_fast.txt"], cwd=ROOT, capture_output=True, text=True)
    return r


def corner_blocks(block):
    """{corner: its `if ... end` lines} of a generated block."""
    out = {}
    for blk in block.split("\nif (")[1:]:
        body = blk.split("\nend\n")[0]
        m = re.search(r"set corner = (\w+)", body)
        if m:
            out[m.group(1)] = body
    return out


def test_own_crossing_records_change_ff_hot_alone():
    cross = ["--crossing", "ff_hot", "docs/runs/crossings_ff_hot_ring.txt", "docs/runs/crossings_ff_hot_ring_hold.txt"]
    a, b = generate(), generate(*cross)
    assert a.returncode == 0 and b.returncode == 0, a.stderr + b.stderr
    ca, cb = corner_blocks(a.stdout), corner_blocks(b.stdout)
    assert set(ca) == set(cb) == {"tt", "slow", "fast", "ss_cold", "ff_hot"}
    for c in ("tt", "slow", "fast", "ss_cold"):
        assert ca[c] == cb[c], c
    # ff_hot at 1.14 V from its own record sits lower than fast's 125 C end at 1.26 V
    lv = [float(x) for x in re.findall(r"let lv\[\d\] = (\S+)", cb["ff_hot"])]
    assert lv == [0.4498, 0.476, 0.5023]
    assert "& (pss < 0.5)" in b.stdout.split("set corner = ff_hot")[0].rsplit("\nif (", 1)[1]


@pytest.mark.parametrize("args, msg", [
    (["--crossing", "ff_hot", "docs/runs/crossings_ff_wcs_ring.txt", "docs/runs/crossings_ff_hot_ring_hold.txt"],
     "a record of ff_wcs, not ff_hot"),
    (["--crossing", "ff_hot", "docs/runs/crossings_ff_hot_ring_hold.txt", "docs/runs/crossings_ff_hot_ring.txt"],
     "bench ring_hold, not ring"),
    (["--crossing", "ff_hot", "tests/cases/no_such_record.txt", "docs/runs/crossings_ff_hot_ring_hold.txt"],
     "No such file"),
    (["--crossing", "tt", "docs/runs/crossings_ff_hot_ring.txt", "docs/runs/crossings_ff_hot_ring_hold.txt"],
     "not a crossed corner"),
])
def test_crossing_option_bad_input_fails(args, msg):
    r = generate(*args)
    assert r.returncode != 0 and msg in r.stderr, r.stderr
