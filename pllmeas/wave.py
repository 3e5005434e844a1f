"""Reader of ngspice `wrdata` text files written with `set wr_singlescale` and `set wr_vecnames`.

Format: one header line of vector names (the first is `time`), then one line per time point with one
number per vector, every line ended by a newline. Names are kept as ngspice writes them ('v(ref)',
'i(vdd)'). Anything else (no file, no data, no header, ragged, non-numeric or non-finite entries, a last
line without its newline, a time column that does not strictly increase) raises WaveError.
"""
import math
import os

import numpy as np


class WaveError(ValueError):
    """A wrdata file that can't be read as one transient waveform."""


def _is_number(tok):
    """True when float() reads the token."""
    try:
        float(tok)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Columns of a wrdata file: {header name: float array}, 'time' first and strictly increasing."""
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="ascii", errors="strict") as f:
            text = f.read()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except UnicodeDecodeError as e:
        raise WaveError(f"{path}: not a text file ({e.reason} at byte {e.start})") from None
    except OSError as e:
        raise WaveError(f"{path}: can't read ({e.strerror})") from None
    if not text.strip():
        raise WaveError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise WaveError(f"{path}: last line has no newline (file truncated)")

    lines = text.split("\n")[:-1]
    # blank lines carry nothing; ngspice writes none inside one plot
    numbered = [(k + 1, ln.split()) for k, ln in enumerate(lines) if ln.strip()]
    head_no, names = numbered[0]
    if any(_is_number(n) for n in names):
        raise WaveError(f"{path}: line {head_no}: no header of vector names (set wr_vecnames)")
    if names[0] != "time":
        raise WaveError(f"{path}: line {head_no}: first column is '{names[0]}', not 'time' "
                        "(a transient written with set wr_singlescale)")
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: line {head_no}: repeated vector name in {names}")
    rows = numbered[1:]
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} data line(s); a waveform needs at least 2")

    ncol = len(names)
    data = np.empty((len(rows), ncol))
    for r, (no, toks) in enumerate(rows):
        if len(toks) != ncol:
            raise WaveError(f"{path}: line {no}: {len(toks)} values, header has {ncol} (ragged or truncated)")
        try:
            vals = [float(x) for x in toks]
        except ValueError:
            raise WaveError(f"{path}: line {no}: non-numeric value in {toks}") from None
        if not all(math.isfinite(x) for x in vals):
            raise WaveError(f"{path}: line {no}: non-finite value in {toks}")
        data[r] = vals

    t = data[:, 0]
    bad = np.flatnonzero(np.diff(t) <= 0)
    if bad.size:
        no = rows[bad[0] + 1][0]
        raise WaveError(f"{path}: line {no}: time {t[bad[0] + 1]:.6e} does not increase "
                        f"(previous {t[bad[0]]:.6e})")
    return {n: data[:, k].copy() for k, n in enumerate(names)}
