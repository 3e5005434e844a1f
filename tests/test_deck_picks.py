"""The worst-picks written in ngspice control language inside the sign-off decks, run on planted values.

How: each pick's code stands in its deck between '* pick NAME: begin' and '* pick NAME: end'. run() cuts that
block out of the real deck file (benches/pfdcp.sp, benches/ring.sp, benches/ring_hold.sp and their shared
benches/ring_window.inc: the deck's own code, not a copy; several blocks run one after the other), wraps it
in a small deck (a title, one resistor, and a .control part that plants the block's inputs with let and set,
then the block), runs `ngspice -b` with num_threads=1 in a folder of its own, and reads each figure printed as
"name = number". A run fails (DeckFailed) when ngspice exits non-zero, prints an error (as in a sign-off run,
an ngspice error voids the run) or reads past a vector's end, or prints no figure of the asked name or one that
is not a number. A test that plants a missing or garbled input expects that failure. No ngspice on the path
fails every test here, never skips. The picks covered: pfdcp's spe_ps, settle_ps, lock_cover_mv, isrc_margin_mv,
cascode_margin_mv, each level's margins over the legs on and each run's settled test (cycle_settle); the ring window's widest run (window_lo_v ..
window_hi_v, and the other end's), ring's f_lowest_ghz and f_highest_ghz, overlap_min_pct, ring_hold's
preset_bracket_pct, and the band pick (band_picks, in both ring decks) with lock_margin_mv (ring) and
band_hold_margin_mv (ring_hold) on the lock points behind them.
Blocks that print no figure of their own (pfdcp's level_margins, inside the level loop) are read through the
vectors they set, which the wrapper echoes after the block.

Known answers are worked by hand or from the law the planted points follow (in the comments beside them),
with unequal values where the worst stands first, in the middle and last, in both orders, a negative figure
where one can be negative, and entries past the used ones planted with values that would win if read."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PFDCP = ROOT / "benches/pfdcp.sp"
RING = ROOT / "benches/ring.sp"
RING_HOLD = ROOT / "benches/ring_hold.sp"
RING_WINDOW = ROOT / "benches/ring_window.inc"

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
ERROR = re.compile(r"error", re.IGNORECASE)
# ngspice reads an index past a vector's end as its last entry, with no more than this warning
RANGE = re.compile(r"Warning: (upper|lower) limit")


class DeckFailed(Exception):
    pass


def block(deck, name):
    """The deck's own code between its '* pick NAME: begin' and '* pick NAME: end' lines."""
    lines = deck.read_text().splitlines()
    b = [i for i, s in enumerate(lines) if s.strip() == f"* pick {name}: begin"]
    e = [i for i, s in enumerate(lines) if s.strip() == f"* pick {name}: end"]
    assert len(b) == 1 and len(e) == 1 and b[0] < e[0], f"{deck.name}: pick {name}: begin/end lines {b} {e}"
    return "\n".join(lines[b[0] + 1:e[0]])


def vec(name, values):
    out = [f"let {name} = vector({len(values)})"]
    out += [f"let {name}[{i}] = {v:.12g}" for i, v in enumerate(values)]
    return out


def run(tmp_path, deck, name, plants, reads=(), netlist=("r1 a 0 1k",)):
    """Figures printed by the block NAME of DECK (or the blocks of a tuple of names, in order) on the planted
    lines (a dict), in a deck of NETLIST's lines; DeckFailed as said above."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on the path: the deck picks can't be run")
    names = name if isinstance(name, tuple) else (name,)
    code = "\n".join(block(deck, n) for n in names)
    name = "_".join(names)
    # a read NAME:EXPR echoes the vector expression EXPR as NAME (an entry of a vector, pick[2])
    echoes = []
    for r in reads:
        nm, ex = r.split(":") if ":" in r else (r, r)
        echoes += [f"let {nm}_read = {ex}", f'echo "{nm} = $&{nm}_read"']
    text = "\n".join(["* deck pick " + name, *netlist, ".control", "set num_threads=1", *plants, code,
                      *echoes, "quit 0", ".endc", ".end", ""])
    work = tmp_path / name
    work.mkdir(exist_ok=True)
    (work / "pick.sp").write_text(text)
    env = dict(os.environ, HOME=str(work))
    p = subprocess.run([exe, "-b", "pick.sp"], cwd=work, env=env, capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    if p.returncode != 0:
        raise DeckFailed(f"ngspice exit {p.returncode}\n{out}")
    bad = [s for s in out.splitlines() if ERROR.search(s) or RANGE.search(s)]
    if bad:
        raise DeckFailed("\n".join(bad) + "\n" + out)
    figs = {}
    for s in p.stdout.splitlines():
        m = FIGURE.match(s.strip())
        if m:
            if m.group(1) in figs:
                raise DeckFailed(f"{m.group(1)} printed twice\n{out}")
            figs[m.group(1)] = m.group(2)
    return Figures(figs, out)


class Figures:
    def __init__(self, figs, out):
        self.figs, self.out = figs, out

    def __getitem__(self, name):
        if name not in self.figs:
            raise DeckFailed(f"no figure {name}\n{self.out}")
        try:
            v = float(self.figs[name])
        except ValueError:
            raise DeckFailed(f"{name} = {self.figs[name]} is not a number\n{self.out}") from None
        if not math.isfinite(v):
            raise DeckFailed(f"{name} = {v}\n{self.out}")
        return v


def near(x, rel=5e-6):
    """Within what ngspice's six printed digits allow, no absolute floor."""
    return pytest.approx(x, rel=rel, abs=0)


def drop(plants, name):
    """The planted lines without those that set NAME (a missing input)."""
    keep = [s for s in plants if not re.match(rf"(let|set) {name}(\[| =)", s)]
    assert len(keep) < len(plants)
    return keep


# benches/pfdcp.sp

def spe_plants(spe, spare=0.0):
    vals = list(spe) + [spare] * (6 - len(spe))
    return [f"set nlev = {len(spe)}"] + vec("spe_all", vals)


@pytest.mark.parametrize("spe, want", [
    ([-7.5, 3.0, -2.0], 7.5),                      # largest first, negative
    ([1.0, -2.0, 6.25], 6.25),                     # last, positive
    ([2.0, -9.0, 4.0], 9.0),                       # middle, negative
    ([-2.0, 9.0, -4.0], 9.0),                      # middle, positive (the signs swapped)
    ([0.5, -1.5, 2.5, -3.5, 4.5, -5.5], 5.5),      # six levels, rising
    ([-5.5, 4.5, -3.5, 2.5, -1.5, 0.5], 5.5),      # the same, falling
])
def test_spe_ps_largest_magnitude(tmp_path, spe, want):
    assert run(tmp_path, PFDCP, "spe_ps", spe_plants(spe))["spe_ps"] == near(want)


def test_spe_ps_only_the_run_levels(tmp_path):
    # three levels run; the spare entries 3..5 hold 100, which would win if read
    assert run(tmp_path, PFDCP, "spe_ps", spe_plants([1.0, -2.0, 3.0], spare=100.0))["spe_ps"] == near(3.0)


