# ---- tests: scripts/run_times.py (wall minutes of signoff's runs) ----
import os

import pytest

from scripts import run_times as rt


def _run(folder, rel, name, t0, t1):
    d = folder / rel
    d.mkdir(parents=True, exist_ok=True)
    cmd, log = d / f"{name}.log.cmd", d / f"{name}.log"
    cmd.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(cmd, (t0, t0))
    os.utime(log, (t1, t1))


def test_known_minutes_and_bench_sums(tmp_path):
    _run(tmp_path, "spec/ring/tt_temp_-40", "run", 1000.0, 1000.0 + 600.0)      # 10 min
    _run(tmp_path, "spec/ring/tt_temp_125", "run", 1000.0, 1000.0 + 1080.0)     # 18 min
    _run(tmp_path, "spec/model/tt", "command", 2000.0, 2000.0 + 300.0)          # 5 min
    runs = rt.run_minutes(str(tmp_path))
    assert dict(runs) == pytest.approx({os.path.join("spec", "ring", "tt_temp_-40"): 10.0,
                                        os.path.join("spec", "ring", "tt_temp_125"): 18.0,
                                        os.path.join("spec", "model", "tt"): 5.0})
    b = rt.by_bench(runs)
    n, s, mx = b[os.path.join("spec", "ring")]
    assert (n, s, mx) == (2, pytest.approx(28.0), pytest.approx(18.0))
    # the longest is found whichever run is listed first
    assert rt.by_bench(list(reversed(runs)))[os.path.join("spec", "ring")][2] == pytest.approx(18.0)


def test_missing_or_broken_fail(tmp_path, capsys):
    assert rt.main([str(tmp_path / "none")]) == 1
    assert rt.main([str(tmp_path)]) == 1            # a folder with no run
    d = tmp_path / "spec" / "drift" / "slow"
    d.mkdir(parents=True)
    (d / "run.log.cmd").write_text("x\n")            # a run that never wrote its log
    with pytest.raises(rt.TimesError):
        rt.run_minutes(str(tmp_path))
    _run(tmp_path, "spec/bank/tt", "run", 5000.0, 4000.0)  # a log older than its command
    (d / "run.log.cmd").unlink()
    with pytest.raises(rt.TimesError):
        rt.run_minutes(str(tmp_path))


def test_main_prints_total(tmp_path, capsys):
    _run(tmp_path, "spec/drift/slow_temp_125", "run", 0.0, 180.0)
    assert rt.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "runs_total_min = 3.0" in out and "bench spec/drift: 1 runs" in out
