"""benches/loop.py's settling run to its lock verdict: where it pauses (pause_times), the verdict of the record
so far (settle_verdict), the stop rule (settle_until_verdict) on planted edge records served chunk by chunk,
the chunk reader (read_chunk), and the pipe driver (PausedRun) on a small ngspice deck of planted edges."""
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("loop_bench_chunks", ROOT / "benches/loop.py")
lb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lb)

PS = 1e-12
NS = 1e-9
T = 20 * NS                 # reference period (50 MHz)
VDD = 1.2
T_REF0 = 1.0e-6             # the step's reference edge
T_FALL = T_REF0 + T / 2     # the reference's falling edges, where the run pauses


# ---- planted records ------------------------------------------------------------------------------------

def late_lock_errors(n=131, k_glitch=70, step=2 * PS):
    """Edge errors of a settling that rings down from 1 ns (the verdict alone would first hold at edge 74,
    locked from edge 54) with a step of 2 ps (over the 1 ps a cycle the verdict allows) at edge k_glitch = 70:
    locked from edge 70, the verdict first holds at edge 90."""
    k = np.arange(n)
    err = 1 * NS * np.exp(-k / 10.0) * np.cos(k / 3.0)
    err[k >= k_glitch] += step
    return err


def square(edges_up, t_end, ramp=10 * PS):
    """Breakpoints (t, v) of a 0..VDD square wave rising at edges_up (its mid-supply crossing exactly there)
    and falling half a reference period later."""
    pts = [(0.0, 0.0)]
    for te in edges_up:
        pts += [(te - ramp, 0.0), (te + ramp, VDD), (te + T / 2 - ramp, VDD), (te + T / 2 + ramp, 0.0)]
    pts.append((t_end, 0.0))
    t, v = np.array(pts).T
    return t, v


def record(err, t_end):
    """{time, v(ref), v(fb)} on one time grid: ref rising at T_REF0 + k T, fb at those plus err[k]."""
    ref = T_REF0 + T * np.arange(len(err))
    fb = ref + err
    tr, vr = square(ref, t_end)
    tf, vf = square(fb, t_end)
    t = np.unique(np.concatenate([tr, tf]))
    return {"time": t, "v(ref)": np.interp(t, tr, vr), "v(fb)": np.interp(t, tf, vf)}


def write_wrdata(path, data, names=("v(ref)", "v(fb)")):
    cols = [data["time"]] + [data[n] for n in names]
    with open(path, "w") as f:
        f.write(" ".join(("time",) + tuple(names)) + "\n")
        for row in zip(*cols):
            f.write(" ".join(f"{x:.16e}" for x in row) + "\n")


class FakeRun:
    """A PausedRun's interface over a planted record: each pause writes the record up to its first point past
    the pause as a wrdata chunk and reads it back with loop.read_chunk. damage(k, path) may spoil chunk k."""

    def __init__(self, data, folder, damage=None):
        self.data, self.folder, self.damage = data, Path(folder), damage
        self.asked, self.n_points, self.closed = [], 0, False

    def _upto(self, tp):
        t = self.data["time"]
        n = min(int(np.searchsorted(t, tp, side="right")) + 1, t.size)
        return {k: v[:n] for k, v in self.data.items()}

    def advance(self, tp):
        self.asked.append(tp)
        path = self.folder / f"chunk{len(self.asked)}.txt"
        write_wrdata(path, self._upto(tp))
        if self.damage:
            self.damage(len(self.asked) - 1, path)
        d = lb.read_chunk(path, min(tp, self.data["time"][-1]), self.n_points)
        self.n_points = d["time"].size
        return d

    def finish(self):
        return self._upto(self.asked[-1]), 12345, 1.0

    def close(self):
        self.closed = True


# ---- where the run pauses ----------------------------------------------------------------------------------