def test_spe_ps_all_zero_is_zero(tmp_path):
    assert run(tmp_path, PFDCP, "spe_ps", spe_plants([0.0, 0.0, 0.0]))["spe_ps"] == 0.0


@pytest.mark.parametrize("missing", ["spe_all", "nlev"])
def test_spe_ps_missing_input_fails(tmp_path, missing):
    with pytest.raises(DeckFailed):
        run(tmp_path, PFDCP, "spe_ps", drop(spe_plants([1.0, -2.0, 3.0]), missing))["spe_ps"]


def settle_plants(q, ncyc=None, slope=0.0085, spare=100.0, length=8):
    """Cycle charges q (fC) in a vector of LENGTH, entries past the run's cycles planted with SPARE."""
    n = len(q) if ncyc is None else ncyc
    return [f"let ncyc = {n}", f"let slset = {slope}"] + vec("qcyc", list(q) + [spare] * (length - len(q)))


@pytest.mark.parametrize("q, slope, want, settled", [
    # fast seed 16 at 0.5619 V started with dn asserted: -0.674, -0.074, -0.116 fC; 0.042 fC at 8.5 fC/ns
    ([-0.674, -0.074, -0.116], 0.0085, 0.042 / 0.0085, 0),
    # the same cycles, the jump first: the last two agree
    ([-0.116, -0.674, -0.674], 0.0085, 0.0, 1),
    ([-0.674, -0.131, -0.131], 0.0085, 0.0, 1),
    # the jump last: not settled, whichever sign
    ([-0.131, -0.131, -0.674], 0.0085, 0.543 / 0.0085, 0),
    ([-0.131, -0.674, -0.131], 0.0085, 0.543 / 0.0085, 0),
    # slope given with its sign (the charge falls as dt rises): the same
    ([-0.674, -0.074, -0.116], -0.0085, 0.042 / 0.0085, 0),
    # tt seed 9 over 8 cycles: earlier cycles far apart, the last two within 0.0002 fC at 7.7 fC/ns
    ([-0.008, -0.567, -0.3, -0.1, -0.05, -0.02, -0.0118, -0.0116], 0.0077, 0.0002 / 0.0077, 1),
    # either side of the 1 ps bar: 0.9 and 1.1 ps worth at 5 fC/ns
    ([0.2, 0.1, 0.1045], 0.005, 0.9, 1),
    ([0.2, 0.1, 0.1055], 0.005, 1.1, 0),
    # half the slope reads twice the time
    ([0.2, 0.1, 0.1045], 0.0025, 1.8, 0),
])
def test_cycle_settle_last_two_cycles(tmp_path, q, slope, want, settled):
    f = run(tmp_path, PFDCP, "cycle_settle", settle_plants(q, slope=slope), reads=("settle_ps", "settled"))
    assert f["settle_ps"] == pytest.approx(want, rel=1e-4, abs=1e-9)
    assert f["settled"] == settled


def test_cycle_settle_only_the_run_cycles(tmp_path):
    # 3 cycles run in a vector of 8; entries 3..7 hold 100 fC, which would read unsettled if used
    f = run(tmp_path, PFDCP, "cycle_settle", settle_plants([0.3, 0.2, 0.2001]), reads=("settle_ps", "settled"))
    assert f["settle_ps"] == pytest.approx(0.0001 / 0.0085, rel=1e-4)
    assert f["settled"] == 1


@pytest.mark.parametrize("missing", ["qcyc", "ncyc", "slset"])
def test_cycle_settle_missing_input_fails(tmp_path, missing):
    with pytest.raises(DeckFailed):
        run(tmp_path, PFDCP, "cycle_settle", drop(settle_plants([0.3, 0.2, 0.2]), missing),
            reads=("settle_ps", "settled"))["settled"]


def test_cycle_settle_one_cycle_fails(tmp_path):
    with pytest.raises(DeckFailed):
        run(tmp_path, PFDCP, "cycle_settle", settle_plants([0.3], ncyc=1), reads=("settle_ps", "settled"))["settled"]


def test_cycle_settle_garbled_charge_fails(tmp_path):
    plants = settle_plants([0.3, 0.2, 0.2])
    plants = [p.replace("let qcyc[2] = 0.2", "let qcyc[2] = q_two") for p in plants]
    with pytest.raises(DeckFailed):
        run(tmp_path, PFDCP, "cycle_settle", plants, reads=("settle_ps", "settled"))["settled"]


def settle_all_plants(st, spare=0.0):
    return [f"set nlev = {len(st)}"] + vec("settle_all", list(st) + [spare] * (6 - len(st)))


@pytest.mark.parametrize("st, want", [
    ([0.75, 0.03, 0.2], 0.75), ([0.03, 0.2, 0.75], 0.75), ([0.2, 0.75, 0.03], 0.75),
    ([0.01, 0.02, 0.03, 0.04, 0.05, 0.6], 0.6), ([0.6, 0.05, 0.04, 0.03, 0.02, 0.01], 0.6),
])
def test_settle_ps_largest_over_levels(tmp_path, st, want):
    assert run(tmp_path, PFDCP, "settle_ps", settle_all_plants(st))["settle_ps"] == near(want)


def test_settle_ps_only_the_run_levels(tmp_path):
    assert run(tmp_path, PFDCP, "settle_ps", settle_all_plants([0.1, 0.2, 0.3], spare=50.0))["settle_ps"] == near(0.3)


@pytest.mark.parametrize("missing", ["settle_all", "nlev"])
def test_settle_ps_missing_input_fails(tmp_path, missing):
    with pytest.raises(DeckFailed):
        run(tmp_path, PFDCP, "settle_ps", drop(settle_all_plants([0.1, 0.2, 0.3]), missing))["settle_ps"]


def cover_plants(lv, lt, lplo, lphi, tk0, cid, nend=2):
    vals = list(lv) + [0.0] * (6 - len(lv))
    temps = list(lt) + [0.0] * (6 - len(lt))
    return ([f"set nlev = {len(lv)}", f"let tk0 = {tk0}", f"let cid = {cid}", f"let nend = {nend}"]
            + vec("lv", vals) + vec("lt", temps)
            + vec("lplo", lplo) + vec("lphi", lphi))


# slow at 125 C: own levels (125 C) span 0.30 .. 0.50 V, the other end's (-40 C) 0.25 .. 0.45 V, each end's
# levels in shuffled order. Each case names the four reaches (mV: end 0 below, end 0 above, end 1 below, end 1
# above) and plants the lock points that give them, so that the smallest stands in each of the four places.
OWN = [0.40, 0.30, 0.50]
OTHER = [0.35, 0.45, 0.25]


@pytest.mark.parametrize("reach", [(10, 20, 30, 40), (40, 10, 20, 30), (30, 40, 10, 20), (20, 30, 40, 10),
                                   (40, 30, 20, 15), (15, 20, 30, 40)])
