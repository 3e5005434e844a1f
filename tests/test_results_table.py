"""scripts/results_table.py: the README's generated table from a small sign-off report (tests/cases/report_small)."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import results_table as rt  # noqa: E402

CASE = ROOT / "tests/cases/report_small"


def build(tmp_path, pending_text="# none\n"):
    pend = tmp_path / "pending"
    pend.write_text(pending_text)
    return rt.build(CASE, "test run", config=CASE / "config.toml", pending=pend)


def test_rows_figures_and_sources(tmp_path):
    lines = build(tmp_path).splitlines()
    assert len(lines) == 6 and lines[0] == "Figures of test run."
    ring = [ln for ln in lines if ln.startswith("| ring_high")][0]
    assert "1.0981 GHz (slow temp=125)" in ring and ">= 1 GHz" in ring and "| schematic |" in ring
    assert "fast temp=-40, slow temp=125" in ring and "met on the schematic" in ring
    rj = [ln for ln in lines if ln.startswith("| rj_stretch")][0]
    assert "<= 9 ps" in rj and "model" in rj and rj.rstrip("| ").endswith("missed (stretch)")
    assert "stretch, gates nothing" in rj


def test_pending_row_says_so(tmp_path):
    text = build(tmp_path, "pll:spec:ring_high   slow corner short by 2%\n")
    assert "pending: slow corner short by 2%" in text


def test_garbled_inputs_fail(tmp_path):
    bad = tmp_path / "rep"
    shutil.copytree(CASE, bad)
    (bad / "spec/values.csv").write_text("row,where,value,unit\nring_high,tt,1.0x,GHz\n")
    with pytest.raises(ValueError):
        rt.build(bad, "x", config=CASE / "config.toml", pending=CASE / "pending")
    shutil.copy(CASE / "spec/values.csv", bad / "spec/values.csv")
    (bad / "spec/table.md").write_text("| Row | Worst |\n|---|---|\n| a | 1 |\n")
    with pytest.raises(rt.TableError):
        rt.build(bad, "x", config=CASE / "config.toml", pending=CASE / "pending")
    with pytest.raises(FileNotFoundError):
        rt.build(tmp_path / "missing", "x", config=CASE / "config.toml", pending=CASE / "pending")


def test_readme_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{rt.BEGIN}\nold\n{rt.END}\noutro\n")
    rt.write_readme(readme, "| new |")
    assert readme.read_text() == f"intro\n{rt.BEGIN}\n| new |\n{rt.END}\noutro\n"
    readme.write_text("no markers\n")
    with pytest.raises(rt.TableError):
        rt.write_readme(readme, "| new |")


def test_escaped_pipe_stays_in_its_cell(tmp_path):
    rep = tmp_path / "rep"
    shutil.copytree(CASE, rep)
    t = (rep / "spec/table.md").read_text().replace("| highest output frequency |", "| highest output frequency \\|f\\| |")
    (rep / "spec/table.md").write_text(t)
    cfg = tmp_path / "config.toml"
    cfg.write_text((CASE / "config.toml").read_text().replace('about = "highest output frequency"',
                                                               'about = "highest output frequency |f|"'))
    text = rt.build(rep, "x", config=cfg, pending=CASE / "pending")
    assert "1.0981 GHz (slow temp=125)" in text


VCO = ROOT / "tests/cases/report_vco"


def test_drawn_block_table_source_area_and_pending(tmp_path):
    pend = tmp_path / "pending"
    pend.write_text("pll:spec:vco_high   another configuration's key: not this row's\n")
    text = rt.build(VCO, "test run", config=VCO / "config.toml", pending=pend)
    row = [ln for ln in text.splitlines() if ln.startswith("| vco_high")][0]
    assert "1.2 GHz (slow temp=125)" in row and "| extracted layout |" in row and row.endswith("| met |")
    assert "| vco.area_um2 | 1234.5 um2 |" in text
    pend.write_text("vco:spec:vco_high   slow corner short\n")
    assert "pending: slow corner short" in rt.build(VCO, "x", config=VCO / "config.toml", pending=pend)


def test_drawn_block_without_report_json_fails(tmp_path):
    rep = tmp_path / "rep"
    shutil.copytree(VCO, rep)
    (rep / "report.json").unlink()
    with pytest.raises(rt.TableError):
        rt.build(rep, "x", config=rep / "config.toml", pending=CASE / "pending")


def test_each_configuration_has_its_own_markers(tmp_path):
    b_vco, e_vco = rt.markers("vco")
    readme = tmp_path / "README.md"
    readme.write_text(f"{rt.BEGIN}\nA\n{rt.END}\n{b_vco}\nB\n{e_vco}\n")
    rt.write_readme(readme, "| v |", "vco")
    assert readme.read_text() == f"{rt.BEGIN}\nA\n{rt.END}\n{b_vco}\n| v |\n{e_vco}\n"