def test_pause_times_on_the_reference_falls():
    """From the first fall (half a cycle after a rise of the source) at or after t_from, every 2 cycles, then
    the run's end."""
    p = lb.pause_times(T_REF0, T_REF0 + 5 * T, T_REF0 + 12 * T, every=2)
    assert np.allclose(p, [T_FALL + 5 * T, T_FALL + 7 * T, T_FALL + 9 * T, T_FALL + 11 * T, T_REF0 + 12 * T],
                       rtol=0, atol=1e-18)
    # t_from a hair past a fall: the next one
    p = lb.pause_times(T_REF0, T_FALL + 5 * T + 1 * PS, T_REF0 + 12 * T, every=3)
    assert np.allclose(p, [T_FALL + 6 * T, T_FALL + 9 * T, T_REF0 + 12 * T], rtol=0, atol=1e-18)
    # t_from on a fall: that one
    assert lb.pause_times(T_REF0, T_FALL + 10 * T, T_REF0 + 12 * T)[0] == pytest.approx(T_FALL + 10 * T)
    # no fall before the end: the end alone
    assert lb.pause_times(T_REF0, T_REF0 + 11.6 * T, T_REF0 + 12 * T) == [T_REF0 + 12 * T]


@pytest.mark.parametrize("args", [
    (T_REF0, 2e-6, 1e-6), (T_REF0, 1e-6, 1e-6), (float("nan"), 1e-6, 2e-6), (T_REF0, 1e-6, float("inf")),
    (None, 1e-6, 2e-6),
])
def test_pause_times_garbled_fails(args):
    with pytest.raises(ValueError):
        lb.pause_times(*args)
    with pytest.raises(ValueError):
        lb.pause_times(T_REF0, 1e-6, 2e-6, every=0)


# ---- the verdict of the record so far ------------------------------------------------------------------------

def test_verdict_of_the_whole_planted_record():
    err = late_lock_errors()
    res, t_r, e = lb.settle_verdict(record(err, T_REF0 + 131 * T), VDD, T_REF0)
    assert np.allclose(e, err, rtol=0, atol=1e-15)
    assert res.locked and res.lock_time == pytest.approx(70 * T, rel=1e-9, abs=0)


def test_verdict_waits_for_the_window():
    """Fewer than 20 paired cycles: no verdict at all (None), not a verdict on what there is."""
    err = np.zeros(20)
    assert lb.settle_verdict(record(err, T_REF0 + 20 * T), VDD, T_REF0) is None
    res = lb.settle_verdict(record(np.zeros(21), T_REF0 + 21 * T), VDD, T_REF0)[0]
    assert res.locked and res.lock_time == 0.0


# ---- the stop rule ---------------------------------------------------------------------------------------------

def run_planted(tmp_path, err, t_from, t_min, t_cap, every=2, damage=None):
    data = record(err, t_cap + T)
    pauses = lb.pause_times(T_REF0, t_from, t_cap, every=every)
    run = FakeRun(data, tmp_path, damage)
    log = []
    out = lb.settle_until_verdict(run, pauses, VDD, T_REF0, t_min, log=log.append)
    return out, run, pauses, log


def test_late_lock_is_not_declared_early(tmp_path):
    """Pauses every 2 cycles from cycle 22: the verdict first holds with edge 90 in the record (the glitch at
    edge 70 plus 20 cycles) and holds again at the next pause (edge 92), so the run ends at the fall after edge
    92 and at no earlier pause."""
    err = late_lock_errors()
    (d, steps, wall, n), run, pauses, log = run_planted(tmp_path, err, T_REF0 + 22 * T, 0.0, T_REF0 + 125 * T)
    assert run.asked[-1] == pytest.approx(T_FALL + 92 * T, rel=0, abs=1e-15)
    assert n == len(run.asked) == 36            # falls after edges 22, 24, ..., 92
    flags = [ln for ln in log if "_locked" in ln]
    assert flags[-1].endswith("= 1") and flags[-2].endswith("= 1") and all(f.endswith("= 0") for f in flags[:-2])
    res = lb.settle_verdict(d, VDD, T_REF0)[0]
    assert res.locked and res.lock_time == pytest.approx(70 * T, rel=1e-9, abs=0)
    assert not run.closed and steps == 12345


def test_every_pause_judges_the_whole_record(tmp_path):
    """Pauses every 4 cycles: edge 90 falls between pauses, so the verdict first holds at the pause after it
    (edge 92) and the run ends at the next (edge 96), with the same lock time as the whole record."""
    err = late_lock_errors()
    (d, _, _, _), run, _, _ = run_planted(tmp_path, err, T_REF0 + 20 * T, 0.0, T_REF0 + 125 * T, every=4)
    assert run.asked[-1] == pytest.approx(T_FALL + 96 * T, rel=0, abs=1e-15)
    assert lb.settle_verdict(d, VDD, T_REF0)[0].lock_time == pytest.approx(70 * T, rel=1e-9, abs=0)