def test_lock_cover_smallest_reach(tmp_path, reach):
    b0, a0, b1, a1 = reach
    lplo = [0.30 + b0 / 1000, 0.25 + b1 / 1000]
    lphi = [0.50 - a0 / 1000, 0.45 - a1 / 1000]
    # own and other interleaved: a level counted at the wrong end moves that end's reach
    lv = [OWN[0], OTHER[0], OWN[1], OTHER[1], OWN[2], OTHER[2]]
    lt = [125, -40, 125, -40, 125, -40]
    f = run(tmp_path, PFDCP, "lock_cover_mv", cover_plants(lv, lt, lplo, lphi, 125, 2))
    assert f["lock_cover_mv"] == near(min(reach), rel=1e-5)


def test_lock_cover_own_end_only(tmp_path):
    # end 0 (125 C) from its own levels 0.30 .. 0.50: lock points 0.31 .. 0.47 -> 10 below, 30 above; end 1
    # (-40 C) levels 0.20 .. 0.60, lock points 0.25 .. 0.45 -> 50 and 150. With the ends' levels mixed, end 0
    # would reach 110 below and 130 above, and the figure would be 50.
    lv = [0.30, 0.20, 0.50, 0.60, 0.40, 0.40]
    lt = [125, -40, 125, -40, 125, -40]
    f = run(tmp_path, PFDCP, "lock_cover_mv", cover_plants(lv, lt, [0.31, 0.25], [0.47, 0.45], 125, 2))
    assert f["lock_cover_mv"] == near(10, rel=1e-5)


def test_lock_cover_fast_own_end_is_minus_40(tmp_path):
    # fast at -40 C: own levels (-40 C) 0.50 .. 0.56 V, lock points 0.51 .. 0.535 -> 10 below, 25 above; the
    # 125 C levels 0.55 .. 0.62, lock points 0.57 .. 0.60 -> 20, 20. With the ends swapped, end 0 would reach
    # 0.51 - 0.55 = -40 mV.
    lv = [0.50, 0.53, 0.56, 0.55, 0.585, 0.62]
    lt = [-40, -40, -40, 125, 125, 125]
    f = run(tmp_path, PFDCP, "lock_cover_mv", cover_plants(lv, lt, [0.51, 0.57], [0.535, 0.60], -40, 3))
    assert f["lock_cover_mv"] == near(10, rel=1e-5)


def test_lock_cover_tt_counts_every_level_at_both_ends(tmp_path):
    # tt: three levels at 27 C, 0.40 .. 0.55, for both ends; end 0's lock points 0.42 .. 0.52 (20, 30), end 1's
    # 0.43 .. 0.50 (30, 50): 20. Counted by temperature alone, end 1 would have no level.
    lv = [0.45, 0.40, 0.55]
    f = run(tmp_path, PFDCP, "lock_cover_mv", cover_plants(lv, [27] * 3, [0.42, 0.43], [0.52, 0.50], 27, 1))
    assert f["lock_cover_mv"] == near(20, rel=1e-5)


@pytest.mark.parametrize("lplo, lphi, want", [
    ([0.28, 0.27], [0.48, 0.44], -20),             # a lock point 20 mV below the own end's lowest level
    ([0.31, 0.27], [0.53, 0.44], -30),             # 30 mV above its highest level
    ([0.31, 0.22], [0.48, 0.44], -30),             # below the other end's lowest level
])
def test_lock_cover_negative_when_a_lock_point_lies_outside(tmp_path, lplo, lphi, want):
    lv = [OWN[0], OTHER[0], OWN[1], OTHER[1], OWN[2], OTHER[2]]
    lt = [125, -40, 125, -40, 125, -40]
    f = run(tmp_path, PFDCP, "lock_cover_mv", cover_plants(lv, lt, lplo, lphi, 125, 2))
    assert f["lock_cover_mv"] == near(want, rel=1e-5)


def test_lock_cover_one_end(tmp_path):
    # a crossed corner at -40 C runs its own end alone: levels 0.30 .. 0.40, lock points 0.32 .. 0.37 -> 20
    # below, 30 above. Read as two ends, end 1 would have no level and reach about -1e9 mV.
    f = run(tmp_path, PFDCP, "lock_cover_mv",
            cover_plants([0.30, 0.35, 0.40], [-40] * 3, [0.32, 0.0], [0.37, 0.0], -40, 4, nend=1))
    assert f["lock_cover_mv"] == near(20, rel=1e-5)
    # the same with the lock points' reaches swapped: 30 below, 20 above
    f = run(tmp_path, PFDCP, "lock_cover_mv",
            cover_plants([0.30, 0.35, 0.40], [-40] * 3, [0.33, 0.0], [0.38, 0.0], -40, 4, nend=1))
    assert f["lock_cover_mv"] == near(20, rel=1e-5)


@pytest.mark.parametrize("missing", ["lv", "lt", "lplo", "lphi", "tk0", "cid", "nlev", "nend"])
def test_lock_cover_missing_input_fails(tmp_path, missing):
    plants = cover_plants([0.45, 0.40, 0.55], [27] * 3, [0.42, 0.43], [0.52, 0.50], 27, 1)
    with pytest.raises(DeckFailed):
        run(tmp_path, PFDCP, "lock_cover_mv", drop(plants, missing))["lock_cover_mv"]


def margin_plants(marg, cmarg, spare=-100.0):
    n = len(marg)
    return ([f"set nlev = {n}"] + vec("marg_all", list(marg) + [spare] * (6 - n))
            + vec("cmarg_all", list(cmarg) + [spare] * (6 - n)))


@pytest.mark.parametrize("marg, want", [
    ([20.0, 35.0, 50.0], 20.0), ([50.0, 35.0, 20.0], 20.0), ([35.0, 20.0, 50.0], 20.0),
    ([30.0, -5.0, 10.0], -5.0),                    # a source out of saturation: negative
    ([60.0, 50.0, 40.0, 30.0, 25.0, 70.0], 25.0),
])
def test_isrc_margin_smallest_over_levels(tmp_path, marg, want):
    # cascode margins planted lower still: isrc_margin_mv reads marg_all, not cmarg_all
    f = run(tmp_path, PFDCP, "isrc_margin_mv", margin_plants(marg, [m - 500 for m in marg]))
    assert f["isrc_margin_mv"] == near(want)


@pytest.mark.parametrize("cmarg, want", [
    ([108.0, 173.0, 241.0], 108.0), ([241.0, 173.0, 108.0], 108.0), ([173.0, 108.0, 241.0], 108.0),
    ([50.0, -12.0, 80.0], -12.0),
])
def test_cascode_margin_smallest_over_levels(tmp_path, cmarg, want):
    f = run(tmp_path, PFDCP, "cascode_margin_mv", margin_plants([m - 500 for m in cmarg], cmarg))
    assert f["cascode_margin_mv"] == near(want)


