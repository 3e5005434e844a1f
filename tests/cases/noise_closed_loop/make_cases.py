#!/usr/bin/env python3
# ---- make_cases: canned .noise outputs for tests/test_rj_integration.py ----
"""Write nz_bias.txt, nz_cpi.txt, nz_cpp.txt and nz_d2s.txt beside this file in the layout ngspice's `wrdata`
writes with wr_singlescale and wr_vecnames (the layout benches/noise.py reads from its .noise runs), with flat
densities chosen round for a hand-worked answer; the frequency points are those of the bench's decks
(`noise ... dec 10 1e3 1e9` for the bias and the pumps, `dec 20 1e3 1e11` for the d2s). Made up, not from a run.

  nz_bias.txt  onoise 2e-8 /rtHz     (the ring's rate of time shift x', S = 4e-16 /Hz)
  nz_cpi.txt   onoise 5e-12 A/rtHz   (integral pump current, S = 2.5e-23 A^2/Hz)
  nz_cpp.txt   onoise 2e-11 A/rtHz   (proportional pump current, S = 4e-22 A^2/Hz)
  nz_d2s.txt   onoise 1e-8 V/rtHz, inoise 2e-9 V/rtHz (gain 5)

Usage: python3 tests/cases/noise_closed_loop/make_cases.py
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))


def points(per_decade, lo_exp, hi_exp):
    n = (hi_exp - lo_exp) * per_decade
    return [10 ** (lo_exp + k / per_decade) for k in range(n + 1)]


def write(name, cols, fz, values):
    lines = [" " + " ".join(f"{c:<14s}" for c in cols)]
    for f in fz:
        lines.append(" " + "".join(f"{v:.7e}  " for v in [f] + values))
    with open(os.path.join(HERE, name), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def main():
    write("nz_bias.txt", ["frequency", "onoise_spectrum"], points(10, 3, 9), [2e-8])
    write("nz_cpi.txt", ["frequency", "onoise_spectrum"], points(10, 3, 9), [5e-12])
    write("nz_cpp.txt", ["frequency", "onoise_spectrum"], points(10, 3, 9), [2e-11])
    write("nz_d2s.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"], points(20, 3, 11), [1e-8, 2e-9])


if __name__ == "__main__":
    main()
