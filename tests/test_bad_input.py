"""Bad input ends the loop bench, the netlister and the lock plot with a clear message and a non-zero exit."""
import os
import subprocess
import sys
from pathlib import Path



ROOT = Path(__file__).resolve().parent.parent


def run(cmd, env=None, cwd=ROOT):
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e.update(env or {})
    return subprocess.run(cmd, cwd=cwd, env=e, capture_output=True, text=True, timeout=60)


def test_loop_bench_outside_signoff_fails_clearly():
    r = run([sys.executable, "benches/loop.py"])
    assert r.returncode == 1
    assert "SIGNOFF_HEADER is not set" in r.stderr
    assert "locked" not in r.stdout


def test_loop_bench_missing_netlist_fails_clearly(tmp_path):
    hdr = tmp_path / "header.spice"
    hdr.write_text("* empty\n")
    r = run([sys.executable, "benches/loop.py"],
            {"SIGNOFF_HEADER": str(hdr), "SIGNOFF_NETLIST": str(tmp_path / "nothere.spice"),
             "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"})
    assert r.returncode == 1
    assert "missing file" in r.stderr and "nothere.spice" in r.stderr
    assert r.stdout == ""


def test_netlister_without_kit_fails_clearly():
    env = {"PDK_ROOT": ""}
    r = run(["bash", "scripts/netlist.sh", "xschem/pfd.sch"], env)
    assert r.returncode != 0
    assert "PDK_ROOT" in r.stderr


def test_netlister_with_wrong_kit_root_fails(tmp_path):
    r = run(["bash", "scripts/netlist.sh", "xschem/pfd.sch"], {"PDK_ROOT": str(tmp_path / "nokit")})
    assert r.returncode != 0
    assert "xschemrc not found" in r.stderr


def test_lock_plot_rejects_garbled_trace(tmp_path):
    bad = tmp_path / "trace.csv"
    bad.write_text("# bench loop, corner tt\n1e-9,2e-12\n")
    r = run([sys.executable, "scripts/plot_lock.py", str(bad), str(tmp_path / "x.png")])
    assert r.returncode != 0
    assert not (tmp_path / "x.png").exists()


def test_lock_plot_rejects_other_file(tmp_path):
    bad = tmp_path / "trace.csv"
    bad.write_text("time,v\n1,2\n")
    r = run([sys.executable, "scripts/plot_lock.py", str(bad), str(tmp_path / "x.png")])
    assert r.returncode != 0 and "not a loop-bench trace" in (r.stderr + r.stdout)
