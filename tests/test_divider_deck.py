"""The divider bench's own blocks (benches/divider_top.sp), run through ngspice on planted values.

Each block stands in the deck between '* pick NAME: begin' and '* pick NAME: end'; tests/test_deck_picks.py's
run() cuts it out of the real deck, plants its inputs, runs ngspice and reads the vectors it sets. ring_start:
the ring's top period from the rising crossings of outp - outn, the run's first crossing (the start kick's)
never counted, steady when six ring edges after it give five periods within 1 %. fb_count: ring edges per fb
period from div_rst_n's release, the first nper full periods judged, a missing fb edge an error.
Known answers are worked by hand in the comments beside them."""
import pytest

from test_deck_picks import DeckFailed, drop, near, run, vec
from test_deck_picks import ROOT

DECK = ROOT / "benches/divider_top.sp"
START_READS = ("nx", "tp", "spread_pct", "ok")
COUNT_READS = ("nfb", "last", "nerrs", "npers")


def wave(rising, t0=0.0, d0=-0.2, before=(2,)):
    """Samples (t, d) of a ring output whose rising zero crossings are exactly at RISING (s): each crossing
    on a slope of 0.1 V/ps from the sample BEFORE ps ahead of it (cycling through the list) to the one
    5 - BEFORE ps after it (linear: crossing at tc), a swing to +0.5 and down to -0.5 between crossings; the
    run starts at t0 at level d0."""
    ts, ds = [t0], [d0]
    for i, tc in enumerate(rising):
        b = before[i % len(before)]
        ts += [tc - b * 1e-12, tc + (5 - b) * 1e-12]
        ds += [-0.1 * b, 0.1 * (5 - b)]
        nxt = rising[i + 1] if i + 1 < len(rising) else tc + 200e-12
        ts += [tc + (nxt - tc) / 2 - 10e-12, tc + (nxt - tc) / 2 + 10e-12]
        ds += [0.5, -0.5]
    return ts, ds


def start_plants(rising, **kw):
    """d and tm of wave(RISING, ...)."""
    ts, ds = wave(rising, **kw)
    return vec("d", ds) + vec("tm", ts)


def ring(n, tp, t1, kick=55e-12):
    """The start kick's crossing at KICK, then N ring edges of period TP from T1."""
    return [kick] + [t1 + i * tp for i in range(n)]


def test_start_seven_crossings_kick_not_counted(tmp_path):
    # ss_cold's case: the kick's crossing and 6 ring edges (420 ps) in the run: steady, tp 420 ps
    f = run(tmp_path, DECK, "ring_start", start_plants(ring(6, 420e-12, 400e-12)), START_READS)
    assert f["nx"] == 7 and f["ok"] == 1
    assert f["tp"] == near(420e-12, rel=1e-4) and f["spread_pct"] == pytest.approx(0, abs=1e-3)


def test_start_six_crossings_is_not_enough(tmp_path):
    # the kick and 5 ring edges: 4 periods after the first crossing, not steady (the run is lengthened)
    f = run(tmp_path, DECK, "ring_start", start_plants(ring(5, 420e-12, 400e-12)), START_READS)
    assert f["nx"] == 6 and f["ok"] == 0


def test_start_crossing_times_interpolated(tmp_path):
    # samples 1..4 ps ahead of each crossing, unequal: read at the samples, the periods would spread 0.75 %
    # of 400 ps each way and tp move; interpolated they are exact
    rising = [55e-12] + [400e-12 + i * 400e-12 for i in range(6)]
    f = run(tmp_path, DECK, "ring_start", start_plants(rising, before=(2, 1, 4, 1, 4, 2, 3)), START_READS)
    assert f["ok"] == 1 and f["tp"] == near(400e-12, rel=1e-6)
    assert f["spread_pct"] == pytest.approx(0, abs=1e-3)


def test_start_six_even_crossings_still_not_enough(tmp_path):
    # six crossings 420 ps apart (the first one the run's first, even if it looks like a ring edge): not steady
    f = run(tmp_path, DECK, "ring_start", start_plants([i * 420e-12 + 100e-12 for i in range(6)]), START_READS)
    assert f["nx"] == 6 and f["ok"] == 0


