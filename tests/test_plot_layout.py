"""Layout picture (scripts/plot_layout.py): a small GDS typed here renders; a missing GDS fails."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_layout.py"


def test_renders_a_small_cell(tmp_path):
    import klayout.db as db

    lay = db.Layout()
    lay.dbu = 0.001
    top = lay.create_cell("t")
    m1 = lay.layer(8, 0)  # Metal1 in the kit's layer map
    top.shapes(m1).insert(db.Box(0, 0, 10000, 4000))
    gds = tmp_path / "t.gds"
    lay.write(str(gds))
    png = tmp_path / "t.png"
    r = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(png), "300"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_fails(tmp_path):
    r = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds"), str(tmp_path / "x.png")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "no GDS" in (r.stderr + r.stdout)
    assert not (tmp_path / "x.png").exists()
