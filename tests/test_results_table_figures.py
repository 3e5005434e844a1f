"""scripts/results_table.py refuses a NaN, an infinite, a garbled or a missing figure: the README's table never
shows one. A row with no figure is "not measured" only when signoff/pending lists it (its status says why)."""
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import results_table as rt  # noqa: E402

SMALL = ROOT / "tests/cases/report_small"
VCO = ROOT / "tests/cases/report_vco"


def copy(tmp_path, case=SMALL):
    rep = tmp_path / "rep"
    shutil.copytree(case, rep)
    return rep


def build(rep, pending_text="# none\n", case=SMALL):
    pend = rep.parent / "pending"
    pend.write_text(pending_text)
    return rt.build(rep, "test run", config=case / "config.toml", pending=pend)


@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf", "", "1.0x"])
def test_values_csv_bad_figure_fails(tmp_path, value):
    rep = copy(tmp_path)
    p = rep / "spec/values.csv"
    p.write_text(p.read_text().replace("rj_stretch,slow,10.2,", f"rj_stretch,slow,{value},"))
    with pytest.raises(rt.TableError):
        build(rep)


@pytest.mark.parametrize("worst", ["nan", "inf", "1.0x"])
def test_table_bad_worst_fails(tmp_path, worst):
    rep = copy(tmp_path)
    p = rep / "spec/table.md"
    p.write_text(p.read_text().replace("| 10.2 | ps |", f"| {worst} | ps |"))
    with pytest.raises(rt.TableError, match="rj_stretch"):
        build(rep)


def no_figure(rep):
    p = rep / "spec/table.md"
    p.write_text(p.read_text().replace("| 10.2 | ps | slow |  10.2 | 10.2 |", "|  | ps |  |  |  |"))
    p = rep / "spec/values.csv"
    p.write_text("".join(ln for ln in p.read_text().splitlines(True) if not ln.startswith("rj_stretch")))


def test_missing_figure_fails_unless_pending(tmp_path):
    rep = copy(tmp_path)
    no_figure(rep)
    with pytest.raises(rt.TableError, match="rj_stretch.*pending"):
        build(rep)
    text = build(rep, "pll:spec:rj_stretch   bench not built yet\n")
    row = [ln for ln in text.splitlines() if ln.startswith("| rj_stretch")][0]
    assert "| not measured |" in row and "pending: bench not built yet" in row
    # the row with its figure is untouched
    assert "1.0981 GHz (slow temp=125)" in text


def test_row_missing_from_report_fails_unless_pending(tmp_path):
    rep = copy(tmp_path)
    p = rep / "spec/table.md"
    p.write_text("".join(ln for ln in p.read_text().splitlines(True) if "stretch jitter" not in ln))
    with pytest.raises(rt.TableError):
        build(rep)
    assert "pending: later" in build(rep, "pll:spec:rj_stretch   later\n")


@pytest.mark.parametrize("area", [float("nan"), None, "x"])
def test_area_nan_or_missing_fails(tmp_path, area):
    rep = copy(tmp_path, VCO)
    figs = {"spec.vco_high": 1.2}
    if area is not None:
        figs["vco.area_um2"] = area
    (rep / "report.json").write_text(json.dumps({"figures": figs}))
    with pytest.raises(rt.TableError, match="area"):
        build(rep, case=VCO)


def test_command_refuses_nan_and_leaves_readme(tmp_path):
    rep = copy(tmp_path)
    p = rep / "spec/values.csv"
    p.write_text(p.read_text().replace("ring_high,slow temp=125,1.0981,", "ring_high,slow temp=125,nan,"))
    readme = tmp_path / "README.md"
    before = f"intro\n{rt.BEGIN}\nold\n{rt.END}\n"
    readme.write_text(before)
    assert rt.main(["results_table.py", str(rep), "x", str(readme), str(SMALL / "config.toml")]) == 1
    assert readme.read_text() == before
