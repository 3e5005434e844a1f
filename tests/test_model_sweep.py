# ---- tests: scripts/model_sweep.py (the model's cold start at every N) ----
import os
import re

import pytest

from model import run_model
from scripts import model_sweep as ms

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TT2 = os.path.join(ROOT, "tests", "cases", "band_table_drawn2_tt_m40.txt")


def res(t_us, e_ps, band=2, icode=15):
    return {"cold_start_us": t_us, "edge_error_ps": e_ps, "band": band, "icode": icode}


def test_line_known_answer():
    assert ms.line(6, res(10.5771, -2.66, 3, 16)) == \
        "N = 12  M = 6  cold_start_us = 10.577  edge_error_ps = -2.7  band = 3  icode = 16  lock = yes"
    assert ms.line(10, res(15.8, 151.0, 0, 14)) == \
        "N = 20  M = 10  cold_start_us = 15.800  edge_error_ps = 151.0  band = 0  icode = 14  lock = no"


@pytest.mark.parametrize("e_ps, ok", [(149.0, True), (151.0, False), (-149.0, True), (-151.0, False),
                                      (-20.0, True), (float("nan"), False)])
def test_lock_decision(e_ps, ok):
    assert ms.locked(res(11.0, e_ps), 8) is ok
    assert ms.line(8, res(11.0, e_ps)).endswith("lock = yes" if ok else "lock = no")
    assert run_model.EDGE_ERROR_MAX_PS == 150.0


def test_failed_line_names_its_reason_on_one_line():
    err = RuntimeError("cold start at N = 14: no lock\nCHECK FAIL band 3 chosen\n")
    assert ms.line(7, error=err) == "N = 14  M = 7  failed: cold start at N = 14: no lock | CHECK FAIL band 3 chosen"


def _stub(table):
    def cold_start(path, m, workdir):
        assert os.path.isabs(path) and os.path.isabs(workdir)    # the model runs from inside workdir
        r = table[m]
        if isinstance(r, Exception):
            raise r
        return r
    return cold_start


def test_sweep_lists_every_n_and_its_failures(tmp_path):
    table = {6: res(10.0, -3.0), 7: RuntimeError("cold start: no RESULT line"), 8: res(12.0, 40.0),
             9: res(30.0, 151.0), 10: res(11.0, -60.0)}
    lines = []
    results, failed = ms.sweep(TT2, tmp_path, cold_start=_stub(table), out=lines.append)
    assert [l.split("  ")[0] for l in lines] == ["N = 12", "N = 14", "N = 16", "N = 18", "N = 20"]
    assert lines[1] == "N = 14  M = 7  failed: cold start: no RESULT line"
    assert lines[3].endswith("lock = no")
    assert failed == [14, 18]
    assert sorted(results) == [6, 8, 9, 10]
    # the worst over the N that locked: N = 18's 30 us did not lock and is not the worst
    assert ms.worst(results) == [("cold_start_us", 12.0, 16), ("|edge_error_ps|", 60.0, 20)]


def test_worst_either_order():
    a = {6: res(11.0, -90.0), 10: res(14.0, 20.0)}
    b = dict(reversed(list(a.items())))
    assert ms.worst(a) == ms.worst(b) == [("cold_start_us", 14.0, 20), ("|edge_error_ps|", 90.0, 12)]
    c = {6: res(14.0, 20.0), 10: res(11.0, -90.0)}
    assert ms.worst(c) == [("cold_start_us", 14.0, 12), ("|edge_error_ps|", 90.0, 20)]
    assert ms.worst({6: res(11.0, 200.0)}) == []


def test_sweep_no_edge_error_fails(tmp_path):
    table = {m: res(11.0, -5.0) for m in range(6, 11)}
    table[8] = {"cold_start_us": 11.0, "edge_error_ps": None, "band": 2, "icode": 15}
    lines = []
    _, failed = ms.sweep(TT2, tmp_path, cold_start=_stub(table), out=lines.append)
    assert failed == [16] and "failed: no edge error read" in lines[2]


def test_main_exit_and_summary(tmp_path, capsys, monkeypatch):
    table = {m: res(10.0 + m, -5.0) for m in range(6, 11)}
    monkeypatch.setattr(run_model, "cold_start", _stub(table))
    monkeypatch.chdir(tmp_path)
    assert ms.main([TT2, "--workdir", "w"]) == 0
    out = capsys.readouterr().out
    assert "worst cold_start_us = 20.000 at N = 20" in out and "locked 5 of 5; failed N: none" in out
    table[7] = RuntimeError("vvp failed")
    assert ms.main([TT2, "--workdir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "N = 14  M = 7  failed: vvp failed" in out and "locked 4 of 5; failed N: 14" in out


def test_missing_or_empty_params_fail(tmp_path, capsys):
    assert ms.main([str(tmp_path / "none.txt")]) == 2
    assert ms.main([str(tmp_path)]) == 2                 # a run folder with no model_params.txt
    (tmp_path / "model_params.txt").write_text("\n")
    assert ms.main([str(tmp_path)]) == 2
    assert "model_params.txt" in capsys.readouterr().err


def test_garbled_params_fail_every_n(tmp_path, capsys):
    text = open(TT2).read().replace("f_ref 5", "f_ref five", 1)
    assert "f_ref five" in text
    p = tmp_path / "model_params.txt"
    p.write_text(text)
    assert ms.main([str(tmp_path), "--workdir", str(tmp_path / "w")]) == 1
    out = capsys.readouterr().out
    assert len(re.findall(r"^N = \d+  M = \d+  failed: ", out, re.M)) == 5
    assert "locked 0 of 5" in out


def test_known_answer_drawn_tt_m40(tmp_path, capsys, monkeypatch):
    # the drawn vco's tt -40 C table (C1 48 pF): every N locks near 10.6 us; N = 12 in band 3, N = 20 in band 1
    # (M, not N, reaches the model: N = 20 given as M would be N = 40, out of the table's range); given as
    # relative paths, as the make target gives them
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "model_params.txt").write_text(open(TT2).read())
    monkeypatch.chdir(tmp_path)
    assert ms.main(["run"]) == 0
    out = capsys.readouterr().out
    n12 = re.search(r"^N = 12  M = 6  cold_start_us = ([\d.]+) .* band = (\d) .* lock = yes$", out, re.M)
    n20 = re.search(r"^N = 20  M = 10  cold_start_us = ([\d.]+) .* band = (\d) .* lock = yes$", out, re.M)
    assert n12 and n20, out
    assert n12.group(2) == "3" and n20.group(2) == "1"
    assert 10.0 < float(n12.group(1)) < 11.5 and 10.0 < float(n20.group(1)) < 11.5
