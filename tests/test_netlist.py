"""Device count of a netlist hierarchy (pllmeas.netlist): known counts, nesting, bad input."""
import pytest

from pllmeas.netlist import NetlistError, count_devices

NET = """* two-level hierarchy, typed for this test
.subckt inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u
XM2 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
XC1 m vss cparasitic C=1f
.ends
.subckt top a y vdd vss
xb a b vdd vss buf
xi b y vdd vss inv
xr b vss rppd w=1u l=2u
+ m=1
Cx y vss 1f
.ends
"""


def test_counts_flatten_each_placement():
    n = count_devices(NET, "top")
    assert n == {"mos": 6, "cap": 1, "res": 1, "other": 1}


def test_inner_cell_counts_alone():
    assert count_devices(NET, "buf")["mos"] == 4


def test_unknown_subckt_fails():
    with pytest.raises(NetlistError, match="unknown subcircuit nand9"):
        count_devices(NET + ".subckt bad a\nx1 a nand9\n.ends\n", "bad")


def test_missing_top_and_unclosed_fail():
    with pytest.raises(NetlistError, match="not found"):
        count_devices(NET, "nothere")
    with pytest.raises(NetlistError, match="not closed"):
        count_devices(".subckt a x\nXM1 x x x x sg13_lv_nmos\n", "a")
