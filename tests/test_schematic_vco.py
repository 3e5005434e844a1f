"""scripts/schematic_vco.py: the vco's [[cell]] alone is dropped; none, two or a broken file fail."""
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import schematic_vco  # noqa: E402

CFG = '''include = "signoff/pll.limits.toml"
name = "pll"

[library]
cells = ["bias", "cap_bank"]

# the drawn vco
[[cell]]
name = "vco"
layout = "build/layout/vco.gds"

[[cell]]
name = "cap_bank"
layout = "build/layout/cap_bank.gds"

[[bench]]
name = "ring"
deck = "benches/ring.sp"
'''


def test_only_the_vco_goes():
    out = tomllib.loads(schematic_vco.drop_cell(CFG, "vco"))
    assert [c["name"] for c in out["cell"]] == ["cap_bank"]
    assert out["bench"][0]["name"] == "ring" and out["include"] == "signoff/pll.limits.toml"
    assert out["library"]["cells"] == ["bias", "cap_bank"]


def test_missing_or_twice_fails():
    with pytest.raises(ValueError, match="0 "):
        schematic_vco.drop_cell(CFG.replace('name = "vco"', 'name = "nokit"'), "vco")
    twice = CFG + '\n[[cell]]\nname = "vco"\n'
    with pytest.raises(ValueError, match="2 "):
        schematic_vco.drop_cell(twice, "vco")


def test_the_project_configuration(tmp_path):
    out = tmp_path / "pll.toml"
    schematic_vco.main(["x", str(out), str(ROOT / "signoff/pll.toml")])
    cfg = tomllib.loads(out.read_text())
    assert cfg.get("cell", []) == []          # the drawn vco and its bank both gone
    with open(ROOT / "signoff/pll.toml", "rb") as f:
        assert "vco" in [c["name"] for c in tomllib.load(f)["cell"]]