@pytest.mark.parametrize("name, fig", [("isrc_margin_mv", "isrc_margin_mv"), ("cascode_margin_mv",
                                                                             "cascode_margin_mv")])
def test_margins_only_the_run_levels(tmp_path, name, fig):
    # three levels run; the spare entries hold -100 mV, which would win if read
    assert run(tmp_path, PFDCP, name, margin_plants([20.0, 30.0, 40.0], [20.0, 30.0, 40.0]))[fig] == near(20.0)


@pytest.mark.parametrize("name, missing", [("isrc_margin_mv", "marg_all"), ("isrc_margin_mv", "nlev"),
                                           ("cascode_margin_mv", "cmarg_all"), ("cascode_margin_mv", "nlev")])
def test_margins_missing_input_fails(tmp_path, name, missing):
    with pytest.raises(DeckFailed):
        run(tmp_path, PFDCP, name, drop(margin_plants([20.0, 30.0, 40.0], [20.0, 30.0, 40.0]), missing))[name]


def legs_plants(code, mps, mns, mnc):
    bits = [(code >> k) & 1 for k in range(6)]
    return vec("bits", bits) + vec("mpsl", mps) + vec("mnsl", mns) + vec("mncl", mnc)


# code 13 = 001101: legs 0, 2 and 3 on; legs 1, 4 and 5 off and planted at -50 mV, which would win if read
OFF = -50.0


def legs(on_values):
    v = [OFF] * 6
    for k, x in zip((0, 2, 3), on_values):
        v[k] = x
    return v


@pytest.mark.parametrize("mps, mns, mnc, mg, mgc", [
    ((20, 60, 70), (80, 90, 95), (110, 170, 240), 20, 110),     # MPS, first leg
    ((60, 70, 20), (80, 90, 95), (240, 170, 110), 20, 110),     # MPS, last leg; MNC's least last
    ((60, 70, 80), (90, 15, 95), (170, 110, 240), 15, 110),     # MNS, middle leg
    ((60, 70, 80), (90, 95, 85), (170, 240, 30), 30, 30),       # MNC the least of all, last leg
    ((60, 70, 80), (90, 95, 85), (30, 240, 170), 30, 30),       # the same, first leg
    ((60, -8, 80), (90, 95, 85), (170, 240, 110), -8, 110),     # a source out of saturation
])
def test_level_margins_over_the_legs_on(tmp_path, mps, mns, mnc, mg, mgc):
    f = run(tmp_path, PFDCP, "level_margins", legs_plants(13, legs(mps), legs(mns), legs(mnc)),
            reads=("mg", "mgc"))
    assert (f["mg"], f["mgc"]) == (near(mg), near(mgc))


def test_level_margins_no_leg_on(tmp_path):
    # code 0: nothing on; the level's guard after the block reports it (mg stays 1e9)
    f = run(tmp_path, PFDCP, "level_margins", legs_plants(0, [1.0] * 6, [1.0] * 6, [1.0] * 6), reads=("mg", "mgc"))
    assert (f["mg"], f["mgc"]) == (1e9, 1e9)


@pytest.mark.parametrize("missing", ["bits", "mpsl", "mnsl", "mncl"])
def test_level_margins_missing_input_fails(tmp_path, missing):
    plants = legs_plants(13, legs((60, 70, 80)), legs((90, 95, 85)), legs((170, 240, 110)))
    with pytest.raises(DeckFailed):
        run(tmp_path, PFDCP, "level_margins", drop(plants, missing), reads=("mg", "mgc"))["mg"]


# benches/ring_window.inc (the window part of both ring decks), benches/ring.sp, benches/ring_hold.sp

N_SW = 20                       # sweep points planted (the deck's 81), vctrl 1.0 V down in 10 mV steps


def vc(k):
    return round(1.0 - 0.01 * k, 6)


def window_plants(ok, pass_=0, vpre=(0.50, 0.62), tres=160e-12):
    n = len(ok)
    ones = [1.0] * n
    return ([f"let pass = {pass_}", "set icode = 15", 'set t1s = "125"'] + vec("tvals", [27, 125])
            + vec("wlo", [0, 0]) + vec("whi", [0, 0]) + vec("vpre", vpre) + [f"let tres = {tres}"]
            + vec("ok", ok) + vec("vcn", [vc(k) for k in range(n)])
            + vec("sat", [-1.0] * n) + vec("swg", [0.0] * n) + vec("gain", [3.0] * n) + vec("vov", [0.2] * n)
            + vec("okq", ones) + vec("okp", ones) + vec("okr", ones)
            + vec("iqu", ones) + vec("iqd", ones) + vec("inq", ones))


def runs(*spans, n=N_SW):
    """ok = 1 on each inclusive index span, 0 elsewhere."""
    ok = [0.0] * n
    for a, b in spans:
        for k in range(a, b + 1):
            ok[k] = 1.0
    return ok


@pytest.mark.parametrize("spans, hi_k, lo_k", [
    (((0, 2), (5, 12), (15, 18)), 5, 12),          # widest in the middle
    (((0, 7), (10, 12), (15, 19)), 0, 7),          # widest first (from the sweep's first point, 1.0 V)
    (((0, 2), (5, 7), (10, 19)), 10, 19),          # widest last (to the sweep's last point)
    (((1, 3), (6, 8), (11, 17)), 11, 17),          # last, shorter runs first
    (((1, 7), (9, 11), (14, 16)), 1, 7),           # first, shorter runs after
    (((2, 6), (10, 14)), 2, 6),                    # equal runs: the first (higher) is kept
])
def test_window_widest_run(tmp_path, spans, hi_k, lo_k):
    f = run(tmp_path, RING_WINDOW, "window_run", window_plants(runs(*spans)))
    assert f["window_hi_v"] == near(vc(hi_k))
    assert f["window_lo_v"] == near(vc(lo_k))
    assert f["t_reset_ps"] == near(160.0)
    assert f["preset_v"] == near(0.50)
    # preset 0.50 V against the low end
    assert f["preset_margin_mv"] == near(1000 * (0.50 - vc(lo_k)), rel=1e-5)


def test_window_preset_below_the_window_is_negative(tmp_path):
    # run 0.95 .. 0.88 V; the preset at 0.85 V lies 30 mV under the low end
    f = run(tmp_path, RING_WINDOW, "window_run", window_plants(runs((5, 12)), vpre=(0.85, 0.5)))
    assert f["window_lo_v"] == near(0.88)
    assert f["preset_margin_mv"] == near(-30.0, rel=1e-5)


def test_window_second_pass_prints_the_other_ends_figures(tmp_path):
    f = run(tmp_path, RING_WINDOW, "window_run", window_plants(runs((0, 2), (4, 9)), pass_=1, vpre=(0.5, 0.62)))
    assert f["window2_hi_v"] == near(vc(4))
    assert f["window2_lo_v"] == near(vc(9))
    assert f["preset2_v"] == near(0.62)
    with pytest.raises(DeckFailed):
        f["window_lo_v"]


