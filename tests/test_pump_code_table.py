"""rtl/pump_code_table.svh is what scripts/gen_pump_code.py makes from the Makefile's pump-code inputs
(PUMP_RATIOS, PUMP_ICODE_NOM, PUMP_BAND_NOM, read from the Makefile): regenerated here and compared byte for
byte, and entry for entry so that a difference is named."""
import re
from pathlib import Path

import pytest

from scripts import gen_pump_code

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rtl" / "pump_code_table.svh"
ENTRY = re.compile(r"^\s*\{4'd(\d+), 3'd(\d)\}: code = 6'd(\d+);\s*$")


def make_vars(text, names):
    """{NAME: value} of `NAME := value` lines of a Makefile; ValueError if one is missing or repeated."""
    out = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)}\s*:?=\s*(.*?)\s*$", text, re.M)
        if len(hits) != 1 or not hits[0]:
            raise ValueError(f"Makefile: {len(hits)} assignments of {name}")
        out[name] = hits[0]
    return out


def generator_args(makefile_text):
    v = make_vars(makefile_text, ("PUMP_RATIOS", "PUMP_ICODE_NOM", "PUMP_BAND_NOM"))
    return ["--ratios", *v["PUMP_RATIOS"].split(), "--icode-nom", v["PUMP_ICODE_NOM"],
            "--band-nom", v["PUMP_BAND_NOM"]]


def entries(text):
    """{(M, band): code} of the table's case lines; ValueError on none or a repeat."""
    out = {}
    for line in text.splitlines():
        m = ENTRY.match(line)
        if m:
            key = (int(m.group(1)), int(m.group(2)))
            if key in out:
                raise ValueError(f"entry {key} repeated")
            out[key] = int(m.group(3))
    if not out:
        raise ValueError("no case entries")
    return out


def regenerate(tmp_path):
    out = tmp_path / "pump_code_table.svh"
    args = generator_args((ROOT / "Makefile").read_text())
    assert gen_pump_code.main(args + ["--out", str(out)]) == 0
    return out.read_text()


def test_table_is_the_generators_output_byte_for_byte(tmp_path):
    made = regenerate(tmp_path)
    committed = TABLE.read_text()
    got, want = entries(committed), entries(made)
    assert len(want) == 40
    diff = {k: (got.get(k), want[k]) for k in want if got.get(k) != want[k]}
    assert not diff, f"entries (M, band): (in the .svh, regenerated): {diff}"
    assert sorted(got) == sorted(want)
    assert committed == made


def test_makefile_inputs_reach_the_header(tmp_path):
    """The generator's command line in the header is the Makefile's inputs (the table was made from them)."""
    args = generator_args((ROOT / "Makefile").read_text())
    header = TABLE.read_text().splitlines()[1]
    assert header == "// Command: python3 scripts/gen_pump_code.py " + " ".join(args)


def test_a_hand_edited_entry_is_named(tmp_path):
    made = regenerate(tmp_path)
    edited = made.replace("{4'd8, 3'd3}: code = 6'd12;", "{4'd8, 3'd3}: code = 6'd13;")
    assert edited != made
    got, want = entries(edited), entries(made)
    assert {k for k in want if got[k] != want[k]} == {(8, 3)}


def test_make_vars_missing_or_repeated_fails():
    with pytest.raises(ValueError):
        make_vars("PUMP_RATIOS := 1 0.7\n", ("PUMP_RATIOS", "PUMP_ICODE_NOM"))
    with pytest.raises(ValueError):
        make_vars("PUMP_ICODE_NOM := 12\nPUMP_ICODE_NOM := 8\n", ("PUMP_ICODE_NOM",))
    with pytest.raises(ValueError):
        make_vars("PUMP_ICODE_NOM :=\n", ("PUMP_ICODE_NOM",))
    assert make_vars("PUMP_ICODE_NOM := 12\n", ("PUMP_ICODE_NOM",)) == {"PUMP_ICODE_NOM": "12"}


def test_entries_garbled_fails():
    with pytest.raises(ValueError):
        entries("// no table here\n")
    with pytest.raises(ValueError):
        entries("    {4'd6, 3'd0}: code = 6'd37;\n    {4'd6, 3'd0}: code = 6'd36;\n")
