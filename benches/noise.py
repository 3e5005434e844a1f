#!/usr/bin/env python3
"""Random jitter (rj) and phase noise of the PLL by source: an estimate from simulated device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure made here
is an estimate from simulated sensitivities and simulated device noise densities, and says so. Used by
bench `model` at each corner (`rj_estimate`), and standalone while designing:

    python3 benches/noise.py --band 2 --vctrl 0.50 --kv=-5e9 --kvp-ratio 0.64 --iunit 0.39e-6 \
        --reff 5e3 --icode 4 --pcode 48 --t-reset 165e-12

with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set as `signoff sim` sets them.

Method (each step ngspice runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one thread a run, at most
PARALLEL runs at once). The ring is the vco at the lock point's band and vctrl with its top-level loads
(C1, C2, wire loads, d2s into the /2 and 100 fF).
 1. Timing sensitivity h(x) (s/C) of stage 1's nodes outp, outn and tail: the delay that a small charge
    injected at phase x of the cycle leaves on the ring's edges, divided by that charge; Hajimiri and
    Lee's impulse sensitivity function ("A General Theory of Phase Noise in Electrical Oscillators",
    IEEE JSSC 1998, Section III) in time units, Gamma(x) = 2 pi f0 q_max h(x). KICKS_PER_NODE kicks a node,
    one every KICK_SPACING cycles at stepped phases, nodes interleaved, in ISF_RUNS transients side by side
    (each a run of consecutive kicks from the same start); an unkicked reference run of the same deck and
    step gives each segment's offset directly (no fitted period). Their shape is
    taken from the kicks; their cycle mean, which alone sets the response to slow noise, from steady runs
    with +-I_DC into each node (dF/F = -<h> I), which are exact for slow noise where 20 samples of a sharp
    function are not.
 2. Gains of the bias lines: steady runs with +- a small current into iprop (vbp moves, vbn nearly not)
    and +- a vctrl step (both move) give dF/dvbn and dF/dvbp by central differences (F is curved in vbp);
    the vctrl pair also gives dF/dvctrl to set beside the loop's K_V.
 3. Device noise at the cycle's bias points: the reference run gives stage 1's terminal voltages at
    N_STEER points of a cycle; each of the stage's devices, held at those voltages in a fixture, goes
    through ngspice .noise for its drain-current density S_i(f) = A/f + B (flicker A, white B) and its
    transconductance (gm = output / input-referred noise).
 4. Free-running phase noise of each source (one-sided, rad^2/Hz), the noise cyclostationary as in
    Hajimiri and Lee (Section IV-A, Gamma_eff = Gamma alpha), the three stages independent:
      white, device d:  S_phi = 3 f0^2 < h_d^2 B_d > / f^2      ->  kappa_d^2 = 3 < h_d^2 B_d > / 2
      flicker, d:       S_phi = 3 f0^2 < h_d sqrt(A_d) >^2 / f^3  (only the cycle mean survives)
    with h_d = h(node a) - h(node b) for a device between nodes a and b, < > the mean over one cycle and
    kappa as McNeill ("Jitter in Ring Oscillators", IEEE JSSC 1997, eq. 1): S_phi = 2 f0^2 kappa^2 / f^2.
    The devices whose gates sit on vbn or vbp take their flicker instead gate-referred (A / gm^2) through
    their share of the measured gains, since the cycle mean of h x gm misses the steady probes (both are
    printed). Sources combine by root-sum-square (McNeill, Section V-F).
    Bias: ngspice .noise of the replica bias (vctrl held, its loads on vbn and vbp as at the top level)
    read as the ring's rate of time shift x' = -(dF/dvbn v_bn + dF/dvbp v_bp) / F, so that
    S_phi = f0^2 S_x' / f^2 with vbn's and vbp's noise correlated as the bias makes them. Pumps: ngspice
    .noise of each pump with both legs on (the lock state) times the duty t_reset f_ref, into C1
    (integral) or the Vbp half-replica R_eff || C2 (proportional):
      S_phi = K^2 |Z(f)|^2 duty S_icp(f) / f^2,  Z = 1 / (j 2 pi f C1)  or  R_eff / (1 + j 2 pi f R_eff C2)
    d2s buffer: ngspice .noise of its first stage at the ring's crossing point, referred to the input by the
    gain and to time by the ring's slew there (d2s_phase_noise).
 5. Closed loop: every S_phi times |1 - H(f)|^2 of model/loop.py at the lock point, integrated from 10 kHz
    to 25 MHz: rj = sqrt(int S_phi |1-H|^2 df) / (2 pi f0). A source's kappa_eq is the kappa of a white
    (1/f^2) source that gives the same integrated jitter through the same loop.
Not estimated: the divider's own edge noise, supply noise, the reference, the vc_preset leakage path and the
pumps' noise while off.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import budget, loop as loopmod  # noqa: E402
from pllmeas import edges, wave  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import charz  # noqa: E402


def top_level_caps():
    """C1 (on vctrl) and C2 (on vbp) as instance lines of the top level, spice/pll.spice, with vss as 0:
    the decks load vctrl and vbp as the loop does."""
    caps = charz.top_caps((ROOT / "spice/pll.spice").read_text())
    return f"xc1 {caps['c1']}", f"xc2 {caps['c2']}"

ESTIMATE = "estimate from simulated device noise"

# ---- settings -------------------------------------------------------------------------------------------
KICK_Q = 1.0e-15          # C: charge of one kick, ~1.5% of a node's swing charge (~70 fF x 0.6 V): linear
KICK_WIDTH = 20e-12       # s: triangular kick, short against a 1 ns cycle
KICKS_PER_NODE = 20       # phases a node (3 nodes: 60 kicks in one transient)
KICK_SPACING = 6          # cycles between kicks: 3 edges left out, 3 averaged (~1% of the delay still settling)
ISF_RUNS = 3              # kicked transients side by side (with the reference: PARALLEL runs at once)
SKIP_EDGES = 3            # edges after a kick left out of its offset (amplitude settling)
T_SETTLE = 30e-9          # s: start-up before the first kick (ring and bias settled)
STEPS_PER_CYCLE = 200     # time-step ceiling of the kicked run: T / 200 (jitter-grade, as the tool notes ask)
STEPS_FREE = 100          # the free run that only measures the period
N_STEER = 16              # bias points a cycle for the devices' noise densities
F_FLICKER = 1e4           # Hz: density point where flicker dominates
F_WHITE = 1e9             # Hz: density point where channel noise dominates
F_CHECK = 1e6             # Hz: mid point that checks the A/f + B fit
F_BAND = budget.RJ_BAND   # Hz: integration band of the rj row, 10 kHz to 25 MHz
T_RESET_RANGE = (10e-12, 2e-9)
I_PROBE = 1e-6            # A, +- into iprop for dF/dvbp: F is curved in vbp (at slow, 0.518 V, +-5 uA moved it
                          # +33 and +201 MHz), so the probe stays small and the difference central
TIMEOUT_S = 20 * 60
PARALLEL = 4              # ngspice runs at once (one thread each)
I_DC = 10e-6              # A: steady current into a node (both signs) for its DC sensitivity
T_DC = 40e-9              # s: the steady runs' length; edges after T_DC_WIN are averaged
T_DC_WIN = 25e-9
DV_CTRL = 5e-3            # V: +- vctrl step of the sensitivity probe
NODES = ("outp", "outn", "tail")          # kicked nodes of stage 1 (outp = vco n1p, outn = vco n1n)


class NoiseError(RuntimeError):
    pass


# ---- measurement code (pure functions; tests/test_noise.py) ---------------------------------------------

def isf_from_kicks(edges_kicked, edges_ref, kick_times, q, skip=SKIP_EDGES, min_edges=2):
    """Sensitivity h_k (s/C) at each kick's phase x_k from a kicked run and its unkicked reference run
    (the same deck and time step without the kicks): the offset of a segment between kicks is the mean of
    t_kicked - t_ref over its settled edges (the first `skip` edges after the kick left out), and
    h_k = (off_{k+1} - off_k) / q_k (positive: the charge delays the later edges). x_k is the kick's
    phase in the reference run's cycle (0 at a rising edge). No period is fitted: a fitted period's
    error would add the same drift to every kick and bias the mean of h, which sets the flicker and
    bias terms. Returns (x, h)."""
    tk = np.asarray(edges_kicked, dtype=float)
    tr = np.asarray(edges_ref, dtype=float)
    k = np.asarray(kick_times, dtype=float)
    for name, t in (("kicked", tk), ("reference", tr)):
        if t.ndim != 1 or t.size < 4 or not np.isfinite(t).all() or (np.diff(t) <= 0).any():
            raise ValueError(f"{name} edge times must be finite, increasing, at least 4")
    if k.ndim != 1 or k.size < 1 or not np.isfinite(k).all() or (np.diff(k) <= 0).any():
        raise ValueError("kick times must be finite and increasing")
    q = np.broadcast_to(np.asarray(q, dtype=float), k.shape)
    if not np.isfinite(q).all() or (q == 0).any():
        raise ValueError("kick charge must be finite and non-zero")
    n = min(tk.size, tr.size)
    tk, tr = tk[:n], tr[:n]
    T = float(np.median(np.diff(tr)))
    if np.max(np.abs(tk - tr)) > 0.25 * T:
        raise ValueError("kicked and reference edges do not pair (a missing or extra edge)")
    if k[-1] > tr[-1]:
        raise ValueError("the last kick is after the last edge")
    seg = np.searchsorted(k, tr)                       # 0 before the first kick, s after kick s-1
    if (seg == 0).sum() < 1:
        raise ValueError("no edge before the first kick")
    off = [float(np.mean((tk - tr)[seg == 0]))]
    for s in range(1, k.size + 1):
        idx = np.flatnonzero(seg == s)[skip:]
        if idx.size < min_edges:
            raise ValueError(f"segment after kick {s - 1} has {idx.size} settled edges")
        off.append(float(np.mean(tk[idx] - tr[idx])))
    prev = np.searchsorted(tr, k) - 1
    if (prev < 0).any():
        raise ValueError("a kick before the first reference edge")
    x = np.mod((k - tr[prev]) / np.diff(tr)[np.minimum(prev, tr.size - 2)], 1.0)
    return x, np.diff(off) / q


def periodic_interp(x, h, xq):
    """h at phases xq by linear interpolation over one period (x, xq in cycles; wraps at 1)."""
    x = np.mod(np.asarray(x, dtype=float), 1.0)
    h = np.asarray(h, dtype=float)
    if x.size < 4 or x.size != h.size or not np.isfinite(h).all():
        raise ValueError("need at least 4 finite ISF points")
    o = np.argsort(x)
    x, h = x[o], h[o]
    if (np.diff(x) == 0).any():
        raise ValueError("two ISF points at the same phase")
    return np.interp(np.mod(np.asarray(xq, dtype=float), 1.0), x, h, period=1.0)


def density_fit(s1, f1, s2, f2):
    """S(f) = A/f + B through two points (S in A^2/Hz, f1 < f2): returns (A, B).

    A density that rises with frequency (a device near cut-off, where the gate's own noise shows at f2)
    has no flicker part to fit: A = 0 and B = S(f2), the larger, kept as white.
    """
    if not (f2 > f1 > 0):
        raise ValueError("need 0 < f1 < f2")
    if not (np.isfinite(s1) and np.isfinite(s2)) or s1 <= 0 or s2 <= 0:
        raise ValueError("noise densities must be positive and finite")
    if s1 <= s2:
        return 0.0, float(s2)
    a = (s1 - s2) / (1.0 / f1 - 1.0 / f2)
    return float(a), float(s1 - a / f1)


def kappa_white(h, b, copies=3):
    """kappa^2 = copies < h^2 B > / 2: a stage device's white drain noise B(x) (A^2/Hz, one-sided) through
    its sensitivity h(x) (s/C), mean over the cycle's sample points; `copies` independent stages."""
    h = np.asarray(h, dtype=float)
    b = np.asarray(b, dtype=float)
    if h.shape != b.shape or h.size < 2 or (b < 0).any() or not np.isfinite(h * b).all():
        raise ValueError("h and B must be equal-length, finite, B >= 0")
    return math.sqrt(copies * float(np.mean(h * h * b)) / 2.0)


def flicker_coefficient(h, a, copies=3):
    """F in S_phi = f0^2 F / f^3: F = copies < h sqrt(A) >^2 (s^2/s... per device, A in A^2)."""
    h = np.asarray(h, dtype=float)
    a = np.asarray(a, dtype=float)
    if h.shape != a.shape or h.size < 2 or (a < 0).any() or not np.isfinite(h * a).all():
        raise ValueError("h and A must be equal-length, finite, A >= 0")
    return copies * float(np.mean(h * np.sqrt(a))) ** 2


def flicker_through_gain(k_dev, f0, a, gm, copies=3):
    """F in S_phi = f0^2 F / f^3 for a device whose gate-referred flicker S_vg = A / gm^2 (V^2/Hz x f, the
    median over the cycle's points where it conducts, gm > 10% of its peak) moves the frequency by k_dev
    (Hz/V): F = copies (k_dev / f0)^2 median(A / gm^2)."""
    a = np.asarray(a, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if a.shape != gm.shape or a.size < 1 or (a < 0).any() or not (np.isfinite(a).all() and np.isfinite(gm).all()):
        raise ValueError("A and gm must be equal-length, finite, A >= 0")
    if gm.max() <= 0:
        raise ValueError("the device never conducts")
    on = gm > 0.1 * gm.max()
    return copies * (k_dev / f0) ** 2 * float(np.median(a[on] / gm[on] ** 2))


def s_phi_white(f, f0, kappa):
    """S_phi = 2 f0^2 kappa^2 / f^2 (McNeill's kappa, one-sided rad^2/Hz)."""
    return budget.s_phi(f, f0, kappa)


def s_phi_flicker(f, f0, F):
    """S_phi = f0^2 F / f^3."""
    return f0 ** 2 * F / np.asarray(f, dtype=float) ** 3


def s_phi_from_xdot(f, f0, s_xdot):
    """A rate of time shift x' with density S_xdot (1/Hz) gives S_phi = f0^2 S_xdot / f^2."""
    return f0 ** 2 * np.asarray(s_xdot, dtype=float) / np.asarray(f, dtype=float) ** 2


def s_phi_pump(f, k_hz_per_v, z_ohm, duty, s_icp):
    """S_phi = K^2 |Z|^2 duty S_icp / f^2: a pump's current noise, on for `duty` of each reference cycle,
    through the impedance Z of its node into the ring's gain K (Hz/V)."""
    if not (0 < duty < 1):
        raise ValueError(f"pump duty {duty!r} outside (0, 1)")
    f = np.asarray(f, dtype=float)
    return k_hz_per_v ** 2 * np.abs(z_ohm) ** 2 * duty * np.asarray(s_icp, dtype=float) / f ** 2


def closed_loop_jitter(f, s_phi, one_minus_h, f0):
    """rms jitter (s) of int S_phi |1 - H|^2 df over the grid f (trapezoid on the given points)."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(s_phi, dtype=float) * np.abs(np.asarray(one_minus_h)) ** 2
    if f.ndim != 1 or f.size < 2 or y.shape != f.shape or (np.diff(f) <= 0).any():
        raise ValueError("frequency grid must be increasing and match S_phi")
    if not np.isfinite(y).all() or (y < 0).any():
        raise ValueError("S_phi must be finite and >= 0")
    rad2 = float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(f)))
    return math.sqrt(rad2) / (2.0 * math.pi * f0)


def kappa_equivalent(sigma_s, f, one_minus_h, f0):
    """kappa of a white source with the same closed-loop jitter over the same grid and loop."""
    ref = 1e-8
    s_ref = closed_loop_jitter(f, s_phi_white(f, f0, ref), one_minus_h, f0)
    return ref * sigma_s / s_ref


def corner_1f3(kappa2_white_total, F_total):
    """f where f0^2 F / f^3 = 2 f0^2 kappa^2 / f^2: f = F / (2 kappa^2)."""
    if kappa2_white_total <= 0:
        raise ValueError("no white noise")
    return F_total / (2.0 * kappa2_white_total)


def steady_sensitivity(f_plus, f_minus, f_base, i_dc):
    """A node's cycle-mean sensitivity <h> (s/C) from steady runs with +-i_dc into it: dF/F = -<h> I, so
    <h> = -(F(+i_dc) - F(-i_dc)) / (F_0 2 i_dc); positive where charge into the node delays the edges."""
    for name, v in (("F(+I)", f_plus), ("F(-I)", f_minus), ("F_0", f_base), ("I", i_dc)):
        if not (isinstance(v, (int, float, np.floating)) and math.isfinite(v) and v > 0):
            raise ValueError(f"steady run's {name} = {v!r}: must be positive and finite")
    return -(f_plus - f_minus) / (f_base * 2 * i_dc)


def filter_impedances(f, loop):
    """(Z_int, Z_prop) at f: C1 on vctrl, 1 / (j 2 pi f C1), and the Vbp half-replica R_eff || C2,
    R_eff / (1 + j 2 pi f R_eff C2): the nodes the integral and proportional pumps drive."""
    w = 2j * math.pi * np.asarray(f, dtype=float)
    z_int = 1.0 / (w * loop["C1"])
    z_prop = loop["R_eff"] / (1.0 + w * loop["R_eff"] * loop["C2"])
    return z_int, z_prop


def phase_noise_by_source(f, f0, loop, t_reset, kappa2_ring, F_ring, s_xdot_bias, s_icp_int, s_icp_prop,
                          s_d2s):
    """Free-running S_phi (rad^2/Hz) of each source at f: the ring's white (kappa^2) and flicker (F) terms,
    the bias's rate of time shift, each pump's current density on for t_reset f_ref of a cycle through its
    node (C1: K_V; R_eff || C2: K_VP), and the d2s buffer's S_phi as given."""
    duty = t_reset * loop["f_ref"]
    z_int, z_prop = filter_impedances(f, loop)
    return {
        "ring thermal": s_phi_white(f, f0, math.sqrt(kappa2_ring)),
        "ring flicker": s_phi_flicker(f, f0, F_ring),
        "bias": s_phi_from_xdot(f, f0, s_xdot_bias),
        "integral pump": s_phi_pump(f, loop["K_V"], z_int, duty, s_icp_int),
        "proportional pump": s_phi_pump(f, loop.get("K_VP", loop["K_V"]), z_prop, duty, s_icp_prop),
        "d2s buffer": s_d2s,
    }


def rj_by_source(f, s_phi, one_minus_h, f0):
    """({source: closed-loop rms jitter, s}, rj): each source through |1 - H|^2, root-sum-square of them."""
    if not s_phi:
        raise ValueError("no noise source")
    sigma = {k: closed_loop_jitter(f, v, one_minus_h, f0) for k, v in s_phi.items()}
    return sigma, math.sqrt(sum(v * v for v in sigma.values()))


# ---- decks ----------------------------------------------------------------------------------------------

def subckt_ports(netlist_text, cell):
    """Port names of .subckt CELL in the netlist (continuation lines joined); NoiseError if absent."""
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise NoiseError(f"cell {cell} is not in the netlist")
    return [p for p in m.group(1).split() if "=" not in p]


def subckt_body(netlist_text, cell):
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends", text, re.M | re.I | re.S)
    if not m:
        raise NoiseError(f"cell {cell} is not in the netlist")
    return m.group(1)


def instance(name, cell, netlist_text, nets):
    """X line for CELL with its ports connected by name from `nets`; every port must be given."""
    ports = subckt_ports(netlist_text, cell)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise NoiseError(f"{cell} port(s) {missing} have no connection in this bench")
    return f"{name} {' '.join(nets[p] for p in ports)} {cell}"


def code_nets(netlist_text, prefix, code):
    """{code5: hi|lo, ...} for the pump's binary code ports, MSB first as the cell names them."""
    bits = sorted((p for p in subckt_ports(netlist_text, "cp") if re.fullmatch(r"code\d+", p)),
                  key=lambda p: -int(p[4:]))
    if not bits:
        raise NoiseError("cp has no code ports")
    if not (0 <= code < 2 ** len(bits)):
        raise NoiseError(f"{prefix} code {code} does not fit the pump's {len(bits)} bits")
    return {p: ("hi" if (code >> int(p[4:])) & 1 else "0") for p in bits}


def stage_devices(netlist_text):
    """The delay cell's MOS lines: [(name, d, g, s, b, model, params)]."""
    out = []
    for line in subckt_body(netlist_text, "delay_cell").splitlines():
        tok = line.split()
        if not tok or not tok[0].upper().startswith("X") or len(tok) < 6:
            continue
        if "nmos" in tok[5] or "pmos" in tok[5]:
            out.append((tok[0][1:].upper(), tok[1], tok[2], tok[3], tok[4], tok[5],
                        " ".join(t for t in tok[6:] if "=" in t)))
    if len(out) < 3:
        raise NoiseError("delay_cell has fewer than 3 MOS devices")
    return out


def _check_log(tag, code, log):
    text_log = log.read_text(errors="replace")
    bad = ("fatal", "timestep too small", "simulation(s) aborted", "no such vector", "error:")
    if code != 0 or any(b in text_log.lower() for b in bad):
        raise NoiseError(f"ngspice run {tag} failed (exit {code}); see {log}")
    return text_log


def run_ngspice(text, tag, workdir):
    """Run a deck in batch mode; NoiseError on a failure. Returns the log text."""
    return run_many([(text, tag)], workdir)[tag]


def run_many(decks, workdir, parallel=PARALLEL):
    """Run decks [(text, tag)], at most `parallel` ngspice processes at once (one thread each)."""
    workdir = Path(workdir)
    todo = list(decks)
    running, logs = [], {}
    t0 = time.time()
    try:
        while todo or running:
            while todo and len(running) < parallel:
                text, tag = todo.pop(0)
                (workdir / f"{tag}.sp").write_text(text)
                fh = open(workdir / f"{tag}.log", "w")
                try:
                    pr = subprocess.Popen(["ngspice", "-b", f"{tag}.sp"], cwd=workdir, stdout=fh,
                                          stderr=subprocess.STDOUT)
                except FileNotFoundError:
                    raise NoiseError("ngspice is not installed") from None
                running.append((pr, tag, fh))
            for item in list(running):
                pr, tag, fh = item
                if pr.poll() is not None:
                    fh.close()
                    running.remove(item)
                    logs[tag] = _check_log(tag, pr.returncode, workdir / f"{tag}.log")
            if time.time() - t0 > TIMEOUT_S:
                raise NoiseError(f"ngspice runs {[t for _, t, _ in running]} passed {TIMEOUT_S} s")
            time.sleep(0.2)
    finally:
        for pr, _, fh in running:
            pr.kill()
            fh.close()
    return logs


def read_columns(path, first):
    """wrdata file (wr_singlescale, wr_vecnames) with first column `first`: {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2 or lines[0][0] != first:
        raise NoiseError(f"{path}: no '{first}' header or no data")
    names = lines[0]
    try:
        data = np.array([[float(v) for v in ln] for ln in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path}: non-numeric data") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.isfinite(data).all():
        raise NoiseError(f"{path}: ragged or non-finite data")
    return {n: data[:, i] for i, n in enumerate(names)}


def _head(header, netlist, tag, what, vco=False):
    """The deck's title and includes; with vco, the vco's level too (none when the netlist holds the drawn
    vco)."""
    inc = charz.vco_include(Path(netlist).read_text()) if vco else ""
    return f"""* bench noise ({tag}): {what}
* ---- OPTIONS ----
.include {header}
.include {netlist}
{inc}"""


def ring_deck(header, netlist, vdd, band, vctrl, t_stop, step, kicks=None, tag="ring", i_prop=0.0,
              i_node=None):
    """vco at (band, vctrl) with its top-level loads (C1, C2, wire loads, d2s into /2 and 100 fF),
    free-running, optionally with kicks {node: [(t_centre, q)]} into stage 1."""
    nl = Path(netlist).read_text()
    bits = [(band >> k) & 1 for k in (2, 1, 0)]
    lines = [_head(header, netlist, tag, f"vco band {band}, vctrl {vctrl:.4f} V, free-running", vco=True),
             ".option method=trap",
             "* ---- SUPPLIES AND SOURCES ----",
             f"vdd vdd 0 {vdd}",
             f"vhi hi 0 {vdd}",
             "* vctrl from the bench through 1 kOhm onto C1: the lock point held",
             f"vcs vcs 0 {vctrl}",
             "rcs vcs vctrl 1k",
             ".ic v(vctrl)=" + f"{vctrl}"]
    xc1, xc2 = top_level_caps()
    for name, b in zip(("b2", "b1", "b0"), bits):
        lines.append(f"r_{name} {name} {'hi' if b else '0'} 1k")
    lines += ["rrst hi rst_n 1k",
              "* ---- DUT and its LOAD ----",
              "xvco vctrl iprop b2 b1 b0 outp outn vbn vbp vdd 0 vco",
              "* C1 and C2 (ripple capacitor on vbp) as at the top level, and its wire loads",
              xc1,
              xc2,
              "xw_vctrl vctrl 0 cparasitic C=25f",
              "xw_vbp vbp 0 cparasitic C=20f",
              "xw_vbn vbn 0 cparasitic C=20f",
              instance("xd2s", "d2s", nl, {"inp": "outp", "inn": "outn", "vbn": "vbn", "clk": "clk",
                                          "vdd": "vdd", "vss": "0"}),
              "xdiv2 clk rst_n q2 vdd 0 tspc_div2",
              "xw_clk clk 0 cparasitic C=10f",
              "xcload clk 0 cap_cmim w=8.2u l=8.2u",
              "* start: a 100 uA, 200 ps kick into the ring's output at 50 ps (bench stimulus)",
              "istart 0 outp pulse(0 100u 50p 20p 20p 200p 1)"]
    if i_prop:
        lines += ["* a steady current into iprop, as the proportional pump gives (check of the vbp sensitivity)",
                  f"iprop 0 iprop dc {i_prop:.4e}"]
    if i_node:
        lines += ["* a steady current into a node of stage 1 (its DC sensitivity; measurement stimulus)",
                  f"inode 0 {i_node[0]} dc {i_node[1]:.4e}"]
    tail = charz.tail_node(nl)
    save = f"v(xvco.n1p) v(xvco.n1n) v(outp) v(outn) v({tail}) v(vbn) v(vbp)"
    if kicks:
        target = {"outp": "xvco.n1p", "outn": "xvco.n1n", "tail": tail}
        lines.append("* charge kicks into stage 1: triangles of KICK_WIDTH, charge q each (measurement stimulus)")
        for node, ks in kicks.items():
            pts = ["0 0"]
            for tc, q in ks:
                ip = 2.0 * q / KICK_WIDTH
                pts += [f"{tc - KICK_WIDTH / 2:.6e} 0", f"{tc:.6e} {ip:.6e}", f"{tc + KICK_WIDTH / 2:.6e} 0"]
            lines.append(f"ik_{node} 0 {target[node]} pwl(" + " ".join(pts) + ")")
    lines += ["* ---- CONTROL ----", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {save}",
              f"tran {step:.4e} {t_stop:.6e} 0 {step:.4e}",
              f"wrdata {tag}.txt {save}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def fixture_deck(header, netlist, vdd, devices, points, tag="devnoise"):
    """Each stage device alone at each bias point (its terminals held by the fixture's sources, its drain
    current read through a 0 V source by a unity CCVS): .noise of that current, input at its gate."""
    lines = [_head(header, netlist, tag, "stage devices' drain-current noise at the cycle's bias points"),
             "* ---- DUT: each device at each point (measurement fixture, not the IP) ----"]
    ctl = []
    for j, v in enumerate(points):
        for name, d, g, s, b, model, params in devices:
            k = f"{name.lower()}_{j}"
            lines += [f"vg_{k} g_{k} 0 dc {v[g]:.6f} ac 1",
                      f"vs_{k} s_{k} 0 dc {v[s]:.6f}",
                      f"vb_{k} b_{k} 0 dc {v[b]:.6f}",
                      f"vd_{k} dd_{k} 0 dc {v[d]:.6f}",
                      f"vm_{k} dd_{k} d_{k} 0",
                      f"x{k} d_{k} g_{k} s_{k} b_{k} {model} {params}",
                      f"h_{k} o_{k} 0 vm_{k} 1"]
            ctl += [f"noise v(o_{k}) vg_{k} dec 1 1e3 1e9", "setplot previous",
                    f"wrdata nz_{k}.txt onoise_spectrum inoise_spectrum"]
    lines += ["* ---- CONTROL ----", ".control", "set wr_singlescale", "set wr_vecnames"] + ctl + \
             ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def bias_pump_deck(header, netlist, vdd, vctrl, v_balanced, vbp_dc, g_n, g_p, icode, pcode, tag="biaspump"):
    """The replica bias with the top level's loads on vbn and vbp (three stages steered at their balanced
    point, C2, wire loads) and both pumps with both legs on (the lock state), outputs held at vctrl and
    vbp: .noise of (a) G_n v(vbn) + G_p v(vbp), (b) each pump's output current."""
    nl = Path(netlist).read_text()
    lines = [_head(header, netlist, tag, "replica bias and pumps, noise at the lock point"),
             "* ---- SUPPLIES AND SOURCES ----",
             f"vdd vdd 0 {vdd}",
             f"vhi hs 0 {vdd}",
             "* static logic levels through 1 kOhm (kept out of the noise: noisy=0)",
             "rhi hs hi 1k noisy=0",
             "* vctrl: the lock point, held (C1 is an AC short over the band)",
             f"vcs vctrl 0 dc {vctrl} ac 1",
             f"vbal bal 0 dc {v_balanced:.6f}",
             "* ---- DUT and its LOAD ----",
             "xbias vctrl iprop vbn vbp vdd 0 bias",
             "xs1 bal bal vbn vbp s1p s1n vdd 0 delay_cell",
             "xs2 bal bal vbn vbp s2p s2n vdd 0 delay_cell",
             "xs3 bal bal vbn vbp s3p s3n vdd 0 delay_cell",
             top_level_caps()[1],
             "xw_vbp vbp 0 cparasitic C=42f",
             "xw_vbn vbn 0 cparasitic C=42f",
             "* the ring's rate of time shift from vbn and vbp (noiseless VCVS, read-out only)",
             f"egn e1 0 vbn 0 {g_n:.6e}",
             f"egp e e1 vbp 0 {g_p:.6e}"]
    for tag_p, code, held in (("i", icode, f"dc {vctrl}"), ("p", pcode, f"dc {vbp_dc:.6f}")):
        nets = {"up": "hi", "up_b": "0", "dn": "hi", "dn_b": "0", "vbn": "vbn", "vbp": "vbp", "en": "hi",
                "out": f"cpo_{tag_p}", "vdd": "vdd", "vss": "0"}
        nets.update(code_nets(nl, tag_p, code))
        lines += [f"* pump {tag_p}: code {code}, both legs on, output held and its current read",
                  instance(f"xcp_{tag_p}", "cp", nl, nets),
                  f"vh_{tag_p} ho_{tag_p} 0 {held}",
                  f"vm_{tag_p} ho_{tag_p} cpo_{tag_p} 0",
                  f"h_{tag_p} o_{tag_p} 0 vm_{tag_p} 1"]
    lines += ["* ---- CONTROL ----", ".control", "set wr_singlescale", "set wr_vecnames",
              "op", "print v(vbn) v(vbp) i(vm_i) i(vm_p)",
              "noise v(e) vcs dec 10 1e3 1e9", "setplot previous", "wrdata nz_bias.txt onoise_spectrum",
              "noise v(o_i) vcs dec 10 1e3 1e9", "setplot previous", "wrdata nz_cpi.txt onoise_spectrum",
              "noise v(o_p) vcs dec 10 1e3 1e9", "setplot previous", "wrdata nz_cpp.txt onoise_spectrum",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def d2s_first_stage(netlist_text):
    """The d2s's first-stage output: the drain net of its device whose gate is the port inn."""
    for line in subckt_body(netlist_text, "d2s").splitlines():
        tok = line.split()
        if len(tok) >= 6 and tok[0].upper().startswith("X") and ("nmos" in tok[5] or "pmos" in tok[5]) \
                and tok[2] == "inn":
            return tok[1]
    raise NoiseError("d2s has no device with its gate at inn")


def d2s_deck(header, netlist, vdd, v_cm, v_bn, tag="d2snoise"):
    """The d2s at the ring's crossing point (both inputs at the crossing's common level, a differential
    source between them for the gain) with its load (/2, wire, 100 fF): .noise at its first stage's output."""
    nl = Path(netlist).read_text()
    node = d2s_first_stage(nl)
    lines = [_head(header, netlist, tag, "d2s noise at the ring's crossing point"),
             "* ---- SUPPLIES AND SOURCES (a fixture: the inputs held at the crossing) ----",
             f"vdd vdd 0 {vdd}",
             f"vhi hs 0 {vdd}",
             "rhi hs rst_n 1k noisy=0",
             f"vcm inn 0 dc {v_cm:.6f}",
             "vid inp inn dc 0 ac 1",
             f"vbn vbn 0 dc {v_bn:.6f}",
             "* ---- DUT and its LOAD ----",
             instance("xd2s", "d2s", nl, {"inp": "inp", "inn": "inn", "vbn": "vbn", "clk": "clk",
                                          "vdd": "vdd", "vss": "0"}),
             "xdiv2 clk rst_n q2 vdd 0 tspc_div2",
             "xw_clk clk 0 cparasitic C=10f",
             "xcload clk 0 cap_cmim w=8.2u l=8.2u",
             "* ---- CONTROL ----", ".control", "set wr_singlescale", "set wr_vecnames",
             f"noise v(xd2s.{node}) vid dec 20 1e3 1e11", "setplot previous",
             "wrdata nz_d2s.txt onoise_spectrum inoise_spectrum",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def d2s_phase_noise(f, f0, fz, onoise, inoise, slew):
    """The d2s's timing noise as phase noise at f: its first stage's noise referred to the input by the
    low-frequency gain, over the ring's differential slew at the crossing (V/s):
      S_phi = (2 pi f0)^2 [ S_in(f) + 2 v_rms^2 / f0 ] / slew^2,
    S_in the input-referred density at f (slow delay modulation) and v_rms^2 the whole output noise over
    the gain squared, which the edges sample once a cycle and fold into 0..f0/2 (white)."""
    fz, on, inn = (np.asarray(a, dtype=float) for a in (fz, onoise, inoise))
    if fz.ndim != 1 or fz.size < 3 or on.shape != fz.shape or inn.shape != fz.shape or (np.diff(fz) <= 0).any():
        raise ValueError("d2s noise record must be increasing in frequency, equal lengths")
    if not (np.isfinite(on).all() and np.isfinite(inn).all()) or (on <= 0).any() or (inn <= 0).any() or slew <= 0:
        raise ValueError("d2s noise must be positive and finite, slew > 0")
    gain = on[0] / inn[0]
    v_rms2 = float(np.sum(0.5 * (on[1:] ** 2 + on[:-1] ** 2) * np.diff(fz))) / gain ** 2
    s_in = np.interp(np.log10(f), np.log10(fz), on ** 2) / gain ** 2
    return (2 * math.pi * f0) ** 2 * (s_in + 2 * v_rms2 / f0) / slew ** 2, math.sqrt(v_rms2) / slew


def band_grid(band=None, points=600):
    """The integration grid of the rj row: `points` log-spaced frequencies over band (F_BAND), ends included."""
    f1, f2 = F_BAND if band is None else band
    if not (0 < f1 < f2 and math.isfinite(f2)):
        raise ValueError(f"integration band {f1!r}..{f2!r} is not increasing and finite")
    return np.logspace(math.log10(f1), math.log10(f2), points)


def closed_loop_by_source(workdir, f0, loop, t_reset, kappa2_ring, F_ring, slew):
    """Step 5: each source's free-running S_phi over the rj band (band_grid) from the ring's kappa^2 and
    flicker F and the .noise outputs in workdir (nz_bias.txt, nz_cpi.txt, nz_cpp.txt: onoise_spectrum, read
    log-log onto the grid and squared; nz_d2s.txt with inoise_spectrum too), through the loop's error
    transfer 1 - H = 1 / (1 + G) (model/loop.py) and integrated:
      sigma_source = sqrt( int_{10 kHz}^{25 MHz} S_phi |1 - H|^2 df ) / (2 pi f0),  rj = rss of them.
    Returns {f, one_minus_h, s_phi, sigma, rj, sigma_edge_d2s} (seconds, rad^2/Hz)."""
    workdir = Path(workdir)
    nb = read_columns(workdir / "nz_bias.txt", "frequency")
    ni = read_columns(workdir / "nz_cpi.txt", "frequency")
    npp = read_columns(workdir / "nz_cpp.txt", "frequency")
    nd = read_columns(workdir / "nz_d2s.txt", "frequency")
    for name, c in (("nz_bias", nb), ("nz_cpi", ni), ("nz_cpp", npp), ("nz_d2s", nd)):
        fz, on = c["frequency"], c.get("onoise_spectrum")
        if on is None or fz.size < 2 or (np.diff(fz) <= 0).any() or (on <= 0).any():
            raise NoiseError(f"{name}: no positive onoise_spectrum on an increasing frequency column")
        if fz[0] > F_BAND[0] or fz[-1] < F_BAND[1]:
            raise NoiseError(f"{name}: {fz[0]:g}..{fz[-1]:g} Hz does not cover the rj band {F_BAND}")
    f = band_grid()
    omh = loopmod.error_transfer(f, loop)
    dens = lambda c: 10 ** (2 * np.interp(np.log10(f), np.log10(c["frequency"]), np.log10(c["onoise_spectrum"])))
    if "inoise_spectrum" not in nd:
        raise NoiseError("nz_d2s: no inoise_spectrum")
    s_d2s, sigma_edge_d2s = d2s_phase_noise(f, f0, nd["frequency"], nd["onoise_spectrum"], nd["inoise_spectrum"],
                                            slew)
    s_phi = phase_noise_by_source(f, f0, loop, t_reset, kappa2_ring, F_ring, dens(nb), dens(ni), dens(npp), s_d2s)
    sigma, rj = rj_by_source(f, s_phi, omh, f0)
    return {"f": f, "one_minus_h": omh, "s_phi": s_phi, "sigma": sigma, "rj": rj, "sigma_edge_d2s": sigma_edge_d2s}


# ---- the estimate ---------------------------------------------------------------------------------------

def _ring_edges(data):
    t = data["time"]
    return edges.crossings(t, data["v(xvco.n1p)"] - data["v(xvco.n1n)"], 0.0, "rise")


def _tail_key(data):
    """The saved vector of stage 1's tail: v(xvco.x1.tail) (schematic) or v(xvco.x1_tail) (extracted)."""
    keys = [k for k in ("v(xvco.x1.tail)", "v(xvco.x1_tail)") if k in data]
    if len(keys) != 1:
        raise NoiseError(f"stage 1's tail: {len(keys)} of its two names in the data")
    return keys[0]


def _stage_nets(data, t):
    """Stage 1's terminal voltages at times t: {delay_cell port: V} (vss = 0, vdd given later)."""
    pick = lambda k: np.interp(t, data["time"], data[k])
    return {"inp": pick("v(outn)"), "inn": pick("v(outp)"), "outp": pick("v(xvco.n1p)"),
            "outn": pick("v(xvco.n1n)"), "tail": pick(_tail_key(data)), "vbn": pick("v(vbn)"),
            "vbp": pick("v(vbp)")}


def _steady(workdir, tag):
    """Mean frequency (from stage 1's rising edges) and mean vbn, vbp after T_DC_WIN of a steady run."""
    d = wave.read_wrdata(Path(workdir) / f"{tag}.txt")
    e = _ring_edges(d)
    e = e[e > T_DC_WIN]
    if e.size < 5:
        raise NoiseError(f"{tag}: the ring made {e.size} edges after {T_DC_WIN*1e9:.0f} ns")
    sel = (d["time"] >= e[0]) & (d["time"] <= e[-1])
    tt_ = d["time"][sel]
    mean = lambda k: float(np.sum(0.5 * (d[k][sel][1:] + d[k][sel][:-1]) * np.diff(tt_)) / (tt_[-1] - tt_[0]))
    return (e.size - 1) / (e[-1] - e[0]), mean("v(vbn)"), mean("v(vbp)")


def bias_gains(iprop_plus, iprop_minus, vctrl_plus, vctrl_minus):
    """(K_n, K_p) = dF/dvbn, dF/dvbp (Hz/V) from steady runs (F, vbn, vbp) in pairs about the lock point:
    +- a current into iprop (moves vbp at nearly fixed vbn) and +- a vctrl step (moves both); central
    differences, which drop the curvature of F in vbp, then solves
      dF_i = K_n dvbn_i + K_p dvbp_i,  i = iprop, vctrl."""
    d1 = np.subtract(iprop_plus, iprop_minus)
    d2 = np.subtract(vctrl_plus, vctrl_minus)
    a = np.array([[d1[1], d1[2]], [d2[1], d2[2]]])
    rhs = np.array([d1[0], d2[0]])
    if abs(np.linalg.det(a)) < 1e-3 * np.abs(a).max() ** 2:
        raise NoiseError("the two probes move vbn and vbp alike: K_n and K_p can't be separated")
    kn, kp = np.linalg.solve(a, rhs)
    return float(kn), float(kp)


def rj_estimate(header, netlist, workdir, band, vctrl, loop, f0=1.0e9, *, icode, pcode, t_reset,
                vdd=None, log=print):
    """Random jitter of the closed loop at one lock point, by source: an estimate from simulated device
    noise (see the module's text for the method). `loop` is model/loop.py's parameter dict at this lock
    point; icode and pcode the pumps' codes; t_reset the PFD's reset pulse (s). Returns a dict:
      rj_ps, sigma_ps {source}, kappa {source} (kappa_eq, see kappa_equivalent; and the white kappa of
      the ring), corner_1f3_hz, f_hz, s_phi {source: free-running S_phi}, s_phi_closed {source},
      isf {node: (x, h)}, h_dc {node}, k_n / k_p (Hz/V), f_ring_hz, label."""
    t_begin = time.time()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for f in (header, netlist, ROOT / "spice/vco.spice"):
        if not Path(f).is_file():
            raise NoiseError(f"missing file {f}")
    loopmod.check_params(loop)
    if not (T_RESET_RANGE[0] <= t_reset <= T_RESET_RANGE[1]):
        raise NoiseError(f"t_reset {t_reset!r} s is outside {T_RESET_RANGE} (wrong unit?)")
    if not (0 <= band <= 7) or not (0.0 < vctrl < 1.4):
        raise NoiseError(f"band {band} / vctrl {vctrl} outside the ring's range")
    if vdd is None:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise NoiseError("vdd is not known (SIGNOFF_VDD)")
    nl = Path(netlist).read_text()
    deck = lambda tag, **kw: ring_deck(header, netlist, vdd, band, kw.pop("vc", vctrl), kw.pop("t_stop"),
                                       kw.pop("step"), tag=tag, **kw)

    # 1. free-running ring: its period
    step0 = 1.0 / (f0 * STEPS_FREE)
    run_ngspice(deck("free", t_stop=T_SETTLE, step=step0), "free", workdir)
    e = _ring_edges(wave.read_wrdata(workdir / "free.txt"))
    e = e[e > T_SETTLE / 2]
    if e.size < 8:
        raise NoiseError(f"the ring made {e.size} edges after {T_SETTLE/2*1e9:.0f} ns: it does not run")
    T = float(np.mean(np.diff(e[-6:])))
    log(f"noise: ring period {T*1e12:.2f} ps ({1/T/1e9:.4f} GHz) at band {band}, vctrl {vctrl:.4f} V")

    # 2. the kicks (nodes interleaved, phases stepped) in ISF_RUNS transients side by side, each a run of
    #    consecutive kicks from the same start, and one unkicked reference as long as the longest
    step = T / STEPS_PER_CYCLE
    t0 = e[-1]
    n_kicks = KICKS_PER_NODE * len(NODES)
    per_run = -(-n_kicks // ISF_RUNS)
    runs = []                                 # [(tag, kicks {node: [(t, q)]}, order [(node, t)], t_stop)]
    for r in range(ISF_RUNS):
        kicks, order_r = {n: [] for n in NODES}, []
        for j, i in enumerate(range(r * per_run, min(n_kicks, (r + 1) * per_run))):
            node = NODES[i % len(NODES)]
            phase = ((i // len(NODES)) + (i % len(NODES)) / len(NODES)) / KICKS_PER_NODE
            tc = t0 + (j * KICK_SPACING + 2 + phase) * T
            kicks[node].append((tc, KICK_Q))
            order_r.append((node, tc))
        if order_r:
            runs.append((f"isf{r}", kicks, order_r, order_r[-1][1] + KICK_SPACING * T))
    t_stop = max(r[3] for r in runs)
    t_run = time.time()
    run_many([(deck(tag, t_stop=ts, step=step, kicks=kk), tag) for tag, kk, _, ts in runs]
             + [(deck("isf_ref", t_stop=t_stop, step=step), "isf_ref")], workdir)
    log(f"noise: isf transients, {n_kicks} kicks in {len(runs)} runs and the reference, {t_stop*1e9:.0f} ns, "
        f"{time.time()-t_run:.0f} s")
    kd = wave.read_wrdata(workdir / "isf_ref.txt")
    er = _ring_edges(kd)
    er = er[er > T_SETTLE / 2]
    order, xs_all, hs_all = [], [], []
    for tag, _, order_r, _ in runs:
        ek = _ring_edges(wave.read_wrdata(workdir / f"{tag}.txt"))
        ek = ek[ek > T_SETTLE / 2]
        xr, hr = isf_from_kicks(ek, er, np.array([tc for _, tc in order_r]), KICK_Q)
        order += order_r
        xs_all.append(xr)
        hs_all.append(hr)
    x, h = np.concatenate(xs_all), np.concatenate(hs_all)
    T_ref = float(np.mean(np.diff(er[-20:])))
    # one settled cycle of the reference run gives the stage's bias points
    x_steer = (np.arange(N_STEER) + 0.5) / N_STEER
    nets = _stage_nets(kd, er[-3] + x_steer * (er[-2] - er[-3]))
    v_bal = float(np.mean(nets["outp"]))
    vbp_dc = float(np.mean(nets["vbp"]))
    vbn_dc = float(np.mean(nets["vbn"]))
    # the ring's output (stage 3, the d2s's input) at its rising crossings: common level and slew
    tt_, vd_ = kd["time"], kd["v(outp)"] - kd["v(outn)"]
    xs_ = edges.crossings(tt_, vd_, 0.0, "rise")[-10:]
    slew = float(np.mean(np.interp(xs_, tt_[1:], np.diff(vd_) / np.diff(tt_))))
    v_cm = float(np.mean(np.interp(xs_, tt_, 0.5 * (kd["v(outp)"] + kd["v(outn)"]))))

    # 3. steady runs: each kicked node's DC sensitivity (+-I_DC), and the bias gains (base, iprop, vctrl)
    t_run = time.time()
    steady = [("base", {}), ("ip_p", {"i_prop": I_PROBE}), ("ip_m", {"i_prop": -I_PROBE}),
              ("vc_p", {"vc": vctrl + DV_CTRL}), ("vc_m", {"vc": vctrl - DV_CTRL})]
    target = {"outp": "xvco.n1p", "outn": "xvco.n1n", "tail": charz.tail_node(nl)}
    for node in NODES:
        for sign, tagc in ((1, "p"), (-1, "m")):
            steady.append((f"dc_{node}_{tagc}", {"i_node": (target[node], sign * I_DC)}))
    run_many([(deck(tag, t_stop=T_DC, step=step0, **kw), tag) for tag, kw in steady], workdir)
    res_st = {tag: _steady(workdir, tag) for tag, _ in steady}
    log(f"noise: {len(steady)} steady runs, {time.time()-t_run:.0f} s")
    f_base = res_st["base"][0]
    h_dc, isf = {}, {}
    for node in NODES:
        h_dc[node] = steady_sensitivity(res_st[f"dc_{node}_p"][0], res_st[f"dc_{node}_m"][0], f_base, I_DC)
        sel = np.array([n == node for n, _ in order])
        xs, hs = x[sel], h[sel]
        log(f"noise: h_{node}: kicks' mean {np.mean(hs):+.4e} s/C, rms {np.sqrt(np.mean(hs**2)):.4e} s/C; "
            f"steady (DC) {h_dc[node]:+.4e} s/C")
        # the kicks give the shape, the steady run the mean (a slow perturbation's exact sensitivity)
        isf[node] = (xs, hs - np.mean(hs) + h_dc[node])
    k_n, k_p = bias_gains(res_st["ip_p"], res_st["ip_m"], res_st["vc_p"], res_st["vc_m"])
    kv_probe = (res_st["vc_p"][0] - res_st["vc_m"][0]) / (2 * DV_CTRL)
    curv = (res_st["ip_p"][0] + res_st["ip_m"][0] - 2 * f_base) / 2
    log(f"noise: iprop +-{I_PROBE*1e6:.1f} uA: vbp {1e3*(res_st['ip_p'][2]-res_st['base'][2]):+.2f} / "
        f"{1e3*(res_st['ip_m'][2]-res_st['base'][2]):+.2f} mV, F {1e-6*(res_st['ip_p'][0]-f_base):+.2f} / "
        f"{1e-6*(res_st['ip_m'][0]-f_base):+.2f} MHz (curvature {curv/1e6:+.2f} MHz)")
    log(f"noise: ring gains dF/dvbn {k_n/1e9:+.3f} GHz/V, dF/dvbp {k_p/1e9:+.3f} GHz/V; "
        f"dF/dvctrl {kv_probe/1e9:+.3f} GHz/V (loop's K_V {loop['K_V']/1e9:+.3f} GHz/V)")

    # 4. devices' drain-current noise at the cycle's bias points
    devices = stage_devices(nl)
    points = []
    for j in range(N_STEER):
        v = {k: float(a[j]) for k, a in nets.items()}
        v.update({"vdd": vdd, "vss": 0.0})
        points.append(v)
    for name, d, g, s_, b, *_ in devices:
        for n in (d, g, s_, b):
            if n not in points[0]:
                raise NoiseError(f"delay_cell device {name} uses node {n}, not a port or tail")
    g_n, g_p = -k_n / f_base, -k_p / f_base           # dx/dt per volt on vbn, vbp
    run_many([(fixture_deck(header, netlist, vdd, devices, points), "devnoise"),
              (bias_pump_deck(header, netlist, vdd, vctrl, v_bal, vbp_dc, g_n, g_p, icode, pcode),
               "biaspump"),
              (d2s_deck(header, netlist, vdd, v_cm, vbn_dc), "d2snoise")], workdir)
    h_at = {n: periodic_interp(*isf[n], x_steer) for n in NODES}
    h_at.update({"vdd": np.zeros(N_STEER), "vss": np.zeros(N_STEER)})
    kappa2_dev, flick_dev, gm, flick_a = {}, {}, {}, {}
    for name, d, g, s_, *_ in devices:
        A, B, G, S_mid = (np.empty(N_STEER) for _ in range(4))
        for j in range(N_STEER):
            c = read_columns(workdir / f"nz_{name.lower()}_{j}.txt", "frequency")
            fz, on, inn = c["frequency"], c["onoise_spectrum"], c["inoise_spectrum"]
            sv = lambda fq: float(np.interp(math.log10(fq), np.log10(fz), on)) ** 2
            A[j], B[j] = density_fit(sv(F_FLICKER), F_FLICKER, sv(F_WHITE), F_WHITE)
            S_mid[j] = sv(F_CHECK)
            G[j] = float(np.interp(math.log10(F_FLICKER), np.log10(fz), on / inn))
        # the two-point fit must hold in between wherever the device is noisy (within 10x of its peak)
        fit = A / F_CHECK + B
        big = S_mid > 0.1 * S_mid.max()
        worst = float(np.max(np.abs(np.log10(S_mid[big] / fit[big]))))
        if worst > math.log10(2.0):
            raise NoiseError(f"{name}: A/f + B misses its density at {F_CHECK:g} Hz by {10**worst:.2f}x")
        hd = h_at[d] - h_at[s_]
        kappa2_dev[name] = kappa_white(hd, B) ** 2
        flick_dev[name] = flicker_coefficient(hd, A)
        gm[name] = G
        flick_a[name] = A
        log(f"noise: {name} ({d}-{s_}) white kappa {math.sqrt(kappa2_dev[name]):.3e} sqrt(s), "
            f"flicker F {flick_dev[name]:.3e} ({ESTIMATE})")
    # cross-check of the two routes to dF/dvbn and dF/dvbp: the steady probes against the kicks' h times
    # the gm of the devices whose gates sit on vbn and vbp
    by_gate = {net: [dv for dv in devices if dv[2] == net] for net in ("vbn", "vbp")}
    if len(by_gate["vbn"]) != 1 or len(by_gate["vbp"]) != 2:
        raise NoiseError("delay_cell: expected one device with its gate at vbn and two at vbp")
    # a gate rise adds gm v to the drain-to-source current: dx/dt = (h_s - h_d) gm v, dF = -F dx/dt
    k_isf = {net: -f_base * 3.0 * float(sum(np.mean((h_at[dv[3]] - h_at[dv[1]]) * gm[dv[0]]) for dv in dvs))
             for net, dvs in by_gate.items()}
    kn_isf, kp_isf = k_isf["vbn"], k_isf["vbp"]
    log(f"noise: check: dF/dvbn from h x gm {kn_isf/1e9:+.3f} GHz/V, from the steady probes {k_n/1e9:+.3f}; "
        f"dF/dvbp from h x gm {kp_isf/1e9:+.3f} GHz/V, from the steady probes {k_p/1e9:+.3f}")
    # flicker of the devices whose gates sit on vbn and vbp, gate-referred (A / gm^2 where the device
    # conducts) and taken through the probes' gains, each device's share of them: the steady runs are
    # exact for slow noise, where the cycle mean of h x gm is not (see the check above)
    flick_gain = dict(flick_dev)
    for net, k_net in (("vbn", k_n), ("vbp", k_p)):
        dvs = by_gate[net]
        share = k_net / (3.0 * len(dvs))                  # Hz/V a device: 3 stages x len(dvs) devices
        for dv in dvs:
            flick_gain[dv[0]] = flicker_through_gain(share, f0, flick_a[dv[0]], gm[dv[0]])
            log(f"noise: {dv[0]} flicker through the probe gain: F {flick_gain[dv[0]]:.3e} "
                f"(through h: {flick_dev[dv[0]]:.3e}; {ESTIMATE})")

    # 5. phase noise by source and the closed loop
    kappa2_th = sum(kappa2_dev.values())
    F_fl = sum(flick_gain.values())
    F_fl_isf = sum(flick_dev.values())
    cl = closed_loop_by_source(workdir, f0, loop, t_reset, kappa2_th, F_fl, slew)
    f, omh, s_phi, sigma, rj = cl["f"], cl["one_minus_h"], cl["s_phi"], cl["sigma"], cl["rj"]
    sigma_edge_d2s = cl["sigma_edge_d2s"]
    log(f"noise: d2s at the crossing ({v_cm:.3f} V, ring slew {slew/1e9:.2f} V/ns): "
        f"{sigma_edge_d2s*1e15:.1f} fs rms an edge ({ESTIMATE})")
    kappa = {k: kappa_equivalent(sg, f, omh, f0) for k, sg in sigma.items()}
    kappa["ring thermal (white)"] = math.sqrt(kappa2_th)
    res = {
        "rj_ps": rj * 1e12,
        "sigma_ps": {k: v * 1e12 for k, v in sigma.items()},
        "kappa": kappa,
        "corner_1f3_hz": corner_1f3(kappa2_th, F_fl),
        "f_hz": f,
        "s_phi": s_phi,
        "s_phi_closed": {k: v * np.abs(omh) ** 2 for k, v in s_phi.items()},
        "isf": isf, "h_dc": h_dc,
        "kappa_device": {k: math.sqrt(v) for k, v in kappa2_dev.items()},
        "flicker_device": flick_gain, "flicker_device_isf": flick_dev,
        "sigma_ring_flicker_isf_ps": 1e12 * closed_loop_jitter(f, s_phi_flicker(f, f0, F_fl_isf), omh, f0),
        "sigma_edge_d2s_fs": sigma_edge_d2s * 1e15,
        "k_n": k_n, "k_p": k_p, "kn_isf": kn_isf, "kp_isf": kp_isf, "kv_probe": kv_probe,
        "f_ring_hz": 1.0 / T_ref, "band": band, "vctrl": vctrl, "f0": f0,
        "wall_s": time.time() - t_begin,
        "label": ESTIMATE,
    }
    # the phase noise by source for scripts/plot_phase_noise.py, beside the runs that made it
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    save_result(res, workdir / "noise_result.npz", corner,
                f"benches/noise.py rj_estimate at {corner}, band {band}, vctrl {vctrl:.4f} V, schematic "
                f"netlists; loop K_V {loop['K_V']/1e9:.2f} GHz/V, N {loop['N']}, icode {icode}, pcode {pcode}")
    return res


# ---- standalone entry (development) -------------------------------------------------------------------------

def report_lines(res, corner):
    """The result as `name_unit = value` lines, each source named; every line is an estimate."""
    out = [f"# random jitter at {corner}: {ESTIMATE}; band {res['band']}, vctrl {res['vctrl']:.4f} V, "
           f"ring {res['f_ring_hz']/1e9:.4f} GHz, closed loop {F_BAND[0]/1e3:.0f} kHz-{F_BAND[1]/1e6:.0f} MHz",
           f"rj_ps = {res['rj_ps']:.3f}"]
    for k, v in res["sigma_ps"].items():
        key = k.replace(" ", "_")
        out.append(f"rj_{key}_ps = {v:.3f}")
        out.append(f"kappa_eq_{key}_e8 = {res['kappa'][k]*1e8:.4f}")
    out.append(f"kappa_ring_white_e8 = {res['kappa']['ring thermal (white)']*1e8:.4f}")
    for k, v in res["kappa_device"].items():
        out.append(f"kappa_white_{k.lower()}_e8 = {v*1e8:.4f}")
    out.append(f"corner_1f3_khz = {res['corner_1f3_hz']/1e3:.1f}")
    out.append(f"d2s_edge_jitter_fs = {res['sigma_edge_d2s_fs']:.2f}")
    out.append(f"dfdvbn_ghz_per_v = {res['k_n']/1e9:.4f}")
    out.append(f"dfdvbp_ghz_per_v = {res['k_p']/1e9:.4f}")
    out.append(f"dfdvbp_isf_ghz_per_v = {res['kp_isf']/1e9:.4f}")
    out.append(f"dfdvctrl_ghz_per_v = {res['kv_probe']/1e9:.4f}")
    out.append(f"noise_wall_s = {res['wall_s']:.1f}")
    noisy = ("rj_", "kappa", "corner_1f3", "d2s_edge")
    return [f"{ln}  # {ESTIMATE}" if ln.startswith(noisy) else ln for ln in out]


def save_result(res, path, corner, run):
    """The phase noise by source for scripts/plot_phase_noise.py (numpy .npz, build output only)."""
    keys = list(res["s_phi"])
    np.savez(path, f_hz=res["f_hz"], sources=np.array(keys),
             s_phi=np.array([res["s_phi"][k] for k in keys]),
             s_phi_closed=np.array([res["s_phi_closed"][k] for k in keys]),
             sigma_ps=np.array([res["sigma_ps"][k] for k in keys]), rj_ps=res["rj_ps"],
             f0=res["f0"], corner=corner, run=run, label=ESTIMATE)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Random jitter by source at one lock point (" + ESTIMATE + ")")
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--vctrl", type=float, required=True, help="lock point's control voltage, V")
    ap.add_argument("--f0", type=float, default=1.0e9, help="output frequency, Hz")
    ap.add_argument("--kv", type=float, required=True, help="ring gain at the lock point, Hz/V (negative)")
    ap.add_argument("--kvp-ratio", type=float, required=True, help="K_VP / K_V")
    ap.add_argument("--iunit", type=float, required=True, help="pump LSB current, A")
    ap.add_argument("--reff", type=float, required=True, help="R_eff of the Vbp half-replica, ohm")
    ap.add_argument("--icode", type=int, required=True)
    ap.add_argument("--pcode", type=int, required=True)
    ap.add_argument("--t-reset", type=float, required=True, help="PFD reset pulse, s")
    ap.add_argument("--n", type=int, default=20)
    ap.add_argument("--f-ref", type=float, default=50e6)
    ap.add_argument("--c1", type=float, required=True, help="C1 of the loop model, F (the top level's: 160 pF)")
    ap.add_argument("--c2", type=float, required=True, help="C2 of the loop model, F (the top level's: 0.6 pF)")
    ap.add_argument("--td", type=float, default=None, help="PFD sampling delay, s (default half a reference period)")
    a = ap.parse_args(argv)
    env = {}
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(k):
            raise NoiseError(f"{k} is not set: run under signoff's environment (see the module's text)")
        env[k] = os.environ[k]
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    loop = dict(K_V=a.kv, K_VP=a.kv * a.kvp_ratio, N=a.n, f_ref=a.f_ref, I1=a.icode * a.iunit,
                I2=a.pcode * a.iunit, C1=a.c1, C2=a.c2, R_eff=a.reff,
                T_d=a.td if a.td is not None else 0.5 / a.f_ref)
    workdir = Path(env["SIGNOFF_DIR"]) / "noise"
    res = rj_estimate(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], workdir, a.band, a.vctrl, loop, a.f0,
                      icode=a.icode, pcode=a.pcode, t_reset=a.t_reset, vdd=float(env["SIGNOFF_VDD"]))
    for line in report_lines(res, corner):
        print(line)
    print(f"# phase noise by source written to {workdir / 'noise_result.npz'}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, ValueError, wave.WaveError) as e:
        print(f"noise: {e}", file=sys.stderr)
        sys.exit(1)
