"""pllmeas.wave: a real ngspice wrdata file, a written one read back, and every broken form rejected."""
from pathlib import Path

import numpy as np
import pytest

from pllmeas import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"
GOOD = " time           v(ref)         i(vdd)        \n 0.0e+00  0.0e+00 -1.0e-03 \n 1.0e-10  1.2e+00 -2.5e-03 \n"


def write(tmp_path, text, name="w.csv"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_real_ngspice_file():
    w = read_wrdata(CASES / "buf_wrdata.csv")
    assert list(w) == ["time", "v(a)", "v(y)", "i(vdut)"]
    assert all(len(x) == 872 for x in w.values())
    assert w["time"][0] == 0.0 and w["time"][-1] == pytest.approx(21e-9)
    assert np.all(np.diff(w["time"]) > 0)


def test_values_read_back(tmp_path):
    w = read_wrdata(write(tmp_path, GOOD))
    assert w["time"].tolist() == [0.0, 1e-10]
    assert w["v(ref)"].tolist() == [0.0, 1.2]
    assert w["i(vdd)"].tolist() == [-1e-3, -2.5e-3]


def test_missing_file(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read_wrdata(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(WaveError, match="empty"):
        read_wrdata(write(tmp_path, text))


def test_missing_header(tmp_path):
    with pytest.raises(WaveError, match="no header"):
        read_wrdata(write(tmp_path, GOOD.split("\n", 1)[1]))


def test_header_only(tmp_path):
    with pytest.raises(WaveError, match="data line"):
        read_wrdata(write(tmp_path, " time v(ref)\n"))


def test_first_column_not_time(tmp_path):
    with pytest.raises(WaveError, match="not 'time'"):
        read_wrdata(write(tmp_path, GOOD.replace("time", "frequency")))


@pytest.mark.parametrize("row", [" 2.0e-10 1.2 \n", " 2.0e-10 1.2 -1e-3 5.0\n"])
def test_ragged_line(tmp_path, row):
    with pytest.raises(WaveError, match="line 4.*ragged"):
        read_wrdata(write(tmp_path, GOOD + row))


@pytest.mark.parametrize("row", [" 2.0e-10 1.2 abc\n", " 2.0e-10 1,2 -1e-3\n"])
def test_non_numeric(tmp_path, row):
    with pytest.raises(WaveError, match="line 4.*non-numeric"):
        read_wrdata(write(tmp_path, GOOD + row))


def test_non_finite(tmp_path):
    with pytest.raises(WaveError, match="non-finite"):
        read_wrdata(write(tmp_path, GOOD + " 2.0e-10 nan -1e-3\n"))


@pytest.mark.parametrize("row", [" 1.0e-10 1.2 -1e-3\n", " 0.5e-10 1.2 -1e-3\n"])
def test_time_not_increasing(tmp_path, row):
    with pytest.raises(WaveError, match="line 4.*does not increase"):
        read_wrdata(write(tmp_path, GOOD + row))


def test_truncated_real_file(tmp_path):
    text = (CASES / "buf_wrdata.csv").read_text()
    with pytest.raises(WaveError, match="truncated"):
        read_wrdata(write(tmp_path, text[: len(text) // 2]))


def test_garbled_binary(tmp_path):
    p = tmp_path / "g.csv"
    p.write_bytes(b" time v(a)\n\x00\xff\xfe\x81 garbage\n")
    with pytest.raises(WaveError):
        read_wrdata(p)


def test_second_plot_appended(tmp_path):
    with pytest.raises(WaveError, match="line 4.*non-numeric"):
        read_wrdata(write(tmp_path, GOOD + GOOD))


def test_without_singlescale(tmp_path):
    # wrdata without wr_singlescale repeats the time column before each vector
    with pytest.raises(WaveError, match="repeated"):
        read_wrdata(write(tmp_path, " time v(a) time v(y)\n 0 0 0 0\n 1e-10 1 1e-10 1\n"))
