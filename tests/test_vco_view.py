# ---------------------------------------------------------------------------------------------------------
# The python benches take the vco from signoff's netlist when it holds one (the drawn vco, extracted and
# flat), else the schematic level spice/vco.spice; stage 1's tail is named after the view.
# ---------------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import charz  # noqa: E402
import noise  # noqa: E402

EXTRACTED = "* flat\n.SUBCKT vco vctrl iprop b2 b1 b0 outp outn vbn vbp vdd\n+ vss\nXM1 x1_tail vbn vss vss sg13_lv_nmos\n.ENDS\n"
LEAVES = ".subckt bias vctrl iprop vbn vbp vdd vss\n.ends\n.subckt vco_slice a b\n.ends\n"


def test_extracted_vco_is_not_included_twice():
    assert charz.has_subckt(EXTRACTED, "vco")
    assert charz.vco_include(EXTRACTED) == ""
    assert charz.tail_node(EXTRACTED) == "xvco.x1_tail"


def test_schematic_vco_comes_from_the_project():
    assert not charz.has_subckt(LEAVES, "vco")          # a longer name that begins with vco is not it
    assert charz.vco_include(LEAVES) == f".include {ROOT}/spice/vco.spice\n"
    assert charz.tail_node(LEAVES) == "xvco.x1.tail"


def test_ports_of_a_continued_subckt_line():
    assert charz.subckt_ports(EXTRACTED, "vco")[-2:] == ["vdd", "vss"]


def test_tail_key_picks_the_one_present():
    one = np.zeros(3)
    assert noise._tail_key({"v(xvco.x1_tail)": one, "time": one}) == "v(xvco.x1_tail)"
    assert noise._tail_key({"v(xvco.x1.tail)": one}) == "v(xvco.x1.tail)"
    with pytest.raises(noise.NoiseError):
        noise._tail_key({"v(vbn)": one})
    with pytest.raises(noise.NoiseError):
        noise._tail_key({"v(xvco.x1.tail)": one, "v(xvco.x1_tail)": one})
