"""Tests of scripts/plot_cold_start.py's trace reader: a known trace, and missing, garbled, incomplete or
out-of-order traces, which must fail."""
import pytest

from scripts import plot_cold_start

GOOD = "fb 100.000 -20.00\nreset 53.300\nfb 7000.000 4000.00\nacquire 6950.000\nlock 15790.000\nfb 15800.000 7.50\n"


def write(tmp_path, text):
    p = tmp_path / "trace.txt"
    p.write_text(text)
    return str(p)


def test_known_trace(tmp_path):
    fb, rst, acq, lock = plot_cold_start.read_trace(write(tmp_path, GOOD))
    flat = [x for edge in fb for x in edge]
    assert flat == pytest.approx([100e-9, -20e-12, 7000e-9, 4000e-12, 15800e-9, 7.5e-12], rel=1e-9, abs=0)
    assert (rst, acq, lock) == pytest.approx((53.3e-9, 6950e-9, 15790e-9))


@pytest.mark.parametrize("text", [
    GOOD.replace("fb 7000.000 4000.00", "fb 7000.000"),          # a cut line
    GOOD.replace("acquire 6950.000", "acquire x"),               # a garbled number
    GOOD + "edge 1 2\n",                                         # an unknown line
    GOOD.replace("lock 15790.000\n", ""),                        # no lock flag
    GOOD.replace("reset 53.300\n", ""),                          # no reset
    GOOD.replace("acquire 6950.000", "acquire 16950.000"),       # release after the flag
])
def test_bad_trace_fails(tmp_path, text):
    with pytest.raises(RuntimeError):
        plot_cold_start.read_trace(write(tmp_path, text))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(RuntimeError):
        plot_cold_start.read_trace(str(tmp_path / "none.txt"))