@pytest.mark.parametrize("ok", [runs(), runs((3, 3), (6, 6), (9, 9))])
def test_window_none_usable_stops(tmp_path, ok):
    # no run of two points: the deck stops with no figure
    with pytest.raises(DeckFailed) as e:
        run(tmp_path, RING_WINDOW, "window_run", window_plants(ok))["window_lo_v"]
    assert "no usable window" in str(e.value)


@pytest.mark.parametrize("missing", ["ok", "vcn", "pass", "vpre", "tres", "wlo"])
def test_window_missing_input_fails(tmp_path, missing):
    with pytest.raises(DeckFailed):
        run(tmp_path, RING_WINDOW, "window_run", drop(window_plants(runs((5, 12))), missing))["window_lo_v"]


def fpt_of(lo, pre, hi):
    """fpt: band k's frequency (GHz) at the window's low end, the preset and the high end, at 3k .. 3k + 2."""
    out = []
    for a, b, c in zip(lo, pre, hi):
        out += [a, b, c]
    return out


# bands 0..7 fast to slow; each band faster at the window's low end (lo) than at its high end (hi)
LO = [1.40, 1.20, 1.05, 0.95, 0.85, 0.78, 0.70, 0.62]
PRE = [1.10, 0.98, 0.88, 0.80, 0.72, 0.66, 0.60, 0.55]
HI = [0.90, 0.80, 0.72, 0.66, 0.60, 0.55, 0.50, 0.45]


@pytest.mark.parametrize("lo7, hi7, lo0, hi0, flo, fhi", [
    (0.62, 0.45, 1.40, 0.90, 0.45, 1.40),          # as a ring runs: band 7's high end, band 0's low end
    (0.44, 0.45, 0.88, 0.90, 0.44, 0.90),          # the other way round at both
])
def test_band_ends(tmp_path, lo7, hi7, lo0, hi0, flo, fhi):
    lo, hi = list(LO), list(HI)
    lo[7], hi[7], lo[0], hi[0] = lo7, hi7, lo0, hi0
    pre = list(PRE)
    pre[7], pre[0] = 0.30, 2.0                    # the presets would win if read
    f = run(tmp_path, RING, "band_ends", vec("fpt", fpt_of(lo, pre, hi)))
    assert f["f_lowest_ghz"] == near(flo)
    assert f["f_highest_ghz"] == near(fhi)


def test_band_ends_missing_input_fails(tmp_path):
    with pytest.raises(DeckFailed):
        run(tmp_path, RING, "band_ends", [])["f_lowest_ghz"]


def overlap_fpt(ov):
    # every band's high end at 0.5 GHz, band k + 1's low end 0.5 (1 + ov_k / 100): overlap k is ov_k exactly;
    # presets at 2.0 GHz, band 0's low end 1.0
    lo = [1.0] + [0.5 * (1 + o / 100) for o in ov]
    return fpt_of(lo, [2.0] * 8, [0.5] * 8)


@pytest.mark.parametrize("ov, want", [
    ([12, 8, 15, 5, 20, 9, 11], 5),                # middle
    ([4, 8, 15, 6, 20, 9, 11], 4),                 # first
    ([12, 8, 15, 6, 20, 9, 3], 3),                 # last
    ([12, 8, -3, 6, 20, 9, 11], -3),               # a gap between bands 2 and 3: negative
])
def test_overlap_min(tmp_path, ov, want):
    f = run(tmp_path, RING, "overlap_min_pct", vec("fpt", overlap_fpt(ov)))
    assert f["overlap_min_pct"] == near(want, rel=1e-5)


def test_overlap_is_relative_to_the_slower_end(tmp_path):
    # band 0 high end 0.4 GHz, band 1 low end 0.5: (0.5 - 0.4) / 0.4 = 25 %, not 20 % (over 0.5); others 50 %
    lo = [1.0, 0.5] + [0.75] * 6
    hi = [0.4] + [0.5] * 7
    f = run(tmp_path, RING, "overlap_min_pct", vec("fpt", fpt_of(lo, [2.0] * 8, hi)))
    assert f["overlap_min_pct"] == near(25.0, rel=1e-5)


def test_overlap_missing_input_fails(tmp_path):
    with pytest.raises(DeckFailed):
        run(tmp_path, RING, "overlap_min_pct", [])["overlap_min_pct"]


@pytest.mark.parametrize("pre, want", [
    # fastest 1.10 GHz (+10 %), slowest 0.57 GHz (5 % under 0.6): 5
    ([1.10, 0.98, 0.88, 0.80, 0.72, 0.66, 0.60, 0.57], 5.0),
    ([0.57, 0.60, 0.66, 0.72, 0.80, 0.88, 0.98, 1.10], 5.0),      # the bands in the other order
    ([0.80, 0.72, 1.10, 0.88, 0.57, 0.66, 0.60, 0.98], 5.0),      # both inside
    # fastest 1.03 (+3 %), slowest 0.48 (20 % under): 3; first and last, in both orders
    ([1.03, 0.98, 0.88, 0.80, 0.72, 0.66, 0.60, 0.48], 3.0),
    ([0.48, 0.98, 0.88, 0.80, 0.72, 0.66, 0.60, 1.03], 3.0),
    ([0.98, 0.88, 1.03, 0.80, 0.72, 0.48, 0.60, 0.66], 3.0),
    # not bracketed: the fastest makes 0.95 GHz (-5 %); the slowest 0.63 (-5 %) with the fastest at 1.2
    ([0.95, 0.90, 0.88, 0.80, 0.72, 0.66, 0.60, 0.50], -5.0),
    ([1.20, 0.90, 0.88, 0.80, 0.72, 0.70, 0.66, 0.63], -5.0),
])
def test_preset_bracket(tmp_path, pre, want):
    # the window ends planted far outside: 3.0 and 0.1 GHz would win if read
    f = run(tmp_path, RING_HOLD, "preset_bracket_pct", vec("fpt", fpt_of([3.0] * 8, pre, [0.1] * 8)))
    assert f["preset_bracket_pct"] == near(want, rel=1e-5)


def test_preset_bracket_missing_input_fails(tmp_path):
    with pytest.raises(DeckFailed):
        run(tmp_path, RING_HOLD, "preset_bracket_pct", [])["preset_bracket_pct"]


# Lock points. Band b runs f = F_b 2^(-(v - 0.5) / 0.1): its frequency halves per 100 mV up from F_b at
# 0.5 V, so ln f is a line in v, and the lock vctrl of target t is 0.5 + 0.1 log2(F_b / t). Points planted at
# 0.4 V, the preset 0.5 V and 0.6 V. bands_for(d): the targets 0.6 .. 1.0 GHz pick bands 4 .. 0 (each F_b
# within 1.5 % of its target, bands 5..7 slower), and the lock offsets d_t (mV) set F_b = t 2^(d_t / 100).
TGT = [0.6, 0.7, 0.8, 0.9, 1.0]
NAMES = ["0p6", "0p7", "0p8", "0p9", "1p0"]


