"""benches/logic.py: the superseded-loop listing takes only a locked run whose failures are all edge errors on
a table whose C1 is above 100 pF; the table's c1 is read or the run fails."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

EDGE = "CHECK FAIL cold: N = 20: edge error at the lock flag -448.4 ps, within 150 ps"
LOCK = "LOCK cold N=20 band=0 icode=22 t_lock_us=10.6 edge_error_ps=-448.4 vctrl=0.56"
OTHER = "CHECK FAIL cold: N = 20: lock within 25 us of reset (error=1)"


def test_only_edge_errors_of_a_locked_old_loop():
    assert logic.old_loop_edge_only("\n".join([EDGE, LOCK]), 160e-12)
    assert not logic.old_loop_edge_only("\n".join([EDGE, LOCK]), 48e-12)          # the product's loop counts
    assert not logic.old_loop_edge_only("\n".join([EDGE, OTHER, LOCK]), 160e-12)  # another failure counts
    assert not logic.old_loop_edge_only("\n".join([OTHER, EDGE, LOCK]), 160e-12)  # in either order
    assert not logic.old_loop_edge_only(EDGE, 160e-12)                            # no lock: counts
    assert not logic.old_loop_edge_only(LOCK, 160e-12)                            # nothing failed: nothing listed


def test_table_c1(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("# c1 9e-9 in a comment\ncorner tt\nc1 4.8e-11   # the integrating capacitor\n")
    assert logic.table_c1(p) == pytest.approx(48e-12)
    p.write_text("corner tt\nc2 1e-12\n")
    with pytest.raises(RuntimeError):
        logic.table_c1(p)
    p.write_text("c1 abc\n")
    with pytest.raises(ValueError):
        logic.table_c1(p)
