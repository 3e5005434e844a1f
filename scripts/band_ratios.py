#!/usr/bin/env python3
# ---- band_ratios: the pump-code table's band ratios from the ring bench's run logs ----
"""Print r_0..r_7, r_b = f(band b) / f(band 0) at a fixed vctrl, as the geometric mean over every window-end
set of the ring bench's runs: each run's first pass (its own temperature) gives two sets, at the window's low
end (f_bB_lo_ghz) and at its high end (f_bB_hi_ghz); three corners at two temperatures give twelve.

Usage: python3 scripts/band_ratios.py RUN [RUN ...]
RUN: a run log, or a record of make ring-corners (docs/runs/ring_CORNER.txt), whose sections, each begun by a
line `## ...`, hold one run log's figure lines each. A run or section without all sixteen figures, or with a
figure that is not a positive number, fails.
"""
import math
import re
import sys

BANDS = range(8)


def window_end_sets(text):
    """[(f_0..f_7 at the low end), (f_0..f_7 at the high end)] from one run log; ValueError if incomplete."""
    sets = []
    for end in ("lo", "hi"):
        fs = []
        for b in BANDS:
            m = re.findall(rf"^f_b{b}_{end}_ghz = (\S+)\s*$", text, re.M)
            if len(m) != 1:
                raise ValueError(f"f_b{b}_{end}_ghz found {len(m)} times")
            try:
                f = float(m[0])
            except ValueError:
                raise ValueError(f"f_b{b}_{end}_ghz = {m[0]} is not a number") from None
            if not f > 0:
                raise ValueError(f"f_b{b}_{end}_ghz = {m[0]} is not positive")
            fs.append(f)
        sets.append(fs)
    return sets


def sections(text):
    """The run logs in a file: its `## ` sections if it has any, else the whole text."""
    parts = re.split(r"(?m)^## .*$", text)
    return [p for p in parts[1:]] if len(parts) > 1 else [text]


def mean_ratios(sets):
    """Geometric mean over sets of f_b / f_0, b = 0..7."""
    if not sets:
        raise ValueError("no window-end sets")
    return [math.exp(sum(math.log(s[b] / s[0]) for s in sets) / len(sets)) for b in BANDS]


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    sets = []
    for path in argv[1:]:
        try:
            with open(path) as f:
                for sec in sections(f.read()):
                    sets += window_end_sets(sec)
        except (OSError, ValueError) as e:
            sys.exit(f"band_ratios: {path}: {e}")
    r = mean_ratios(sets)
    print(f"# band_ratios: geometric mean over {len(sets)} window-end sets of {len(argv) - 1} files")
    print(" ".join(f"{x:.3f}" for x in r))


if __name__ == "__main__":
    main(sys.argv)