def exp_band(F, pts=(0.4, 0.5, 0.6)):
    return list(pts), [F * 2 ** (-(v - 0.5) / 0.1) for v in pts]


def exp_points(F, pts=(0.4, 0.5, 0.6)):
    """fpt and vpt (24 each) for bands with preset frequencies F (8)."""
    fpt, vpt = [], []
    for b in range(8):
        v, f = exp_band(F[b], pts)
        fpt += f
        vpt += v
    return fpt, vpt


def lock_plants(pass_, F, window, window2=(0.0, 0.0), pick=None, fpt2=None, vpt2=None, pts=(0.4, 0.5, 0.6)):
    fpt, vpt = exp_points(F, pts)
    out = [f"let pass = {pass_}", 'set t0s = "27"', 'set t1s = "125"'] + vec("tgt", TGT)
    out += vec("fpt", fpt) + vec("vpt", vpt) + vec("wlo", [window[0], window2[0]])
    out += vec("whi", [window[1], window2[1]]) + vec("vpre", [0.5, 0.52])
    out += vec("pick", pick or [0] * 5)
    out += vec("fpt2", fpt2 or [0.0] * 24) + vec("vpt2", vpt2 or [0.0] * 24)
    return out


def bands_for(d):
    """F_b for offsets d (mV, one a target): targets 0.6 .. 1.0 GHz in bands 4 .. 0; bands 5..7 below."""
    F = [0.0] * 8
    for t, dt, b in zip(TGT, d, (4, 3, 2, 1, 0)):
        F[b] = t * 2 ** (dt / 100)
    F[5], F[6], F[7] = 0.5, 0.42, 0.36
    return F


@pytest.mark.parametrize("d", [
    # window 0.40 .. 0.60 V; lock vctrl 0.5 + d / 1000, margin 100 - |d| mV: worst 98
    (+2.0, -1.0, 0.5, -1.5, 1.0),                  # first (0.6 GHz), the high end nearer
    (1.0, -1.5, 0.5, -1.0, -2.0),                  # last, the low end nearer
    (1.0, -0.5, -2.0, 1.5, 0.5),                   # middle, the low end nearer
    (1.0, -0.5, 2.0, 1.5, 0.5),                    # middle, the high end nearer
])
def test_lock_margin_worst_distance(tmp_path, d):
    f = run(tmp_path, RING, ("band_picks", "lock_margins"), lock_plants(0, bands_for(d), (0.40, 0.60)))
    for name, b in zip(NAMES, (4, 3, 2, 1, 0)):
        assert f[f"pick_{name}_band"] == b
    for name, dt in zip(NAMES, d):
        # the preset at 0.5 V
        assert f[f"move_{name}_mv"] == near(dt, rel=1e-4)
    assert f["lock_margin_mv"] == near(98.0, rel=1e-5)


@pytest.mark.parametrize("d, window, want", [
    # 0.6 GHz at 0.498 V, the rest at 0.500: 3 mV over the low end 0.495 (the high end 102 mV away)
    ((-2.0, 0.0, 0.0, 0.0, 0.0), (0.495, 0.60), 3.0),
    # 0.6 GHz at 0.502 V, 0.7 at 0.498: the high end 0.501 V is 1 mV under 0.502: negative
    ((2.0, -2.0, 0.0, 0.0, 0.0), (0.40, 0.501), -1.0),
    # the same locks, the low end 0.499 V: 0.7 GHz's 0.498 V lies 1 mV under it
    ((2.0, -2.0, 0.0, 0.0, 0.0), (0.499, 0.60), -1.0),
])
def test_lock_margin_nearer_end_and_sign(tmp_path, d, window, want):
    f = run(tmp_path, RING, ("band_picks", "lock_margins"), lock_plants(0, bands_for(d), window))
    assert f["lock_margin_mv"] == near(want, rel=1e-4)


def test_lock_band_pick_nearest_in_ratio_both_orders(tmp_path):
    # 0.9 GHz between bands at 1.0 and 0.8 GHz: equal in difference, nearer 1.0 in ratio (ln 1.111 = 0.105
    # against ln 1.125 = 0.118); fast bands first, then the bands' order reversed (0.8 before 1.0, where a
    # pick by difference would keep the first of the two)
    F = [1.0, 0.8, 0.75, 0.7, 0.6, 0.5, 0.42, 0.36]
    f = run(tmp_path, RING, ("band_picks", "lock_margins"), lock_plants(0, F, (0.3, 0.7)))
    assert [f[f"pick_{n}_band"] for n in NAMES] == [4, 3, 1, 0, 0]
    # 0.9 GHz in band 0: 0.5 + 0.1 log2(1.0 / 0.9) V
    assert f["move_0p9_mv"] == near(100 * math.log2(1 / 0.9), rel=1e-5)
    f = run(tmp_path, RING, ("band_picks", "lock_margins"), lock_plants(0, F[::-1], (0.3, 0.7)))
    assert [f[f"pick_{n}_band"] for n in NAMES] == [3, 4, 6, 7, 7]
    assert f["move_0p9_mv"] == near(100 * math.log2(1 / 0.9), rel=1e-5)


def test_lock_segments_and_unsorted_points(tmp_path):
    # Two bands planted with a kink in ln f and their points out of vctrl order (a preset outside the window).
    # Band 2, points lo (0.45 V, 1.00 GHz), preset (0.62, 0.78), hi (0.55, 0.84): sorted 0.45, 0.55, 0.62 V;
    # 0.8 GHz (picked: 0.78 is its nearest preset) lies under the middle point's 0.84 GHz, so on the second
    # segment: 0.55 + 0.07 ln(0.84 / 0.8) / ln(0.84 / 0.78) V. Unsorted, or on the first segment, it would be
    # 0.4500 + 0.17 ln(1 / 0.8) / ln(1 / 0.78) = 0.6013 or 0.5779 V.
    # Band 0, points lo (0.40, 1.20), preset (0.50, 0.97), hi (0.60, 0.90): 1.0 GHz at or over the middle
    # point's 0.97, so on the first segment: 0.40 + 0.1 ln(1.2 / 1.0) / ln(1.2 / 0.97) V.
    F = bands_for((0,) * 5)
    fpt, vpt = exp_points(F)
    fpt[6:9], vpt[6:9] = [1.00, 0.78, 0.84], [0.45, 0.62, 0.55]
    fpt[0:3], vpt[0:3] = [1.20, 0.97, 0.90], [0.40, 0.50, 0.60]
    plants = [s for s in lock_plants(0, F, (0.3, 0.7)) if not s.startswith(("let fpt", "let vpt"))]
    f = run(tmp_path, RING, ("band_picks", "lock_margins"), plants + vec("fpt", fpt) + vec("vpt", vpt))
    assert [f[f"pick_{n}_band"] for n in NAMES] == [4, 3, 2, 1, 0]
    v8 = 0.55 + 0.07 * math.log(0.84 / 0.8) / math.log(0.84 / 0.78)
    v10 = 0.40 + 0.1 * math.log(1.2 / 1.0) / math.log(1.2 / 0.97)
    assert f["move_0p8_mv"] == near(1000 * (v8 - 0.5), rel=1e-5)
    assert f["move_1p0_mv"] == near(1000 * (v10 - 0.5), rel=1e-5)
    # the window 0.3 .. 0.7 V: 0.8 GHz's 0.5961 V is the nearest to an end
    assert f["lock_margin_mv"] == near(1000 * (0.7 - v8), rel=1e-5)


