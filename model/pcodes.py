"""The proportional pump codes the logic sets: rtl/pll_ctrl.sv's parameters PCODE (bands 1..7) and PCODE_B0
(band 0), and rtl/pump_code.sv's rule between them. The one reader of those parameters for the benches and
scripts (benches/model.py, benches/loop.py, scripts/pfdcp_levels.py)."""
import re

NAMES = ("PCODE", "PCODE_B0")
BANDS = 8


def parse(text):
    """{"PCODE": bands 1..7, "PCODE_B0": band 0} from pll_ctrl.sv's text; ValueError when either is missing,
    given twice or outside 1..63."""
    codes = {}
    for name in NAMES:
        m = re.findall(rf"parameter\s+logic\s*\[5:0\]\s*{name}\s*=\s*6'd(\d+)", text)
        if len(m) != 1 or not 1 <= int(m[0]) <= 63:
            raise ValueError(f"no single 6-bit parameter {name}")
        codes[name] = int(m[0])
    return codes


def of_band(band, codes):
    """The proportional code the logic sets in band: PCODE_B0 in band 0, PCODE in bands 1..7."""
    if band not in range(BANDS):
        raise ValueError(f"band {band!r} outside 0..{BANDS - 1}")
    return codes["PCODE_B0"] if band == 0 else codes["PCODE"]
