"""scripts/plot_lock.py's reader of the loop bench's lock trace: a known trace reads back exactly; a missing,
foreign or garbled trace fails (and no plot is written)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_lock  # noqa: E402

HEAD = "# bench loop, corner tt, schematic netlists; t_ref_s, edge_error_s, vctrl_v, model_edge_error_s"


def trace(rows, head=HEAD):
    return "\n".join([head] + [",".join(f"{x:.6e}" for x in r) for r in rows]) + "\n"


def good_rows(n=25):
    # a 1 ns error decaying by half a cycle, vctrl falling 1 mV a cycle from 0.5 V; the model 10 % lower
    return [(100e-9 + k * 20e-9, 1e-9 * 0.5 ** k, 0.5 - 1e-3 * k, 0.9e-9 * 0.5 ** k) for k in range(n)]


def test_known_trace_reads_back(tmp_path):
    p = tmp_path / "t.csv"
    p.write_text(trace(good_rows()))
    head, t, err, vc, me = plot_lock.read_trace(p)
    assert head == HEAD
    assert len(t) == 25
    assert t[1] - t[0] == pytest.approx(20e-9)
    assert err[0] == pytest.approx(1e-9) and err[1] == pytest.approx(0.5e-9)     # order kept: not swapped
    assert vc[3] == pytest.approx(0.497)
    assert me[0] == pytest.approx(0.9e-9) and me[1] == pytest.approx(0.45e-9)


def test_plot_is_written(tmp_path):
    p = tmp_path / "t.csv"
    p.write_text(trace(good_rows()))
    out = tmp_path / "x.png"
    r = subprocess.run([sys.executable, str(ROOT / "scripts/plot_lock.py"), str(p), str(out)],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    assert out.stat().st_size > 1000


@pytest.mark.parametrize("name,text", [
    ("foreign header", trace(good_rows(), head="time,err,vctrl")),
    ("three columns", trace([(r[0], r[1], r[2]) for r in good_rows()])),
    ("model column in volts", trace([(t, e, v, v) for t, e, v, _ in good_rows()])),
    ("non-numeric", trace(good_rows()).replace("5.000000e-01", "0.5V", 1)),
    ("nan", trace(good_rows()).replace("5.000000e-01", "nan", 1)),
    ("time repeats", trace(good_rows()[:3] + [good_rows()[2]] + good_rows()[3:])),
    ("too short", trace(good_rows(19))),
    ("columns swapped", trace([(t, v, e, m) for t, e, v, m in good_rows()])),
    ("empty", ""),
])
def test_garbled_trace_fails(tmp_path, name, text):
    p = tmp_path / "t.csv"
    p.write_text(text)
    with pytest.raises(plot_lock.TraceError):
        plot_lock.read_trace(p)
    out = tmp_path / "x.png"
    r = subprocess.run([sys.executable, str(ROOT / "scripts/plot_lock.py"), str(p), str(out)],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode != 0 and not out.exists(), name


def test_missing_trace_fails(tmp_path):
    with pytest.raises(plot_lock.TraceError):
        plot_lock.read_trace(tmp_path / "nothere.csv")