def test_start_first_crossing_never_counted(tmp_path):
    # no kick crossing: 7 ring edges of 250 ps (4 GHz), the first a start swing 100 ps early; counted, it
    # would make one period 350 ps (spread ~40 %)
    rising = [300e-12] + [650e-12 + i * 250e-12 for i in range(6)]
    f = run(tmp_path, DECK, "ring_start", start_plants(rising, d0=0.1), START_READS)
    assert f["ok"] == 1 and f["tp"] == near(250e-12, rel=1e-4)


def test_start_last_five_periods_of_a_longer_run(tmp_path):
    # 20 ring edges: the first ten at 500 ps (starting), the last ten at 400 ps; tp from the last five: 400 ps
    rising = [100e-12 + i * 500e-12 for i in range(10)]
    rising += [rising[-1] + (i + 1) * 400e-12 for i in range(10)]
    f = run(tmp_path, DECK, "ring_start", start_plants(rising), START_READS)
    assert f["nx"] == 20 and f["ok"] == 1 and f["tp"] == near(400e-12, rel=1e-4)


@pytest.mark.parametrize("periods, ok", [
    ([400, 400, 400, 400, 410], 0),                 # 2.5 % spread, the long one last
    ([410, 400, 400, 400, 400], 0),                 # first
    ([400, 400, 390, 400, 400], 0),                 # middle, short
    ([400, 402, 400, 401, 400], 1),                 # 0.5 %
    ([400, 400, 400, 400, 403.9], 1),               # 0.97 %
])
def test_start_steady_within_one_percent(tmp_path, periods, ok):
    rising = [55e-12, 300e-12]
    for p in periods:
        rising.append(rising[-1] + p * 1e-12)
    f = run(tmp_path, DECK, "ring_start", start_plants(rising), START_READS)
    assert f["ok"] == ok
    assert f["tp"] == near(sum(periods) / 5 * 1e-12, rel=1e-4)
    assert f["spread_pct"] == near(100 * (max(periods) - min(periods)) / (sum(periods) / 5), rel=1e-3)


def test_start_no_crossing(tmp_path):
    f = run(tmp_path, DECK, "ring_start", vec("d", [-0.1, -0.2, -0.1, -0.3]) + vec("tm", [0, 1e-12, 2e-12, 3e-12]),
            START_READS)
    assert f["nx"] == 0 and f["ok"] == 0


@pytest.mark.parametrize("missing", ["d", "tm"])
def test_start_missing_input_fails(tmp_path, missing):
    with pytest.raises(DeckFailed):
        run(tmp_path, DECK, "ring_start", drop(start_plants(ring(6, 420e-12, 400e-12)), missing), START_READS)["ok"]


# fb_count: one sample per event; "r" a ring edge, "f" an fb edge, "rf" both in one sample (the ring edge
# counted first), "" neither. div_rst_n rises at sample REL.

def count_plants(events, rel, nn=12, nper=3, vth=0.6):
    rup = [1.0 if "r" in e else 0.0 for e in events]
    fup = [1.0 if "f" in e else 0.0 for e in events]
    rsn = [0.0 if i < rel else 1.2 for i in range(len(events))]
    return ([f"set nper = {nper}", f"let nn = {nn}", f"let vth = {vth}"]
            + vec("rup", rup) + vec("fup", fup) + vec("rsn", rsn))


def periods(*counts, lead=5, tail=3):
    """Events: LEAD ring edges, then an fb edge, then for each count that many ring edges and an fb edge
    (closing the period), then TAIL ring edges."""
    ev = ["r"] * lead + ["f"]
    for c in counts:
        ev += ["r"] * c + ["f"]
    return ev + ["r"] * tail


def test_count_right_periods(tmp_path):
    ev = ["r", "", "r", "f", "r"] + periods(12, 12, 12)   # an fb edge and ring edges before the release: unseen
    f = run(tmp_path, DECK, "fb_count", count_plants(ev, rel=5), COUNT_READS)
    assert (f["nfb"], f["last"], f["nerrs"], f["npers"]) == (4, 12, 0, 3)