def test_not_before_t_min(tmp_path):
    """A record locked from the start still runs to the first pause at or after t_min (the model's lock
    time: the comparison must hold the model's whole settling)."""
    err = np.full(131, 5 * PS)
    t_min = T_REF0 + 60.3 * T
    _, run, _, _ = run_planted(tmp_path, err, T_REF0 + 22 * T, t_min, T_REF0 + 125 * T)
    assert run.asked[-1] == pytest.approx(T_FALL + 60 * T, rel=0, abs=1e-15)
    assert run.asked[-2] < t_min <= run.asked[-1]


def test_never_locked_runs_to_the_cap(tmp_path):
    """The glitch at edge 70 with a cap at edge 85: no pause holds the verdict; the run ends at the cap and
    its record is judged not locked (the bench then fails)."""
    err = late_lock_errors()
    cap = T_REF0 + 85 * T + 3 * NS
    (d, _, _, n), run, pauses, _ = run_planted(tmp_path, err, T_REF0 + 22 * T, 0.0, cap)
    assert run.asked == pauses and run.asked[-1] == cap
    assert not lb.settle_verdict(d, VDD, T_REF0)[0].locked


def test_without_the_glitch_it_ends_earlier(tmp_path):
    """The same ring-down with no glitch: the verdict holds with edge 74 in the record and again at edge 76, and
    the run ends there (so the late end above is the glitch's, not the pauses')."""
    err = late_lock_errors(step=0.0)
    (d, _, _, _), run, _, _ = run_planted(tmp_path, err, T_REF0 + 22 * T, 0.0, T_REF0 + 125 * T)
    assert run.asked[-1] == pytest.approx(T_FALL + 76 * T, rel=0, abs=1e-15)
    assert lb.settle_verdict(d, VDD, T_REF0)[0].lock_time == pytest.approx(54 * T, rel=1e-9, abs=0)


@pytest.mark.parametrize("step", [+2 * PS, -2 * PS, +1.5 * PS, -1.5 * PS])
def test_glitch_either_way(tmp_path, step):
    """A step up or down at edge 70, half as much again as the bound or twice it: the same late end (the
    verdict from edge 90, held at edge 92)."""
    _, run, _, _ = run_planted(tmp_path, late_lock_errors(step=step), T_REF0 + 22 * T, 0.0, T_REF0 + 125 * T)
    assert run.asked[-1] == pytest.approx(T_FALL + 92 * T, rel=0, abs=1e-15)


def _truncate(k_bad):
    def damage(k, path):
        if k == k_bad:
            text = Path(path).read_text()
            Path(path).write_text(text[: len(text) - 20])
    return damage


def _remove(k_bad):
    def damage(k, path):
        if k == k_bad:
            Path(path).unlink()
    return damage


def _letters(k_bad):
    def damage(k, path):
        if k == k_bad:
            lines = Path(path).read_text().splitlines(keepends=True)
            lines[-3] = lines[-3].replace("e", "x", 1)
            Path(path).write_text("".join(lines))
    return damage


def _short(k_bad):
    def damage(k, path):                        # the record stops 5 ns before its pause
        if k == k_bad:
            lines = Path(path).read_text().splitlines(keepends=True)
            t = np.array([float(ln.split()[0]) for ln in lines[1:]])
            keep = 1 + int(np.searchsorted(t, t[-1] - 5 * NS))
            Path(path).write_text("".join(lines[:keep]))
    return damage


def _shrunk(k_bad):
    def damage(k, path):                        # the record holds fewer points than the chunk before
        if k == k_bad:
            lines = Path(path).read_text().splitlines(keepends=True)
            Path(path).write_text(lines[0] + "".join(lines[1::2]))
    return damage


@pytest.mark.parametrize("damage", [_truncate(3), _remove(0), _remove(5), _letters(2), _short(4), _shrunk(6)])
def test_garbled_or_missing_chunk_fails(tmp_path, damage):
    err = late_lock_errors()
    with pytest.raises(lb.BenchError):
        run_planted(tmp_path, err, T_REF0 + 22 * T, 0.0, T_REF0 + 125 * T, damage=damage)


