"""scripts/results_table.py --corners: the datasheet's table, figures at each corner, from a small report."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import results_table as rt  # noqa: E402

CASE = ROOT / "tests/cases/report_small"
CONFIG = """name = "pll"
[[spec]]
name = "spe"
figure = "pfdcp.spe_ps"
max = 80
unit = "ps"
about = "spe"
[[spec]]
name = "hold"
figure = "ring.band_hold_margin_mv"
min = 0
unit = "mV"
about = "hold"
[[spec]]
name = "bw"
figure = "model.bw_n20_mhz"
min = 1.5
max = 3.5
unit = "MHz"
about = "bw"
"""


def report(tmp_path, rows):
    rep = tmp_path / "rep"
    (rep / "spec").mkdir(parents=True)
    (rep / "spec/values.csv").write_text("row,where,value,unit,netlist\n" +
                                         "".join(f"{r},{w},{v},u,schematic\n" for r, w, v in rows))
    (rep / "spec/table.md").write_text("| Row | Worst | Unit | Where | Status |\n|---|---|---|---|---|\n"
                                       "| spe | 1 | ps | tt | met |\n| hold | 2 | mV | tt | missed |\n")
    cfg = tmp_path / "config.toml"
    cfg.write_text(CONFIG)
    pend = tmp_path / "pending"
    pend.write_text("# none\n")
    return rt.build_corners(rep, "run X", config=cfg, pending=pend)


def line(text, row):
    return [ln for ln in text.splitlines() if ln.startswith(f"| {row} |")][0]


@pytest.mark.parametrize("order", [1, -1])
def test_samples_worst_in_both_orders(tmp_path, order):
    rows = [("spe", "tt sample 3", 75.1), ("spe", "tt sample 7", 12.0), ("spe", "tt sample 9", -5.0)][::order]
    rows += [("hold", "slow temp=125", 42.7), ("hold", "slow temp=-40", 9.0)][::order]
    rows += [("bw", "tt", 3.1), ("bw", "fast", 3.4), ("bw", "slow", 2.65)]
    text = report(tmp_path, rows)
    assert "run X" in text.splitlines()[0]
    assert "| worst 75.1 of 3 samples (sample 3) | - | - |" in line(text, "spe")
    # a min row: both temperature ends, the cold one first; tt and fast have none
    assert "| - | 9 (-40 C); 42.7 (125 C) | - |" in line(text, "hold")
    assert "| 3.1 | 2.65 | 3.4 | model" in line(text, "bw")
    # signoff's own status, and a row absent from its table says so
    assert line(text, "spe").endswith("| met |") and line(text, "hold").endswith("| missed |")
    assert line(text, "bw").endswith("| not in the report |")


def test_min_row_samples_pick_the_smallest(tmp_path):
    text = report(tmp_path, [("hold", "tt sample 1", 5.0), ("hold", "tt sample 2", -1.0),
                             ("spe", "tt", 1.0), ("bw", "tt", 2.0)])
    assert "worst -1 of 2 samples (sample 2)" in line(text, "hold")


def test_two_sided_row_samples_give_the_range(tmp_path):
    text = report(tmp_path, [("bw", "tt sample 1", 3.2), ("bw", "tt sample 2", 1.9),
                             ("spe", "tt", 1.0), ("hold", "tt", 2.0)])
    assert "1.9..3.2 over 2 samples" in line(text, "bw")


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(rt.TableError):          # a row with no figure, not pending
        report(tmp_path, [("spe", "tt", 1.0), ("hold", "tt", 2.0)])
    with pytest.raises(rt.TableError):          # a corner the datasheet does not know
        report(tmp_path / "b", [("spe", "nokit 1", 1.0), ("hold", "tt", 2.0), ("bw", "tt", 2.0)])
    with pytest.raises(rt.TableError):          # a place neither temperature nor sample
        report(tmp_path / "c", [("spe", "tt vdd=1.1", 1.0), ("hold", "tt", 2.0), ("bw", "tt", 2.0)])
    with pytest.raises(rt.TableError):          # a NaN
        report(tmp_path / "d", [("spe", "tt", "nan"), ("hold", "tt", 2.0), ("bw", "tt", 2.0)])


def test_writes_between_markers_and_refuses_without_them(tmp_path):
    ds = tmp_path / "datasheet.md"
    ds.write_text(f"# head\n{rt.DS_BEGIN}\nold\n{rt.DS_END}\ntail\n")
    rt.write_between(ds, "new", rt.DS_BEGIN, rt.DS_END)
    assert ds.read_text() == f"# head\n{rt.DS_BEGIN}\nnew\n{rt.DS_END}\ntail\n"
    ds.write_text("no markers\n")
    with pytest.raises(rt.TableError):
        rt.write_between(ds, "new", rt.DS_BEGIN, rt.DS_END)