@pytest.mark.parametrize("counts, nerrs", [
    ((13, 12, 12), 1), ((12, 12, 11), 1), ((12, 6, 12), 1), ((24, 24, 24), 3), ((12, 13, 11), 2),
])
def test_count_wrong_periods(tmp_path, counts, nerrs):
    f = run(tmp_path, DECK, "fb_count", count_plants(periods(*counts), rel=0), COUNT_READS)
    assert f["nerrs"] == nerrs and f["npers"] == 3 and f["last"] == counts[-1]


def test_count_m10(tmp_path):
    f = run(tmp_path, DECK, "fb_count", count_plants(periods(20, 20, 20), rel=0, nn=20), COUNT_READS)
    assert f["nerrs"] == 0
    # the same edges judged against M = 6: every period wrong
    f = run(tmp_path, DECK, "fb_count", count_plants(periods(20, 20, 20), rel=0, nn=12), COUNT_READS)
    assert f["nerrs"] == 3


def test_count_edge_with_fb_in_one_sample(tmp_path):
    ev = ["f"] + ["r"] * 11 + ["rf"] + ["r"] * 11 + ["rf"] + ["r"] * 11 + ["rf"]
    f = run(tmp_path, DECK, "fb_count", count_plants(ev, rel=0), COUNT_READS)
    assert f["nerrs"] == 0 and f["npers"] == 3


def test_count_only_first_nper_periods_judged(tmp_path):
    f = run(tmp_path, DECK, "fb_count", count_plants(periods(12, 12, 12, 12), rel=0), COUNT_READS)
    assert (f["nfb"], f["nerrs"], f["npers"], f["last"]) == (5, 0, 3, 12)


@pytest.mark.parametrize("counts, nerrs", [((12, 12), 1), ((12,), 2), ((), 3)])
def test_count_missing_fb_edges_are_errors(tmp_path, counts, nerrs):
    f = run(tmp_path, DECK, "fb_count", count_plants(periods(*counts), rel=0), COUNT_READS)
    assert f["nerrs"] == nerrs and f["npers"] == 3


def test_count_no_fb_edge_ever(tmp_path):
    f = run(tmp_path, DECK, "fb_count", count_plants(["r"] * 40, rel=0), COUNT_READS)
    assert (f["nfb"], f["nerrs"], f["npers"], f["last"]) == (0, 4, 4, -1)


def test_count_never_released(tmp_path):
    # div_rst_n never rises: the periods before it are not seen, and every fb edge is missing
    f = run(tmp_path, DECK, "fb_count", count_plants(periods(12, 12, 12), rel=10 ** 6), COUNT_READS)
    assert f["nfb"] == 0 and f["nerrs"] == 4


def test_count_released_mid_period(tmp_path):
    # released after the first fb edge: the second fb edge opens the first full period (12, 12, then 13)
    ev = periods(12, 12, 12, 13, lead=0)
    f = run(tmp_path, DECK, "fb_count", count_plants(ev, rel=3), COUNT_READS)
    assert (f["nfb"], f["nerrs"], f["npers"], f["last"]) == (4, 1, 3, 13)


@pytest.mark.parametrize("missing", ["rup", "fup", "rsn", "nn", "vth", "nper"])
def test_count_missing_input_fails(tmp_path, missing):
    with pytest.raises(DeckFailed):
        run(tmp_path, DECK, "fb_count", drop(count_plants(periods(12, 12, 12), rel=0), missing),
            COUNT_READS)["nerrs"]


def test_count_unequal_lengths_fail(tmp_path):
    plants = count_plants(periods(12, 12, 12), rel=0)
    plants = [s for s in plants if not s.startswith("let rsn")] + vec("rsn", [1.2] * 5)
    with pytest.raises(DeckFailed):
        run(tmp_path, DECK, "fb_count", plants, COUNT_READS)["nerrs"]


def test_start_unequal_lengths_fail(tmp_path):
    ts, ds = wave(ring(6, 420e-12, 400e-12))
    with pytest.raises(DeckFailed):
        run(tmp_path, DECK, "ring_start", vec("d", ds) + vec("tm", ts[:-3]), START_READS)["ok"]