def test_pauses_must_rise(tmp_path):
    run = FakeRun(record(np.zeros(30), T_REF0 + 31 * T), tmp_path)
    for bad in ([], [2e-6, 1.5e-6]):
        with pytest.raises(ValueError):
            lb.settle_until_verdict(run, bad, VDD, T_REF0, 0.0)


# ---- the pipe driver on ngspice ----------------------------------------------------------------------------------

def pwl(t, v):
    return " ".join(f"{a:.12e} {b:.6g}" for a, b in zip(t, v))


def toy_deck(err, t_end):
    ref = T_REF0 + T * np.arange(len(err))
    tr, vr = square(ref, t_end, ramp=50 * PS)
    tf, vf = square(ref + err, t_end, ramp=50 * PS)
    return (f"* planted ref and fb edges (test fixture)\nvref ref 0 pwl({pwl(tr, vr)})\nrref ref 0 1k\n"
            f"vfb fb 0 pwl({pwl(tf, vf)})\nrfb fb 0 1k\n.control\nset num_threads=1\nset wr_singlescale\n"
            "set wr_vecnames\nset numdgt=16\nsave v(ref) v(fb)\n.endc\n.end\n")


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: this check can't run")


def test_paused_ngspice_run_ends_at_the_verdict(tmp_path):
    """The planted late lock as PWL sources in ngspice, paused every 2 cycles from cycle 22: the run ends at
    the fall after edge 92 (the verdict held at two pauses) with the planted errors read back and the lock
    from edge 70."""
    need_ngspice()
    err = late_lock_errors()
    cap = T_REF0 + 125 * T
    run = lb.PausedRun(toy_deck(err, cap + T), "toy", tmp_path, "1n", cap, "v(ref) v(fb)", "v(ref) v(fb)")
    pauses = lb.pause_times(T_REF0, T_REF0 + 22 * T, cap, every=2)
    d, steps, wall, n = lb.settle_until_verdict(run, pauses, VDD, T_REF0, 0.0, log=lambda s: None)
    assert n == 36
    assert d["time"][-1] > T_FALL + 92 * T and d["time"][-1] < T_FALL + 93 * T
    assert steps == d["time"].size and wall > 0
    res, t_r, e = lb.settle_verdict(d, VDD, T_REF0)
    assert np.allclose(e, err[:93], rtol=0, atol=1e-3 * PS)
    assert res.locked and res.lock_time == pytest.approx(70 * T, rel=1e-9, abs=0)
    assert run.proc.poll() == 0


def test_paused_ngspice_run_to_its_end(tmp_path):
    """A cap before the verdict: the last chunk runs the transient to its end (no pause left)."""
    need_ngspice()
    err = late_lock_errors()
    cap = T_REF0 + 80 * T + 3 * NS
    run = lb.PausedRun(toy_deck(err, cap + T), "toy", tmp_path, "1n", cap, "v(ref) v(fb)", "v(ref) v(fb)")
    pauses = lb.pause_times(T_REF0, T_REF0 + 70 * T, cap, every=4)
    d, _, _, n = lb.settle_until_verdict(run, pauses, VDD, T_REF0, 0.0, log=lambda s: None)
    assert n == len(pauses) == 4
    assert d["time"][-1] == pytest.approx(cap, rel=1e-12, abs=0)
    assert not lb.settle_verdict(d, VDD, T_REF0)[0].locked


def test_paused_ngspice_error_fails(tmp_path):
    """A chunk that asks for a vector the deck does not have: ngspice's error ends the run with BenchError."""
    need_ngspice()
    err = late_lock_errors()
    cap = T_REF0 + 125 * T
    run = lb.PausedRun(toy_deck(err, cap + T), "toy", tmp_path, "1n", cap, "v(ref) v(nonode)", "v(ref) v(fb)")
    with pytest.raises(lb.BenchError):
        lb.settle_until_verdict(run, lb.pause_times(T_REF0, T_REF0 + 22 * T, cap), VDD, T_REF0, 0.0,
                                log=lambda s: None)
    assert run.proc.poll() is not None