def test_lock_outside_the_points_extends_the_end_segment(tmp_path):
    # every band's points at 0.495, 0.500 and 0.505 V only; band 0 at 0.95 GHz at 0.5 V: 1.0 GHz locks at
    # 0.5 + 0.1 log2(0.95) = 0.4926 V, under the lowest point, on the first segment's line extended (ln f is
    # one line here, so the law holds there too)
    F = bands_for((0.0,) * 5)
    F[0] = 0.95
    f = run(tmp_path, RING, ("band_picks", "lock_margins"), lock_plants(0, F, (0.3, 0.7), pts=(0.495, 0.5, 0.505)))
    assert f["pick_1p0_band"] == 0
    assert f["move_1p0_mv"] == near(100 * math.log2(0.95), rel=1e-5)


def hold_points(G):
    """The other end's points (fpt2, vpt2): band b at G_b at 0.5 V, halving per 100 mV."""
    return exp_points(G)


def test_band_hold_uses_the_picks_and_the_other_ends_points(tmp_path):
    # pass 1: the first pass's picks planted (0.6 .. 1.0 GHz in bands 4, 3, 3, 1, 0, where the points of the
    # first pass, fpt, would pick 4, 3, 2, 1, 0), the other end's points (fpt2, vpt2) and window 0.45 .. 0.58 V.
    # Locks at the other end: 0.6 GHz in band 4 (G 0.6 x 2^0.2) at 0.52 V: margin 60 mV (high end);
    # 0.7 in band 3 (G 0.8) at 0.5 + 0.1 log2(0.8 / 0.7) = 0.51926 V: 60.74; 0.8 in band 3 at 0.5 V: 50;
    # 0.9 in band 1 (G 0.9 x 2^0.25) at 0.525 V: 55; 1.0 in band 0 (G 1.1) at 0.51375 V: 63.75 (low end).
    # Worst 50 (0.8 GHz). From the first pass's points or window the figures would differ.
    G = [1.1, 0.9 * 2 ** 0.25, 0.85, 0.8, 0.6 * 2 ** 0.2, 0.5, 0.42, 0.36]
    fpt2, vpt2 = hold_points(G)
    F = bands_for((30.0, -30.0, 20.0, -20.0, 10.0))
    plants = lock_plants(1, F, (0.40, 0.60), window2=(0.45, 0.58), pick=[4, 3, 3, 1, 0], fpt2=fpt2, vpt2=vpt2)
    f = run(tmp_path, RING_HOLD, "lock_margins", plants)
    l7 = 0.5 + 0.1 * math.log2(0.8 / 0.7)
    l10 = 0.5 + 0.1 * math.log2(1.1)
    want = [60.0, 1000 * (0.58 - l7), 50.0, 55.0, 1000 * (l10 - 0.45)]
    for name, m in zip(NAMES, want):
        assert f[f"hold_{name}_mv"] == near(m, rel=1e-5)
    assert f["band_hold_margin_mv"] == near(50.0, rel=1e-5)
    with pytest.raises(DeckFailed):
        f["lock_margin_mv"]


@pytest.mark.parametrize("pick, want", [
    # the other end's window 0.49 .. 0.555 V; G below: own picks lock at 0.5 + 0.1 log2(G_b / t) =
    # 0.5000, 0.5010, 0.4982, 0.5016, 0.5029 V (margins 10.0, 11.0, 8.2, 11.6, 12.9 mV from the nearer end)
    ([4, 3, 2, 1, 1], (4, -3.61)),                 # 1.0 GHz held in band 1: 0.4864 V, under the low end
    ([1, 3, 2, 1, 0], (0, -5.09)),                 # 0.6 GHz held in band 1: 0.5601 V, over the high end
    ([4, 3, 4, 1, 0], (2, -31.50)),                # 0.8 GHz held in band 4: 0.4585 V
])
def test_band_hold_worst_first_middle_last_negative(tmp_path, pick, want):
    G = [1.02, 0.91, 0.79, 0.7049, 0.6, 0.5, 0.42, 0.36]
    fpt2, vpt2 = hold_points(G)
    plants = lock_plants(1, bands_for((0,) * 5), (0.40, 0.60), window2=(0.49, 0.555), pick=pick, fpt2=fpt2,
                         vpt2=vpt2)
    f = run(tmp_path, RING_HOLD, "lock_margins", plants)
    locks = [0.5 + 0.1 * math.log2(G[b] / t) for b, t in zip(pick, TGT)]
    margins = [1000 * min(v - 0.49, 0.555 - v) for v in locks]
    for name, m in zip(NAMES, margins):
        assert f[f"hold_{name}_mv"] == near(m, rel=1e-5)
    # the worst where planted, and negative
    assert min(range(5), key=margins.__getitem__) == want[0]
    assert f["band_hold_margin_mv"] == near(min(margins), rel=1e-5)
    assert f["band_hold_margin_mv"] == pytest.approx(want[1], abs=0.005)


@pytest.mark.parametrize("missing", ["pass", "fpt", "vpt", "tgt", "wlo", "whi", "vpre", "pick"])
def test_lock_margins_missing_input_fails(tmp_path, missing):
    plants = lock_plants(0, bands_for((2.0, -1.0, 0.5, -1.5, 1.0)), (0.40, 0.60))
    with pytest.raises(DeckFailed):
        run(tmp_path, RING, ("band_picks", "lock_margins"), drop(plants, missing))["lock_margin_mv"]


@pytest.mark.parametrize("missing", ["fpt2", "vpt2", "pick", "wlo", "whi"])
def test_band_hold_missing_input_fails(tmp_path, missing):
    fpt2, vpt2 = hold_points([1.0, 0.9, 0.8, 0.7, 0.6, 0.5, 0.42, 0.36])
    plants = lock_plants(1, bands_for((0,) * 5), (0.40, 0.60), window2=(0.45, 0.55), pick=[4, 3, 2, 1, 0],
                         fpt2=fpt2, vpt2=vpt2)
    with pytest.raises(DeckFailed):
        run(tmp_path, RING_HOLD, "lock_margins", drop(plants, missing))["band_hold_margin_mv"]


# garbled inputs and the harness itself

