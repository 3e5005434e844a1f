"""layout/gds_cell.py: one cell of a GDS with its subcells and nothing else; a missing cell or file fails."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "layout" / "gds_cell.py"


def _gds(path):
    lay = db.Layout()
    lay.dbu = 0.001
    unit = lay.create_cell("unit")
    unit.shapes(lay.layer(36, 0)).insert(db.Box(0, 0, 5400, 5400))
    bank = lay.create_cell("bank")
    for k in range(3):
        bank.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(7200 * k, 0))))
    other = lay.create_cell("stage")
    other.shapes(lay.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    top = lay.create_cell("top")
    top.insert(db.CellInstArray(bank.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(other.cell_index(), db.Trans(db.Vector(0, 20000))))
    lay.write(str(path))


def test_cell_with_its_subcells_only(tmp_path):
    _gds(tmp_path / "in.gds")
    r = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "in.gds"), "bank", str(tmp_path / "b.gds")])
    assert r.returncode == 0
    out = db.Layout()
    out.read(str(tmp_path / "b.gds"))
    assert [c.name for c in out.top_cells()] == ["bank"]
    assert sorted(c.name for c in out.each_cell()) == ["bank", "unit"]
    top = out.top_cell()
    assert db.Region(top.begin_shapes_rec(out.layer(36, 0))).area() == 3 * 5400 * 5400


def test_missing_cell_or_file_fails(tmp_path):
    _gds(tmp_path / "in.gds")
    r = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "in.gds"), "nokit", str(tmp_path / "x.gds")],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "no cell nokit" in r.stderr
    assert not (tmp_path / "x.gds").exists()
    r = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none.gds"), "bank", str(tmp_path / "x.gds")],
                       capture_output=True, text=True)
    assert r.returncode != 0
    r = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "in.gds"), "bank"], capture_output=True)
    assert r.returncode == 2