@pytest.mark.parametrize("cmd", ["wrdata x.txt v(nonode)", "echo fatal: planted", "echo Timestep too small"])
def test_paused_ngspice_error_line_fails(tmp_path, cmd):
    """An error line between two pauses, with the record itself intact, ends the run with BenchError."""
    need_ngspice()
    err = late_lock_errors()
    cap = T_REF0 + 125 * T
    run = lb.PausedRun(toy_deck(err, cap + T), "toy", tmp_path, "1n", cap, "v(ref) v(fb)", "v(ref) v(fb)")
    run.advance(T_REF0 + 30.5 * T)
    with pytest.raises(lb.BenchError):
        run._do(cmd)
    assert run.proc.poll() is not None


def test_cpu_seconds_of_a_live_process_and_of_none():
    """This process's CPU time after a busy second is at least most of that second; no process: None."""
    import os
    import time
    t0 = time.process_time()
    a = lb.cpu_seconds(os.getpid())
    while time.process_time() - t0 < 0.5:
        pass
    b = lb.cpu_seconds(os.getpid())
    assert a is not None and b - a == pytest.approx(0.5, abs=0.05)
    assert lb.cpu_seconds(2 ** 22 + 12345) is None


def test_read_chunk_at_the_pause_itself(tmp_path):
    """A record whose last point is the pause as ngspice parsed it (a few 1e-22 s under the float asked for)
    reads; one 1 ps short of its pause fails."""
    tp = 1.50901361068432e-06
    d = {"time": np.array([0.0, 1e-6, 1.5090136106843199e-06]), "v(ref)": np.zeros(3), "v(fb)": np.zeros(3)}
    write_wrdata(tmp_path / "a.txt", d)
    assert lb.read_chunk(tmp_path / "a.txt", tp, 3)["time"][-1] == d["time"][-1]
    d["time"][-1] = tp - 1 * PS
    write_wrdata(tmp_path / "b.txt", d)
    with pytest.raises(lb.BenchError):
        lb.read_chunk(tmp_path / "b.txt", tp, 3)


def test_one_locked_pause_is_not_enough(tmp_path):
    """A record locked at a single pause only (a 2 ps step just after it breaks the verdict again) does not
    end the run there: the verdict must hold at two successive pauses. With hold=1 the same record ends at
    that single pause, so the rule, not the record, makes the difference."""
    err = late_lock_errors(step=0.0)
    err[75] += 2 * PS                      # edge 74 locked (pause after 74), edge 75's step breaks 76..94
    (d, _, _, _), run, _, log = run_planted(tmp_path, err, T_REF0 + 22 * T, 0.0, T_REF0 + 125 * T)
    assert run.asked[-1] > T_FALL + 76 * T
    run1 = FakeRun(record(err, T_REF0 + 126 * T), tmp_path)
    lb.settle_until_verdict(run1, lb.pause_times(T_REF0, T_REF0 + 22 * T, T_REF0 + 125 * T, every=2), VDD,
                            T_REF0, 0.0, log=lambda s: None, hold=1)
    assert run1.asked[-1] == pytest.approx(T_FALL + 74 * T, rel=0, abs=1e-15)


@pytest.mark.parametrize("hold", [0, -1, 1.5])
def test_hold_garbled_fails(tmp_path, hold):
    run = FakeRun(record(np.zeros(40), T_REF0 + 41 * T), tmp_path)
    with pytest.raises(ValueError):
        lb.settle_until_verdict(run, [T_REF0 + 30 * T], VDD, T_REF0, 0.0, log=lambda s: None, hold=hold)


# ---- runs side by side ---------------------------------------------------------------------------------------

def test_side_by_side_runs_each_and_fails_on_any():
    """Every argument set runs; an exception in any one (first or last) ends it as BenchError naming what ran."""
    done = []
    lb.side_by_side(lambda a, b: done.append(a + b), [(1, 2), (10, 20)], "planted")
    assert sorted(done) == [3, 30]
    for bad in (0, 1):
        def fn(k):
            if k == bad:
                raise RuntimeError("planted failure")
        with pytest.raises(lb.BenchError, match="planted runs failed: planted failure"):
            lb.side_by_side(fn, [(0,), (1,)], "planted runs")