@pytest.mark.parametrize("name, plants", [
    ("spe_ps", spe_plants([1.0, -2.0, 3.0])),
    ("lock_cover_mv", cover_plants([0.45, 0.40, 0.55], [27] * 3, [0.42, 0.43], [0.52, 0.50], 27, 1)),
    ("isrc_margin_mv", margin_plants([20.0, 30.0, 40.0], [20.0, 30.0, 40.0])),
    ("cascode_margin_mv", margin_plants([20.0, 30.0, 40.0], [20.0, 30.0, 40.0])),
])
def test_pfdcp_garbled_level_count_fails(tmp_path, name, plants):
    # a level count that is not a number: the loop would run no level and print its start value
    plants = [s if not s.startswith("set nlev") else "set nlev = three" for s in plants]
    with pytest.raises(DeckFailed):
        run(tmp_path, PFDCP, name, plants)[name]


def test_short_vector_fails(tmp_path):
    # fpt one band short (21 entries): band 7's entries would be read as the last one there is
    fpt = fpt_of(LO, PRE, HI)[:21]
    with pytest.raises(DeckFailed):
        run(tmp_path, RING, "band_ends", vec("fpt", fpt))["f_lowest_ghz"]


def test_no_ngspice_fails_not_skips(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda _: None)
    with pytest.raises(pytest.fail.Exception):
        run(tmp_path, PFDCP, "spe_ps", spe_plants([1.0]))


@pytest.mark.parametrize("deck, names", [
    (PFDCP, ["spe_ps", "settle_ps", "lock_cover_mv", "isrc_margin_mv", "cascode_margin_mv", "level_margins",
             "cycle_settle"]),
    (RING_WINDOW, ["window_run"]),
    (RING, ["start_edges", "band_ends", "overlap_min_pct", "band_picks", "lock_margins"]),
    (RING_HOLD, ["preset_bracket_pct", "band_picks", "lock_margins"]),
])
def test_every_pick_is_marked_once(deck, names):
    text = deck.read_text()
    found = re.findall(r"^\* pick (\w+): begin$", text, re.M)
    assert sorted(found) == sorted(names)
    for n in names:
        block(deck, n)


def test_a_garbled_figure_fails(tmp_path):
    f = Figures({"x": "1.2.3"}, "")
    with pytest.raises(DeckFailed):
        f["x"]
    with pytest.raises(DeckFailed):
        Figures({}, "")["x"]


# the ring decks' shared picks

@pytest.mark.parametrize("name", ["band_picks", "lock_margins"])
def test_ring_decks_share_the_pick_code(name):
    # ring picks and locks at its own temperature, ring_hold picks there and holds at the other end: one code
    assert block(RING, name) == block(RING_HOLD, name)


@pytest.mark.parametrize("deck", [RING, RING_HOLD])
def test_band_picks_read_the_presets_only(tmp_path, deck):
    # presets 1.10 .. 0.55 GHz (PRE): 0.6 -> band 6 (0.60), 0.7 -> 4 (0.72: ln 1.029 against 0.66's ln 1.061),
    # 0.8 -> 3 (0.80), 0.9 -> 2 (0.88), 1.0 -> 1 (0.98). The window ends planted at each target's value in the bands that would lose at the
    # preset (ring_hold runs no window end at T: zero there would be ln 0); either would win if read.
    lo = [1.0, 0.9, 0.8, 0.7, 0.6, 0.6, 0.9, 0.7]
    hi = [0.6, 0.7, 0.6, 1.0, 0.9, 0.8, 1.0, 0.8]
    plants = vec("tgt", TGT) + vec("pick", [0] * 5) + vec("fpt", fpt_of(lo, PRE, hi))
    f = run(tmp_path, deck, "band_picks", plants, reads=[f"p{j}:pick[{j}]" for j in range(5)])
    assert [f[f"p{j}"] for j in range(5)] == [6, 4, 3, 2, 1]


@pytest.mark.parametrize("missing", ["fpt", "tgt", "pick"])
def test_band_picks_missing_input_fails(tmp_path, missing):
    plants = vec("tgt", TGT) + vec("pick", [0] * 5) + vec("fpt", fpt_of(LO, PRE, HI))
    with pytest.raises(DeckFailed):
        run(tmp_path, RING_HOLD, "band_picks", drop(plants, missing), reads=("p0:pick[0]",))["p0"]


# The start edges of a ring point (benches/ring.sp's start_edges, the same code twice in ring_hold.sp): a clock
# from a kit-free pulse source (a test fixture), rising through 0.5 V at 0.31 ns + k x 1 ns and falling at
# 0.81 ns + k x 1 ns, 12 ns at 100 ps steps. ta and tb: the first rising crossing after the start-up's end
# tset and the fifth (four periods on).
CLOCK = ("vclk clk 0 pulse(0 1 0.3n 20p 20p 0.48n 1n)", "rclk clk 0 1meg")


def edge_plants(tset):
    return ["tran 100p 12n 0 100p", "let vh = 0.5", f'set tsetv = "{tset}"', "let ta = -1", "let tb = -1"]


@pytest.mark.parametrize("tset, k", [
    (4.29e-9, 4),       # tset 20 ps before a rising crossing, inside the step before it
    (4.309e-9, 4),      # inside that edge's ramp, 1 ps before its crossing: a meas with td= skipped it (5.31 ns)
    (4.32e-9, 5),       # 10 ps after it: that edge is start-up
    (4.8e-9, 5),        # between the edges, just before a falling one
    (2e-9, 2),
])
def test_start_edges_first_rise_after_tset(tmp_path, tset, k):
    f = run(tmp_path, RING, "start_edges", edge_plants(tset), reads=("ta", "tb", "nrise"), netlist=CLOCK)
    assert f["ta"] == pytest.approx((k + 0.31) * 1e-9, abs=1e-13)
    assert f["tb"] == pytest.approx((k + 4.31) * 1e-9, abs=1e-13)
    # rises after tset up to 12 ns
    assert f["nrise"] == 12 - k


def test_start_edges_too_few_edges_measures_nothing(tmp_path):
    # after 7 ns only 5 rises (7.31 .. 11.31 ns): no meas asked, ta and tb stay -1
    f = run(tmp_path, RING, "start_edges", edge_plants(7e-9), reads=("ta", "tb", "nrise"), netlist=CLOCK)
    assert (f["ta"], f["tb"], f["nrise"]) == (-1, -1, 5)


@pytest.mark.parametrize("missing", ["vh", "tsetv"])
def test_start_edges_missing_input_fails(tmp_path, missing):
    with pytest.raises(DeckFailed):
        run(tmp_path, RING, "start_edges", drop(edge_plants(4.8e-9), missing), reads=("ta",), netlist=CLOCK)["ta"]


def test_ring_hold_measures_edges_with_the_same_code(tmp_path):
    # ring_hold.sp runs the same lines (indented deeper, comments aside) in both of its transient loops
    code = [s.strip() for s in block(RING, "start_edges").splitlines() if not s.startswith("*")]
    hold = [s.strip() for s in RING_HOLD.read_text().splitlines() if not s.startswith("*")]
    starts = [i for i, s in enumerate(hold) if s == code[0]]
    assert len(starts) == 2
    for i in starts:
        assert hold[i:i + len(code)] == code
