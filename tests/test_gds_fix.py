"""layout/gds_fix.py: EXTBlock over the rppd resistors Magic writes, nothing else touched, bad input fails."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import gds_fix  # noqa: E402

import klayout.db as db  # noqa: E402


def _layout():
    lay = db.Layout()
    lay.dbu = 0.001
    res = lay.create_cell("rppd_X")
    for (l, d), box in (((128, 0), (0, 0, 1000, 4000)), ((28, 0), (0, 500, 1000, 3500)),
                        ((14, 0), (-200, -200, 1200, 4200))):
        res.shapes(lay.layer(l, d)).insert(db.Box(*box))
    mos = lay.create_cell("nmos_X")           # pSD but no PolyRes: not a resistor
    mos.shapes(lay.layer(14, 0)).insert(db.Box(0, 0, 500, 500))
    top = lay.create_cell("top")
    top.insert(db.CellInstArray(res.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(mos.cell_index(), db.Trans(db.Vector(5000, 0))))
    return lay


def test_resistor_gets_extblock_over_psd_and_salblock():
    lay = _layout()
    fixed = gds_fix.add_rppd_extblock(lay)
    assert fixed == ["rppd_X"]
    ext = db.Region(lay.cell(lay.cell_by_name("rppd_X")).shapes(lay.layer(111, 0)))
    assert ext.area() == 1400 * 4400          # the pSD box, which covers the SalBlock
    none = db.Region(lay.cell(lay.cell_by_name("nmos_X")).shapes(lay.layer(111, 0)))
    assert none.is_empty()


def test_command_line_and_missing_input(tmp_path):
    lay = _layout()
    src = tmp_path / "in.gds"
    lay.write(str(src))
    out = tmp_path / "out.gds"
    r = subprocess.run([sys.executable, str(ROOT / "layout/gds_fix.py"), str(src), str(out)], capture_output=True,
                       text=True)
    assert r.returncode == 0 and "1 rppd cell" in r.stdout
    r = subprocess.run([sys.executable, str(ROOT / "layout/gds_fix.py"), str(tmp_path / "none.gds"),
                        str(tmp_path / "o2.gds")], capture_output=True, text=True)
    assert r.returncode != 0 and not (tmp_path / "o2.gds").exists()
