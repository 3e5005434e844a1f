# ---- tests: scripts/merge_parallel.py (parallel fingers of an extracted netlist) ----
import pytest

from scripts import merge_parallel as mp

NET = """* two subcircuits
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.30p ps=2.00u w=3u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.20p pd=1.00u as=0.10p ps=0.50u w=3u l=0.26u pre_layout=0
X3 a b vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
Cw0 a b 1e-15
X4 a vss cap_cmim l=5.4u w=5.4u
.ends
.subckt other y
R1 y 0 1k
.ends
"""


def _dev(text, name):
    line = next(ln for ln in text.splitlines() if ln.split() and ln.split()[0] == name)
    tok = line.split()
    return tok[1:6], dict(t.split("=", 1) for t in tok[6:])


def test_two_fingers_either_way_round_become_one():
    out, stats = mp.merge_text(NET)
    assert stats == [("cell", 4, 3)]
    nets, p = _dev(out, "X0")
    assert nets == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert p["m"] == "2" and p["w"] == "3u" and p["l"] == "0.13u"
    # X1 is drawn the other way round: its as (0.30p) lies on net a, its ad (0.57p) on net b
    assert float(p["ad"]) * 2 == pytest.approx(0.57e-12 + 0.30e-12)
    assert float(p["as"]) * 2 == pytest.approx(1.02e-12 + 0.57e-12)
    assert float(p["pd"]) * 2 == pytest.approx(3.38e-6 + 2.00e-6)
    assert float(p["ps"]) * 2 == pytest.approx(6.68e-6 + 3.38e-6)
    assert "X1" not in [ln.split()[0] for ln in out.splitlines() if ln.split()]


def test_other_length_other_gate_and_passives_kept():
    out, _ = mp.merge_text(NET)
    names = [ln.split()[0] for ln in out.splitlines() if ln.split()]
    for keep in ("X2", "X3", "Cw0", "X4", "R1"):
        assert keep in names
    _, p2 = _dev(out, "X2")
    assert p2["m"] == "1" and float(p2["ad"]) == pytest.approx(0.20e-12)


def test_merged_first_in_other_order():
    # the finger drawn the other way round first: the merged device takes its orientation
    lines = NET.splitlines()
    lines[2], lines[3] = lines[3].replace("X1 ", "X0 ", 1), lines[2].replace("X0 ", "X1 ", 1)
    swapped = "\n".join(lines) + "\n"
    out, _ = mp.merge_text(swapped)
    nets, p = _dev(out, "X0")
    assert nets[0] == "b" and nets[2] == "a"
    assert float(p["ad"]) * 2 == pytest.approx(0.57e-12 + 1.02e-12)


def test_garbled_inputs_fail():
    with pytest.raises(mp.MergeError):
        mp.merge_text(NET.replace("w=3u l=0.13u pre_layout=0\nX1", "w=3u l=0.13u pre_layout\nX1"))
    with pytest.raises(mp.MergeError):
        mp.merge_text(NET.replace("ad=0.57p pd=3.38u as=1.02p", "ad=0.57q pd=3.38u as=1.02p"))
    with pytest.raises(mp.MergeError):
        mp.merge_text(NET.replace(".ends\n.subckt other", ".subckt other"))
    with pytest.raises(mp.MergeError):
        mp.merge_text("X0 a g sg13_lv_nmos w=1u l=1u\n".join([".subckt c a g\n", ".ends\n"]))


def test_missing_file_and_no_mos_fail(tmp_path):
    assert mp.main([str(tmp_path / "none.spice"), str(tmp_path / "o.spice")]) == 1
    f = tmp_path / "r.spice"
    f.write_text(".subckt r a\nR1 a 0 1k\n.ends\n")
    assert mp.main([str(f), str(tmp_path / "o.spice")]) == 1
    assert not (tmp_path / "o.spice").exists()
