"""Settling of the behavioural loop deck against model/loop.py (development script, not a bench).

Runs dev/loop_behavioural.sp in a run folder (parameters may be overridden), takes the edge error
e_k = t(fb rise k) - t(ref rise k) of every reference cycle from its waveforms (linear interpolation
at 0.6 V), applies the lock criterion (within 150 ps, moving under 5 ps a cycle, over 20 cycles) and
compares e_k with loop.phase_step_error at t_k = k / f_ref for the same parameters.
Prints `name = value` lines, units in the names.
"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from model import loop  # noqa: E402

DECK = os.path.join(HERE, "loop_behavioural.sp")
SPICE_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SPICE_UNITS.get(m.group(2), 1.0)


def deck_params(deck_text):
    """name -> value of every `.param name=value` in the deck."""
    params = {}
    for line in deck_text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([^\s$]+)", line.split("$")[0]):
                params[name] = spice_number(value)
    return params


def set_param(deck_text, name, value):
    new, n = re.subn(rf"(\.param[^\n]*?\b{name}=)[^\s$]+", rf"\g<1>{value}", deck_text)
    if n != 1:
        raise KeyError(f"parameter {name} not found once in the deck")
    return new


def rising_edges(t, v, level=0.6):
    """Times where v crosses `level` upward, linearly interpolated between samples."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", default="/tmp/model/settle")
    ap.add_argument("--param", action="append", default=[], help="name=value, overrides a deck .param")
    args = ap.parse_args()
    os.makedirs(args.run, exist_ok=True)
    text = open(DECK).read()
    for item in args.param:
        name, value = item.split("=", 1)
        text = set_param(text, name, value)
    deck = os.path.join(args.run, "loop_behavioural.sp")
    open(deck, "w").write(text)
    log = subprocess.run(["ngspice", "-b", deck], cwd=args.run, capture_output=True, text=True)
    open(os.path.join(args.run, "ngspice.log"), "w").write(log.stdout + log.stderr)
    if log.returncode != 0 or "meas_failures = 0" not in log.stdout:
        sys.exit(f"settle: ngspice failed or a meas failed (see {args.run}/ngspice.log)")

    data = np.loadtxt(os.path.join(args.run, "settle.txt"), skiprows=1)
    t, ref, fb = data[:, 0], data[:, 1], data[:, 2]
    tr, tf = rising_edges(t, ref), rising_edges(t, fb)
    n = min(tr.size, tf.size)
    if n < 40:
        sys.exit("settle: fewer than 40 edge pairs")
    e = tf[:n] - tr[:n]
    if np.any(np.abs(np.diff(e)) > 0.5 / deck_params(text)["fref"]):
        sys.exit("settle: edges do not pair (a cycle slipped)")

    q = deck_params(text)
    p = dict(K_V=q["kv"], N=q["nfb"], f_ref=q["fref"], I1=q["i1"], I2=q["i2"], R_eff=q["reff"],
             C1=q["c1"], C2=q["c2"], T_d=0.5 / q["fref"])
    k = np.arange(n)
    e_model = loop.phase_step_error(k / p["f_ref"], p, step_s=q["tstep"])
    i_deck = loop.lock_index(e)
    i_model = loop.lock_index(e_model)
    t_ref = 1.0 / p["f_ref"]
    print(f"edge_pairs = {n}")
    print(f"deck_settle_us = {i_deck * t_ref * 1e6:.3f}" if i_deck is not None else "deck_settle_us = none")
    print(f"deck_lock_declared_us = {(i_deck + 20) * t_ref * 1e6:.3f}" if i_deck is not None else "")
    print(f"model_settle_us = {i_model * t_ref * 1e6:.3f}" if i_model is not None else "model_settle_us = none")
    print(f"deck_overshoot_ps = {e.min() * 1e12:.1f}")
    print(f"model_overshoot_ps = {e_model.min() * 1e12:.1f}")
    print(f"max_difference_ps = {np.max(np.abs(e - e_model)) * 1e12:.1f}")
    print(f"rms_difference_ps = {np.sqrt(np.mean((e - e_model) ** 2)) * 1e12:.1f}")
    print(f"final_edge_error_ps = {e[-1] * 1e12:.2f}")
    if i_deck is not None and i_model is not None and i_model > 0:
        print(f"settle_error_pct = {100.0 * (i_deck - i_model) / i_model:.1f}")
    # fit: scale I2 (crossover) and I1 (zero) and a sampling offset within one cycle, least squares on e_k
    best = None
    for a in np.linspace(0.7, 1.3, 25):
        for b in np.linspace(0.5, 1.5, 21):
            for sh in np.linspace(0.0, t_ref, 5):
                pf = dict(p, I2=p["I2"] * a, I1=p["I1"] * b)
                r = np.sqrt(np.mean((e - loop.phase_step_error(k * t_ref + sh, pf, q["tstep"])) ** 2))
                if best is None or r < best[0]:
                    best = (r, a, b, sh)
    r, a, b, sh = best
    pf = dict(p, I2=p["I2"] * a, I1=p["I1"] * b)
    print(f"fit_i2_scale = {a:.3f}")
    print(f"fit_i1_scale = {b:.3f}")
    print(f"fit_offset_ns = {sh * 1e9:.1f}")
    print(f"fit_rms_ps = {r * 1e12:.2f}")
    print(f"deck_crossover_mhz = {loop.crossover_hz(pf) / 1e6:.3f}")
    print(f"deck_bw_3db_mhz = {loop.bw_3db_hz(pf) / 1e6:.3f}")
    print(f"deck_zeta = {loop.zeta(pf):.3f}")
    print(f"deck_peaking_db = {loop.peaking_db(pf):.3f}")
    print(f"model_crossover_mhz = {loop.crossover_hz(p) / 1e6:.3f}")
    print(f"model_bw_3db_mhz = {loop.bw_3db_hz(p) / 1e6:.3f}")
    print(f"model_zeta = {loop.zeta(p):.3f}")
    print(f"model_peaking_db = {loop.peaking_db(p):.3f}")
    np.savetxt(os.path.join(args.run, "edge_error.txt"), np.column_stack([tr[:n], e, e_model]),
               header="t_ref_s e_deck_s e_model_s")


if __name__ == "__main__":
    main()
