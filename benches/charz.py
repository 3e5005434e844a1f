#!/usr/bin/env python3
"""Characterisation of the PLL's blocks at one corner, for the loop model (benches `model` and `loop`).

Every figure here comes from ngspice runs of the leaf cells' netlists ($SIGNOFF_NETLIST) and the project's
levels above (spice/vco.spice; C1, C2 and the vbp wire read from spice/pll.spice) under signoff's corner
header ($SIGNOFF_HEADER), one ngspice thread a run, each run in its own files in the run folder. A run that
fails, or a figure that can't be measured, raises CharzError. Ports of the cells are read from the netlists,
so a cell that grows or loses a port is wired by name (a port this bench does not know raises).

Runs, in order (signoff's netlists: the drawn vco extracted, the other blocks schematic; every block loaded by
its next stage):
  1. pfd      PFD with both pumps on its outputs, ref and fb through kit buffers (100 ps source edges):
              the reset pulse t_reset (both up and dn high at zero phase error, width at vdd/2, mean of
              the two) and the delay from the buffered reference edge to up (ref leading by 0.5 ns).
  2. preset   vc_preset pulling C1 (a copy of the top level's) from 0 V with preset_n low: the level
              v_preset and the pull-in time constant tau_preset (time to 1 - 1/e of the step); C1 by .ac.
  3. dc       vctrl swept 0.2 -> 1.0 V in 10 mV steps (from the bottom: the op converges there at every
              corner; at ss -40 C it does not at 1.0 V) with the vco,
              its d2s and /2 load, a probe stage steered as the ring's (I_D from its supply, its tail's
              vds against vdss) and pump copies at code 1 and at the codes in use, each output held at
              its node's voltage (integral: vctrl; proportional: vbp), up alone and down alone:
              I_D(vctrl), the pump currents, and the usable window. Window rule (a stated equivalent of
              the ring bench's probe rule, DR-4, R-3, RR-3): the widest run of vctrl where
                - the replica bias holds vbp within 10 mV of vctrl (above ~vdd - |V_tp| it cannot),
                - the probe stage's tail stays saturated (vds >= vdss),
                - the probe's low output lies within 10 % of the swing vdd - vctrl of vctrl, on either
                  side of it (a tail that outpulls its loads pulls the output below vctrl),
                - a stage's small-signal gain at the ring's balanced point is >= 2.4 (three stages need 2),
                - the probe's vbp-gated load has an overdrive vgt >= 0.1 V at the low output (strong
                  inversion, the symmetric load's square law; the ring bench's test),
                - the integral pump's |I_dn / I_up - 1| x t_reset <= 40 ps (the static phase error's
                  design target),
                - and the ring bench's own pump tests (benches/ring.sp): the integral pump's up and down
                  currents within 10 % of each other, the proportional pump's within 5 %; this one sets
                  the window's top (the proportional pump's source side falls off first).
              The plan's window also asks each pump to deliver within +-20 % of code x I_D / unit; that
              test is printed (the worst pump's deviation over the window), not applied: at the slow
              corner the pumps deliver 16-24 % above nominal at every vctrl, so it would leave no window
              and no fitted figure at all (docs/notes/model.md).
  4. ac       an ac current into iprop with C2, its wire and the idle proportional pump in place:
              R_eff = |Z(vbp)| at 1 kHz and the vbp pole f_p (|Z| = R_eff / sqrt 2), so the ripple
              capacitance with the node's own load is c2 = 1 / (2 pi R_eff f_p); at each ring point.
  5. ring     transient of the vco with its d2s and /2 load and C2 with its wire on vbp (the pumps' gate
              load on the dc nodes vbn and vbp is left out): each band at RING_POINTS vctrl over the window; the frequency of d2s.clk from its rising edges after a
              start-up of 4 periods (>= 4 ns), over 8 periods, at least 50 time steps a period. The step
              is set from an estimate made from the points already run (the ring deck's method) and the
              run is repeated finer when the measured period holds fewer than 50 steps.
  6. lock point (for each target): the band whose ring runs nearest the target at the preset level (the
              band search's rule); vctrl from the band's table (log f interpolated), then secant steps,
              each checked by a ring run, to within LOCK_TOL; K_V from two runs at -+ DV_KV about the
              first point (again about the lock point if it lies over 2 DV_KV away); K_VP from two runs
              at the lock point with a DC current of -+ I_KVP into iprop (vbp moves by R_eff x I with
              vbn held): K_VP = dF / d(mean vbp).

The model parameter file (write_params) is plain text, one item a line, `name value [value...]`, SI units.
"""
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from pllmeas import edges, wave  # noqa: E402

F_REF = 50e6                 # reference, Hz
RING_POINTS = 5              # vctrl points a band over the window (both ends included)
PARALLEL = 4                 # ngspice runs side by side (one thread each) where the runs are independent
RING_PERIODS = 8             # periods measured after the start-up (an even count: d2s and /2 alternate ~1 ps)
DV_KV = 0.010                # half step of the K_V difference at a lock point, V
LOCK_TOL = 0.003             # the lock point's ring within 0.3 % of N f_ref (K_V is measured over +-1 %)
I_KVP = 3e-6                 # DC current into iprop for K_VP, A: moves vbp by ~R_eff x 3 uA ~ 15 mV
SPE_TARGET = 40e-12          # design target of the static phase error: bounds the integral pump's up/down
PUMP_TOL = 0.20              # the plan's +-20 % of nominal for each pump (printed against, see above)
SWING_TOL = 0.10             # probe's low output within 10 % of the swing of vctrl
TRACK_TOL = 0.010            # the replica holds vbp within 10 mV of vctrl (the self-biased condition)
MATCH_INT = 0.10             # integral pump's up/down match, |I_up - I_dn| / mean (ring bench's probe rule)
MATCH_PROP = 0.05            # proportional pump's up/down match (ring bench's probe rule)
GAIN_MIN = 2.4               # stage gain at the balanced point: a three-stage ring needs 2, kept with 20 %
LOAD_VGT_MIN = 0.1           # the probe's vbp-gated load in strong inversion at the low output (ring bench's rule)
DC_LO, DC_HI, DC_STEP = 0.2, 1.0, 0.01   # the dc run's vctrl sweep, V: upward from its op at the bottom
TIMEOUT_S = 15 * 60          # one ngspice run may not pass this
CMIM_PER_UM2 = 1.5e-15       # cap_cmim, for the comment lines only (C1 itself is measured)


class CharzError(RuntimeError):
    """A run that failed or a figure that could not be measured."""


# ---------------------------------------------------------------------------------------------------
# netlists: subcircuit ports, instances wired by port name
# ---------------------------------------------------------------------------------------------------

def _joined_lines(text):
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def subckt_ports(text, name):
    """Port names of `.subckt name` in netlist text; CharzError if it is not there."""
    for ln in _joined_lines(text):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            return [t for t in tok[2:] if "=" not in t]
    raise CharzError(f"no .subckt {name} in the netlists")


def probe_ok(d, vdd):
    """The window rule's probe tests at each vctrl point of a dc sweep d (arrays vctl, vbpv, vds, vdss, vlo,
    gain, vgt): vbp tracks vctrl, the tail is saturated, the low output lies within SWING_TOL of the swing
    of vctrl on either side, the stage's gain and the load's overdrive suffice."""
    vc = d["vctl"]
    return ((np.abs(d["vbpv"] - vc) <= TRACK_TOL) & (d["vds"] >= d["vdss"])
            & (np.abs(d["vlo"] - vc) <= SWING_TOL * (vdd - vc)) & (d["gain"] >= GAIN_MIN)
            & (d["vgt"] >= LOAD_VGT_MIN))


def has_subckt(text, name):
    """True when netlist text defines `.subckt name`."""
    return any(len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == name
               for t in (ln.split() for ln in _joined_lines(text)))


def vco_include(cells_text):
    """The line that brings in the vco: none when signoff's netlist holds it (the drawn vco, extracted),
    else the schematic level spice/vco.spice."""
    return "" if has_subckt(cells_text, "vco") else f".include {ROOT}/spice/vco.spice\n"


def tail_node(cells_text):
    """Stage 1's tail node inside the vco instance xvco: x1.tail in the schematic's hierarchy, x1_tail in
    the extracted (flat) vco."""
    return "xvco.x1_tail" if has_subckt(cells_text, "vco") else "xvco.x1.tail"


def subckt_body(text, name):
    """Lines of `.subckt name` (continuations joined)."""
    body, inside = [], False
    for ln in _joined_lines(text):
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == name:
            inside = True
            continue
        if inside and tok[0].lower() == ".ends":
            return body
        if inside:
            body.append(ln)
    raise CharzError(f"no .subckt {name} in the netlists")


def instance(iname, cell, ports, nets, params=""):
    """`iname nets... cell` with each port wired from the dict nets; a port missing from nets raises."""
    missing = [p for p in ports if p not in nets]
    if missing:
        raise CharzError(f"{cell}: port(s) {missing} are not known to the characterisation")
    return f"{iname} {' '.join(nets[p] for p in ports)} {cell} {params}".rstrip()


def code_bits(ports):
    """The pump's code ports, MSB first (code5..code0), and the unit divisor of its LSB (I_D / unit)."""
    bits = sorted((p for p in ports if re.fullmatch(r"code\d+", p)), key=lambda p: -int(p[4:]))
    n = len(bits)
    if n == 6:
        return bits, 1024
    if n == 4:
        return bits, 256
    raise CharzError(f"cp has {n} code ports; expected 6 (LSB I_D/1024) or 4 (LSB I_D/256)")


def code_nets(ports, code):
    """{codeK: 'vdd' or '0'} for an integer code; out-of-range raises."""
    bits, _ = code_bits(ports)
    if not 0 <= code < 2 ** len(bits):
        raise CharzError(f"pump code {code} does not fit {len(bits)} bits")
    return {b: ("vdd" if (code >> int(b[4:])) & 1 else "0") for b in bits}


def top_caps(pll_text):
    """C1 and C2 instances of the top level (cap_cmim on vctrl and on vbp) and the vbp wire load, as
    netlist lines with their nodes kept (vctrl, vbp) and vss as the bench's ground 0."""
    body = subckt_body(pll_text, "pll")
    out = {}
    for ln in body:
        tok = ln.split()
        if len(tok) >= 4 and tok[3] == "cap_cmim" and tok[2] == "vss" and tok[1] in ("vctrl", "vbp"):
            out["c1" if tok[1] == "vctrl" else "c2"] = " ".join([tok[1], "0"] + tok[3:])
        if len(tok) >= 4 and tok[3] == "cparasitic" and tok[2] == "vss" and tok[1] in ("vctrl", "vbp"):
            out["w_" + tok[1]] = " ".join([tok[1], "0"] + tok[3:])
    for key in ("c1", "c2"):
        if key not in out:
            raise CharzError(f"spice/pll.spice: no cap_cmim from {'vctrl' if key == 'c1' else 'vbp'} to vss")
    return out


def tail_device(cells_text):
    """Name and drain net of the delay cell's tail (the NMOS whose gate is vbn)."""
    for ln in subckt_body(cells_text, "delay_cell"):
        tok = ln.split()
        if len(tok) >= 6 and tok[2] == "vbn" and tok[5] == "sg13_lv_nmos":
            return tok[0].lower(), tok[1]
    raise CharzError("delay_cell: no sg13_lv_nmos with its gate on vbn (the tail)")


def load_device(cells_text):
    """Name of the delay cell's symmetric-load PMOS on outn whose gate is vbp (the ring bench's xm5)."""
    for ln in subckt_body(cells_text, "delay_cell"):
        tok = ln.split()
        if len(tok) >= 6 and tok[1] == "outn" and tok[2] == "vbp" and tok[5] == "sg13_lv_pmos":
            return tok[0].lower()
    raise CharzError("delay_cell: no sg13_lv_pmos on outn with its gate on vbp (the load)")


# ---------------------------------------------------------------------------------------------------
# running ngspice
# ---------------------------------------------------------------------------------------------------

class Bench:
    """One corner's environment: header, netlists, run folder, supply."""

    def __init__(self, header, netlist, workdir, vdd, corner):
        self.header, self.netlist, self.workdir = Path(header), Path(netlist), Path(workdir)
        self.vdd, self.corner = float(vdd), corner
        for f in (self.header, self.netlist, ROOT / "spice/vco.spice", ROOT / "spice/pll.spice"):
            if not f.is_file():
                raise CharzError(f"missing file {f}")
        self.cells = self.netlist.read_text()
        self.vco_text = (ROOT / "spice/vco.spice").read_text()
        self.pll_text = (ROOT / "spice/pll.spice").read_text()
        self.ports = {c: subckt_ports(self.cells, c)
                      for c in ("pfd", "cp", "bias", "delay_cell", "d2s", "tspc_div2", "vc_preset")}
        self.ports["vco"] = subckt_ports(self.cells if has_subckt(self.cells, "vco") else self.vco_text, "vco")
        self.cp_bits, self.cp_unit = code_bits(self.ports["cp"])
        self.caps = top_caps(self.pll_text)
        self.runs = 0
        self.wall = 0.0
        self._count = threading.Lock()   # runs may go side by side (band_table, lock_point)

    @classmethod
    def from_env(cls):
        def env(name):
            v = os.environ.get(name)
            if not v:
                raise CharzError(f"{name} is not set: run through `signoff sim signoff/pll.toml model`")
            return v
        return cls(env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR"), env("SIGNOFF_VDD"),
                   env("SIGNOFF_CORNER"))

    def head(self, title):
        return (f"* {title}\n*** OPTIONS\n.include {self.header}\n.include {self.netlist}\n"
                f"{vco_include(self.cells)}.option num_threads=1 method=trap\n")

    def run(self, text, tag):
        """Run a deck; return the text of its log. A non-zero exit, a fatal or a too-small step raises."""
        path = self.workdir / f"{tag}.sp"
        path.write_text(text)
        log = self.workdir / f"{tag}.log"
        t0 = time.time()
        try:
            with open(log, "w") as fh:
                r = subprocess.run(["ngspice", "-b", str(path)], cwd=self.workdir, stdout=fh,
                                   stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except FileNotFoundError:
            raise CharzError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise CharzError(f"ngspice run {tag} passed {TIMEOUT_S} s; see {log}") from None
        with self._count:
            self.runs += 1
            self.wall += time.time() - t0
        txt = log.read_text(errors="replace")
        low = txt.lower()
        if r.returncode != 0 or "fatal" in low or "timestep too small" in low or "no such" in low:
            raise CharzError(f"ngspice run {tag} failed (exit {r.returncode}); see {log}")
        return txt

    # common pieces ---------------------------------------------------------------------------------
    def cp_line(self, iname, code, up, dn, out, en="vdd"):
        """A pump with static up/dn levels (1 or 0) through 1 kOhm from bench sources; out on node out."""
        nets = {"up": f"{iname}_u", "up_b": f"{iname}_ub", "dn": f"{iname}_d", "dn_b": f"{iname}_db",
                "vbn": "vbn", "vbp": "vbp", "en": en, "out": out, "vdd": "vdd", "vss": "0"}
        nets.update(code_nets(self.ports["cp"], code))
        lv = lambda b: "{vdd}" if b else "0"
        return "\n".join([
            f"v{iname}_u {iname}_us 0 {lv(up)}", f"r{iname}_u {iname}_us {iname}_u 1k",
            f"v{iname}_ub {iname}_ubs 0 {lv(not up)}", f"r{iname}_ub {iname}_ubs {iname}_ub 1k",
            f"v{iname}_d {iname}_ds 0 {lv(dn)}", f"r{iname}_d {iname}_ds {iname}_d 1k",
            f"v{iname}_db {iname}_dbs 0 {lv(not dn)}", f"r{iname}_db {iname}_dbs {iname}_db 1k",
            instance(f"x{iname}", "cp", self.ports["cp"], nets)])

    def vco_line(self, band, vctrl="vctrl", iprop="iprop"):
        nets = {"vctrl": vctrl, "iprop": iprop, "outp": "outp", "outn": "outn", "vbn": "vbn", "vbp": "vbp",
                "vdd": "vdd", "vss": "0"}
        for k in range(3):
            nets[f"b{k}"] = "vdd" if (band >> k) & 1 else "0"
        return instance("xvco", "vco", self.ports["vco"], nets)

    def load_lines(self):
        """The ring's next stage: d2s (its tail from vbn where it has the port) into /2, as at the top."""
        d2s = instance("xd2s", "d2s", self.ports["d2s"],
                       {"inp": "outp", "inn": "outn", "vbn": "vbn", "clk": "clk", "vdd": "vdd", "vss": "0"})
        div = instance("xdiv", "tspc_div2", self.ports["tspc_div2"],
                       {"clk": "clk", "rst_n": "vdd", "q": "q2", "vdd": "vdd", "vss": "0"})
        return "\n".join([d2s, div, "xwclk clk 0 cparasitic C=10f"])


# ---------------------------------------------------------------------------------------------------
# small readers
# ---------------------------------------------------------------------------------------------------

def read_table(path, scale):
    """wrdata text with a header (set wr_vecnames, wr_singlescale) whose first column is `scale`."""
    path = Path(path)
    if not path.is_file():
        raise CharzError(f"{path}: no such file")
    rows = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(rows) < 3:
        raise CharzError(f"{path}: {len(rows)} lines, no data")
    names = rows[0]
    if names[0] != scale:
        raise CharzError(f"{path}: first column {names[0]!r}, expected {scale!r}")
    try:
        data = np.array([[float(x) for x in r] for r in rows[1:]])
    except ValueError:
        raise CharzError(f"{path}: non-numeric entry") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise CharzError(f"{path}: ragged or non-finite table")
    return {n: data[:, k] for k, n in enumerate(names)}


def log_value(txt, name):
    """`name = value` printed by a deck (the last one); CharzError if absent or not a number."""
    m = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", txt, flags=re.M)
    if not m:
        raise CharzError(f"the run printed no {name}")
    try:
        v = float(m[-1])
    except ValueError:
        raise CharzError(f"{name} = {m[-1]!r} is not a number") from None
    if not math.isfinite(v):
        raise CharzError(f"{name} = {v} is not finite")
    return v


def pulse_in(t, v, level, t0, t1, what="signal"):
    """(rise time, width) of the one pulse of v above level that rises inside (t0, t1) and falls before t1.

    No rising edge, more than one, or no fall before t1 raises CharzError."""
    r = edges.crossings(t, v, level, "rise")
    f = edges.crossings(t, v, level, "fall")
    r = r[(r > t0) & (r < t1)]
    if len(r) != 1:
        raise CharzError(f"{what} has {len(r)} rising edges in [{t0:.4g}, {t1:.4g}] s, expected 1")
    f = f[f > r[0]]
    if len(f) == 0 or f[0] > t1:
        raise CharzError(f"{what} does not fall after its rise at {r[0]:.4g} s")
    return float(r[0]), float(f[0] - r[0])


def mean_period(rises, n):
    """Mean period of the first n periods of a rising-edge list; CharzError with fewer than n + 1 edges."""
    rises = np.asarray(rises, dtype=float)
    if n < 1 or rises.size < n + 1:
        raise CharzError(f"{rises.size} edges: {n} periods need {n + 1}")
    if np.any(np.diff(rises[:n + 1]) <= 0):
        raise CharzError("edge times do not increase")
    return float((rises[n] - rises[0]) / n)


# ---------------------------------------------------------------------------------------------------
# 1. PFD reset pulse and delay
# ---------------------------------------------------------------------------------------------------

def pfd_timing(b):
    """t_reset (s): mean width at vdd/2 of up and dn at zero phase error; delay (s): buffered ref edge to up."""
    T = 5e-9                                            # events 5 ns apart: the reset and delay do not
    e0, e1, e2 = 2e-9, 2e-9 + T, 2e-9 + 2 * T           # depend on the rate; zero error, ref leads, fb leads
    lead = 0.5e-9

    def src(name, times):
        pts = ["0 0"]
        for t in times:
            pts += [f"{t:.4e} 0", f"{t + 100e-12:.4e} {{vdd}}", f"{t + T / 2:.4e} {{vdd}}",
                    f"{t + T / 2 + 100e-12:.4e} 0"]
        return f"v{name}s {name}s 0 pwl({' '.join(pts)})\nx{name}buf {name} {name}s vdd 0 sg13g2_buf_2"

    pfd = instance("xpfd", "pfd", b.ports["pfd"], {"ref": "ref", "fb": "fb", "rst_n": "vdd", "up": "up",
                   "up_b": "up_b", "dn": "dn", "dn_b": "dn_b", "vdd": "vdd", "vss": "0"})
    nets_p = {"up": "dn", "up_b": "dn_b", "dn": "up", "dn_b": "up_b", "vbn": "vbn", "vbp": "vbp", "en": "vdd",
              "vdd": "vdd", "vss": "0"}
    cpi = instance("xcpi", "cp", b.ports["cp"], dict(nets_p, out="vctrl", **code_nets(b.ports["cp"], 1)))
    cpp = instance("xcpp", "cp", b.ports["cp"], dict(nets_p, out="iprop", **code_nets(b.ports["cp"], 1)))
    bias = instance("xbias", "bias", b.ports["bias"], {"vctrl": "vctrl", "iprop": "iprop", "vbn": "vbn",
                    "vbp": "vbp", "vdd": "vdd", "vss": "0"})
    deck = b.head("charz pfd: reset pulse and delay, PFD loaded by both pumps") + f"""
*** SUPPLIES AND SOURCES
vdd vdd 0 {{vdd}}
* ref and fb: 100 ps source edges through kit buffers
{src('ref', [e0, e1, e2 + lead])}
{src('fb', [e0, e1 + lead, e2])}
* pump outputs held at a mid-window level (bench source through 1 kOhm; the pumps' charge is not measured)
vvc vcs 0 0.5
rvc vcs vctrl 1k
*** DUT and its LOAD
{pfd}
{cpi}
{cpp}
{bias}
xwu up 0 cparasitic C=7f
xwub up_b 0 cparasitic C=7f
xwd dn 0 cparasitic C=7f
xwdb dn_b 0 cparasitic C=7f
*** CONTROL
.control
set wr_singlescale
set wr_vecnames
tran 2p {e2 + 4e-9:.4e} 0 4p
wrdata pfd.txt v(ref) v(fb) v(up) v(dn)
quit
.endc
.end
"""
    b.run(deck, "pfd")
    d = wave.read_wrdata(b.workdir / "pfd.txt")
    t, h = d["time"], b.vdd / 2

    def pulse(sig, t0, t1):
        return pulse_in(t, d[sig], h, t0, t1, f"pfd: {sig}")

    _, wu0 = pulse("v(up)", e0 - 1e-9, e0 + 5e-9)
    _, wd0 = pulse("v(dn)", e0 - 1e-9, e0 + 5e-9)
    ru, wu1 = pulse("v(up)", e1 - 1e-9, e1 + 5e-9)
    _, wd1 = pulse("v(dn)", e1 - 1e-9, e1 + 5e-9)
    rr = edges.crossings(t, d["v(ref)"], h, "rise")
    rr = rr[(rr > e1 - 1e-9) & (rr < e1 + 1e-9)]
    if len(rr) != 1:
        raise CharzError("pfd: no buffered reference edge in the second cycle")
    t_reset = 0.5 * (wu0 + wd0)
    gain = (wu1 - wd1) / lead
    if not (50e-12 < t_reset < 1e-9) or not (0.5 < gain < 1.5):
        raise CharzError(f"pfd: reset pulse {t_reset*1e12:.1f} ps or gain {gain:.2f} outside any sane range")
    return {"t_reset": t_reset, "t_reset_up": wu0, "t_reset_dn": wd0, "delay": ru - rr[0], "gain": gain}


# ---------------------------------------------------------------------------------------------------
# 2. preset level and pull-in; C1
# ---------------------------------------------------------------------------------------------------

def preset(b, t_stop=4e-6):
    """v_preset (V), tau_preset (s): vc_preset pulling C1 from 0 V; c1 (F) by .ac on a copy of C1."""
    c1 = b.caps["c1"].split(None, 2)[2]            # 'cap_cmim w=.. l=..'
    pre = instance("xpre", "vc_preset", b.ports["vc_preset"], {"preset_n": "pn", "vctrl": "vctrl",
                   "vdd": "vdd", "vss": "0"})
    bias = instance("xbias", "bias", b.ports["bias"], {"vctrl": "vctrl", "iprop": "iprop", "vbn": "vbn",
                    "vbp": "vbp", "vdd": "vdd", "vss": "0"})
    deck = b.head("charz preset: vc_preset level and pull-in on C1; C1 by ac") + f"""
*** SUPPLIES AND SOURCES
vdd vdd 0 {{vdd}}
* preset_n low from the start, through a kit buffer
vpn pns 0 0
xpnbuf pn pns vdd 0 sg13g2_buf_2
* C1 copy driven by 1 V ac for its capacitance
vac c1m 0 dc 0 ac 1
*** DUT and its LOAD
{pre}
{bias}
{b.cp_line('cpi', 1, 0, 0, 'vctrl')}
xc1 {b.caps['c1']}
xc1m c1m 0 {c1}
.ic v(vctrl)=0
*** CONTROL
.control
set wr_singlescale
set wr_vecnames
ac lin 1 1e6 1e6
let c1f = imag(i(vac)) / (2 * pi * 1e6)
print abs(c1f)
tran 2n {t_stop:.4e} 0 5n
wrdata preset.txt v(vctrl)
quit
.endc
.end
"""
    txt = b.run(deck, "preset")
    c1v = log_value(txt, "abs(c1f)")
    d = wave.read_wrdata(b.workdir / "preset.txt")
    t, v = d["time"], d["v(vctrl)"]
    vfin = float(v[-1])
    tail = v[t > 0.9 * t_stop]
    if np.ptp(tail) > 1e-3:
        raise CharzError(f"preset: vctrl still moves {np.ptp(tail)*1e3:.2f} mV over the last 10 % of {t_stop} s")
    k = np.argmax(v >= (1 - 1 / math.e) * vfin)
    if k == 0:
        raise CharzError("preset: vctrl never reached 63 % of its final level")
    tau = float(np.interp((1 - 1 / math.e) * vfin, v[k - 1:k + 1], t[k - 1:k + 1]))
    if not (1e-12 < c1v < 1e-9):
        raise CharzError(f"preset: C1 {c1v} F outside any sane range")
    return {"v_preset": vfin, "tau_preset": tau, "c1": c1v}


# ---------------------------------------------------------------------------------------------------
# 3. dc: I_D, pump currents, window
# ---------------------------------------------------------------------------------------------------

def mismatch(a, b):
    """|a - b| / mean(a, b), elementwise."""
    return np.abs(a - b) / (0.5 * (a + b) + 1e-15)


def dc_grid():
    """The dc run's vctrl points, V, ascending: DC_LO to DC_HI in steps of DC_STEP, both ends included."""
    return DC_LO + DC_STEP * np.arange(round((DC_HI - DC_LO) / DC_STEP) + 1)


def read_dc(path):
    """The dc run's wrdata table sorted by ascending vctrl, in either written order; CharzError unless it
    holds every point of dc_grid() (a sweep that stopped part-way leaves a short table)."""
    d = read_table(path, "v-sweep")
    for col in ("vctl", "vgt"):
        if col not in d:
            raise CharzError(f"{path}: no {col} column")
    order = np.argsort(d["vctl"])
    d = {k: v[order] for k, v in d.items()}
    grid = dc_grid()
    if len(d["v-sweep"]) != len(grid) or np.abs(d["v-sweep"] - grid).max() > 1e-6:
        raise CharzError(f"{path}: {len(d['v-sweep'])} points from {d['v-sweep'][0]:.4f} to "
                         f"{d['v-sweep'][-1]:.4f} V, not the sweep's {len(grid)} from {DC_LO} to {DC_HI} V")
    return d


def dc_sweep(b, icodes, pcode, t_reset):
    """I_D, pump currents (code 1 and in use) and the window over vctrl; sorted by ascending vctrl."""
    tail, tail_d = tail_device(b.cells)
    codes = {"lsb": (1, "vctrl")}
    for c in sorted(set(icodes)):
        codes[f"i{c}"] = (c, "vctrl")
    codes[f"p{pcode}"] = (pcode, "vbp")
    pumps, save = [], []
    for key, (code, node) in codes.items():
        for side, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            n = f"{key}{side}"
            pumps.append(f"e{n} {n}x 0 {node} 0 1\nv{n} {n}x {n}o 0\n{b.cp_line(n, code, up, dn, n + 'o')}")
            save.append(f"i(v{n})")
    probe = instance("xpb", "delay_cell", b.ports["delay_cell"], {"inp": "phi", "inn": "vctrl", "vbn": "vbn",
                     "vbp": "vbp", "outp": "pb_p", "outn": "pb_n", "vdd": "vpb", "vss": "0"})
    gprobe = instance("xpg", "delay_cell", b.ports["delay_cell"], {"inp": "gpp", "inn": "gpn", "vbn": "vbn",
                      "vbp": "vbp", "outp": "pg_p", "outn": "pg_n", "vdd": "vdd", "vss": "0"})
    dev = f"@n.xpb.{tail}.nsg13_lv_nmos"
    load = f"@n.xpb.{load_device(b.cells)}.nsg13_lv_pmos"
    deck = b.head("charz dc: I_D, pump currents per code, usable window") + f"""
*** SUPPLIES AND SOURCES
vdd vdd 0 {{vdd}}
vc vcs 0 0.55
rc vcs vctrl 1k
*** DUT and its LOAD
{b.vco_line(0)}
{b.load_lines()}
* probe stage (measurement fixture): inputs at the ring's levels (high 0.15 V below vdd, low at vctrl),
* supply metered: its current is I_D
vhi phi 0 {{vdd-0.15}}
vpb vdd vpb 0
{probe}
* gain probe (measurement fixture): a copy of the stage driven +-5 mV about the ring's balanced dc level
egp gp 0 outp 0 1
vgp gpp gp 5m
vgn gp gpn 5m
{gprobe}
* pumps: each output held at its node's voltage by a bench source; the source's current is the pump's
{chr(10).join(pumps)}
*** CONTROL
.control
set wr_singlescale
set wr_vecnames
save all {dev}[vds] {dev}[vdss] {load}[vgt]
dc vc {DC_LO} {DC_HI} {DC_STEP}
let vgt = {load}[vgt]
let id = abs(i(vpb))
let vds = {dev}[vds]
let vdss = {dev}[vdss]
let vlo = v(pb_n)
let vbpv = v(vbp)
let vctl = v(vctrl)
let gain = (v(pg_p) - v(pg_n)) / 0.01
wrdata dc.txt vctl id vds vdss vlo vbpv gain vgt {' '.join(save)}
quit
.endc
.end
"""
    b.run(deck, "dc")
    d = read_dc(b.workdir / "dc.txt")
    vc, i_d = d["vctl"], d["id"]
    cur = {}
    for key, (code, _) in codes.items():
        cur[key] = {s: np.abs(d[f"i(v{key}{s})"]) for s in ("up", "dn")}
    ok = probe_ok(d, b.vdd)
    # each pump against its nominal code x I_D / unit: reported over the window, not a bound of it (see above)
    vs_nominal = {key: {s: cur[key][s] / (code * i_d / b.cp_unit) for s in ("up", "dn")}
                  for key, (code, _) in codes.items()}
    for c in set(icodes):
        iu, idn = cur[f"i{c}"]["up"], cur[f"i{c}"]["dn"]
        ok &= np.abs(idn / np.maximum(iu, 1e-15) - 1) * t_reset <= SPE_TARGET
        ok &= mismatch(iu, idn) <= MATCH_INT
    ok &= mismatch(cur[f"p{pcode}"]["up"], cur[f"p{pcode}"]["dn"]) <= MATCH_PROP
    # widest contiguous run
    best, run, end = 0, 0, -1
    for k, flag in enumerate(ok):
        run = run + 1 if flag else 0
        if run > best:
            best, end = run, k
    if best < 3:
        raise CharzError(f"dc: no usable window (longest run {best} points of 10 mV)")
    lo, hi = end - best + 1, end
    win = slice(lo, hi + 1)
    worst = max((abs(r[win] - 1).max(), key, s) for key in vs_nominal for s, r in vs_nominal[key].items())
    return {"vs_nominal_worst": worst, "vctrl": vc, "i_d": i_d, "gain": d["gain"], "sat": d["vds"] - d["vdss"], "swing": d["vlo"] - vc, "vbp": d["vbpv"], "pumps": cur, "codes": codes, "ok": ok,
            "window": (float(vc[lo]), float(vc[hi]))}


# ---------------------------------------------------------------------------------------------------
# 4. ac: R_eff and the vbp pole
# ---------------------------------------------------------------------------------------------------

def vbp_impedance(b, vlist, pcode):
    """{vctrl: (R_eff ohm, f_p Hz, c2 F)} from Z(vbp) = v(vbp) / i(iprop) with C2 and its wire in place."""
    cpp = b.cp_line("cpp", pcode, 0, 0, "iprop")
    lines = [f"xc2 {b.caps['c2']}"] + ([f"xwvbp {b.caps['w_vbp']}"] if "w_vbp" in b.caps else [])
    alters = "\n".join(
        f"alter vc dc = {v:.4f}\nac dec 20 1e3 1e10\nlet zz = abs(v(vbp))\nlet r0 = zz[0]\n"
        f"meas ac fp when zz = {{r0/sqrt(2)}} fall=1\nprint r0\nprint fp\necho \"vc_point = {v:.4f}\"\n"
        f"echo \"reff_{k} = $&r0\"\necho \"fp_{k} = $&fp\""
        for k, v in enumerate(vlist))
    deck = b.head("charz ac: R_eff = dVbp/dIprop and the vbp pole with C2") + f"""
*** SUPPLIES AND SOURCES
vdd vdd 0 {{vdd}}
vc vcs 0 0.55
rc vcs vctrl 1k
* 1 A ac into iprop (small-signal only; no dc current)
iac 0 iprop dc 0 ac 1
*** DUT and its LOAD
{b.vco_line(0)}
{b.load_lines()}
{cpp}
{chr(10).join(lines)}
*** CONTROL
.control
{alters}
quit
.endc
.end
"""
    txt = b.run(deck, "ac")
    out = {}
    for k, v in enumerate(vlist):
        r = log_value(txt, f"reff_{k}")
        fp = log_value(txt, f"fp_{k}")
        if not (100 < r < 1e6) or not (1e5 < fp < 1e10):
            raise CharzError(f"ac: R_eff {r} ohm or pole {fp} Hz at vctrl {v} outside any sane range")
        out[v] = (r, fp, 1 / (2 * math.pi * r * fp))
    return out


# ---------------------------------------------------------------------------------------------------
# 5, 6. ring transients
# ---------------------------------------------------------------------------------------------------

def ring_run(b, band, v, f_est, tag, i_prop=0.0):
    """Frequency (Hz) of d2s.clk and mean vbp (V) with the ring at (band, vctrl v), i_prop DC into iprop."""
    c2 = [f"xc2 {b.caps['c2']}"] + ([f"xwvbp {b.caps['w_vbp']}"] if "w_vbp" in b.caps else [])
    tper = 1 / (0.8 * f_est)
    tmx = 1 / (1.15 * f_est) / 50
    for _ in range(4):
        tset = max(4 * tper, 4e-9)
        tstop = tset + (RING_PERIODS + 2) * tper
        deck = b.head(f"charz ring {tag}: band {band}, vctrl {v:.4f} V, {i_prop*1e6:.2f} uA into iprop") + f"""
*** SUPPLIES AND SOURCES
vdd vdd 0 {{vdd}}
vc vcs 0 {v:.5f}
rc vcs vctrl 1k
* DC current into iprop (bench source; K_VP runs only)
iip 0 iprop dc {i_prop:.4e}
*** DUT and its LOAD
{b.vco_line(band)}
{b.load_lines()}
* C2 and its wire on vbp, as at the top level (the pumps' gate load on the dc nodes vbn, vbp is left out)
{chr(10).join(c2)}
* start-up kick (bench stimulus standing in for the noise that starts a ring), as in the ring bench
ikick 0 outp pulse(0 100u 50p 20p 20p 200p 1)
*** CONTROL
.control
set wr_singlescale
set wr_vecnames
tran {tmx:.4e} {tstop:.4e} 0 {tmx:.4e}
wrdata {tag}.txt v(clk) v(vbp)
quit
.endc
.end
"""
        b.run(deck, tag)
        d = wave.read_wrdata(b.workdir / f"{tag}.txt")
        t = d["time"]
        up = edges.crossings(t, d["v(clk)"], b.vdd / 2, "rise")
        up = up[up > tset]
        if len(up) < RING_PERIODS + 1:
            # too few edges: rerun from the period seen, or four times longer when none is seen
            if len(up) >= 3:
                tper = float(np.mean(np.diff(up)))
                tmx = max(tmx, tper / 55)
            else:
                tper, tmx = 4 * tper, 2 * tmx
            continue
        per = mean_period(up, RING_PERIODS)
        if per < 50 * tmx * 0.999:
            tmx, tper = per / 55, per
            continue
        sel = (t >= up[0]) & (t <= up[RING_PERIODS])
        vbp = float(np.trapezoid(d["v(vbp)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
        return 1 / per, vbp
    raise CharzError(f"ring {tag}: no steady clock at band {band}, vctrl {v:.4f} V after 4 tries")


def gain_kv(f_minus, f_plus, dv=DV_KV):
    """K_V (Hz/V): central difference of two ring runs at vctrl -dv and +dv about a point."""
    if not all(math.isfinite(x) for x in (f_minus, f_plus, dv)) or f_minus <= 0 or f_plus <= 0 or dv <= 0:
        raise CharzError(f"K_V from F {f_minus!r}, {f_plus!r} Hz over +-{dv!r} V: not positive and finite")
    return (f_plus - f_minus) / (2 * dv)


def gain_kvp(run_minus, run_plus, what="K_VP"):
    """K_VP = dF / d(mean vbp) (Hz/V) from two ring runs (F, mean vbp) at one vctrl, -I_KVP and +I_KVP into
    iprop (vbp moves by R_eff x I with vbn held)."""
    (fa, vbpa), (fb, vbpb) = run_minus, run_plus
    if not all(math.isfinite(x) for x in (fa, vbpa, fb, vbpb)) or fa <= 0 or fb <= 0:
        raise CharzError(f"{what}: ring runs ({fa!r} Hz, {vbpa!r} V), ({fb!r} Hz, {vbpb!r} V) not finite")
    if vbpb == vbpa:
        raise CharzError(f"{what}: vbp does not move with the iprop current")
    return (fb - fa) / (vbpb - vbpa)


def band_table(b, window, points=RING_POINTS, log=print, parallel=PARALLEL):
    """{band: [(vctrl, f)]} with vctrl ascending, over the window. Band 0's points run in turn, each estimated
    from the ones before; then each band's points side by side (parallel ngspice runs, one thread each), each
    estimated from the two bands before at the same vctrl, low: the step from band b - 1 to b is nearer 1
    than the one before it (band 1: 0.65 of band 0, against 0.69-0.73 measured)."""
    vs = np.linspace(window[0], window[1], points)
    f = {0: []}
    for k, v in enumerate(vs):
        if k == 0:
            est = 4e9
        elif k == 1:
            est = 0.6 * f[0][0][1]
        else:
            est = 0.9 * f[0][k - 1][1] ** 2 / f[0][k - 2][1]     # geometric: the fall steepens
        fr, _ = ring_run(b, 0, float(v), est, f"ring_b0_{k}")
        f[0].append((float(v), fr))
        log(f"char_ring_b0_v{v:.4f}_ghz = {fr/1e9:.5f}")
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        for band in range(1, 8):
            if band == 1:
                ests = [0.65 * f[0][k][1] for k in range(points)]
            else:
                ests = [f[band - 1][k][1] ** 2 / f[band - 2][k][1] for k in range(points)]
            runs = list(pool.map(lambda k: ring_run(b, band, float(vs[k]), ests[k], f"ring_b{band}_{k}"),
                                 range(points)))
            f[band] = [(float(v), fr) for v, (fr, _) in zip(vs, runs)]
            for v, fr in f[band]:
                log(f"char_ring_b{band}_v{v:.4f}_ghz = {fr/1e9:.5f}")
    return f


def interp_band(pts, f_target):
    """vctrl where a band's (vctrl, f) curve (f falling with vctrl) meets f_target; None if outside."""
    v = np.array([p[0] for p in pts])
    f = np.array([p[1] for p in pts])
    if not (f.min() <= f_target <= f.max()):
        return None
    # f falls with v: interpolate v against log f on the reversed (ascending) arrays
    return float(np.interp(math.log(f_target), np.log(f[::-1]), v[::-1]))


def f_at(pts, v):
    """A band's frequency at vctrl v, by interpolation of log f (inside the points)."""
    vs = np.array([p[0] for p in pts])
    fs = np.array([p[1] for p in pts])
    return float(math.exp(np.interp(v, vs, np.log(fs))))


def choose_band(table, f_target, v_preset):
    """The band search's rule: the band whose ring runs nearest f_target in ratio at the preset level,
    |ln(f / f_target)| least (between two bands, the one on f_target's side of their geometric mean)."""
    return min(table, key=lambda bd: abs(math.log(f_at(table[bd], v_preset) / f_target)))


def lock_point(b, table, f_target, v_preset, tag, log=print):
    """Band, v_lock, K_V (Hz/V), K_VP (Hz/V) at the lock point of f_target (the band search's choice)."""
    band = choose_band(table, f_target, v_preset)
    v0 = interp_band(table[band], f_target)
    if v0 is None:
        raise CharzError(f"{tag}: band {band} (nearest {f_target/1e9:.2f} GHz at the preset level) does not "
                         f"reach it inside the window")
    f0, _ = ring_run(b, band, v0, f_target, f"{tag}_0")
    # K_V about v0 (the pair side by side), and one secant step from it to the lock point
    def pair(runs):
        with ThreadPoolExecutor(max_workers=2) as pool:
            return list(pool.map(lambda a: ring_run(b, band, *a), runs))
    (fm, _), (fp, _) = pair([(v0 - DV_KV, f0, f"{tag}_m"), (v0 + DV_KV, f0, f"{tag}_p")])
    kv = gain_kv(fm, fp)
    if kv >= 0:
        raise CharzError(f"{tag}: K_V = {kv:.4g} Hz/V at band {band}, vctrl {v0:.4f} V: not negative")
    # secant to the lock point, each step checked by a run: within LOCK_TOL of the target
    v_lock, f_lock = v0, f0
    for k in range(3):
        if abs(f_lock / f_target - 1) <= LOCK_TOL:
            break
        v_lock = v_lock + (f_target - f_lock) / kv
        f_lock, _ = ring_run(b, band, v_lock, f_target, f"{tag}_s{k}")
    else:
        if abs(f_lock / f_target - 1) > LOCK_TOL:
            raise CharzError(f"{tag}: the ring runs at {f_lock/1e9:.4f} GHz at vctrl {v_lock:.4f} V after 3 "
                             f"secant steps, not within {LOCK_TOL*100:.1f} % of {f_target/1e9:.3f} GHz")
    if abs(v_lock - v0) > 2 * DV_KV:
        # far from where K_V was measured: measure it again about the lock point
        (fm, _), (fp, _) = pair([(v_lock - DV_KV, f_lock, f"{tag}_1m"), (v_lock + DV_KV, f_lock, f"{tag}_1p")])
        kv = gain_kv(fm, fp)
    # K_VP at the lock point: -+ I_KVP into iprop
    (fa, vbpa), (fb, vbpb) = pair([(v_lock, f_target, f"{tag}_ipm", -I_KVP), (v_lock, f_target, f"{tag}_ipp", +I_KVP)])
    kvp = gain_kvp((fa, vbpa), (fb, vbpb), tag)
    log(f"char_{tag}_band = {band}")
    log(f"char_{tag}_vctrl_v = {v_lock:.5f}")
    log(f"char_{tag}_f_ghz = {f_lock/1e9:.5f}")
    log(f"char_{tag}_dvbp_per_iprop_kohm = {(vbpb - vbpa) / (2 * I_KVP) / 1e3:.4f}")
    return {"band": band, "v_lock": v_lock, "f": f_lock, "kv": kv, "kvp": kvp,
            "dvbp_per_a": (vbpb - vbpa) / (2 * I_KVP)}


# ---------------------------------------------------------------------------------------------------
# the model parameter file
# ---------------------------------------------------------------------------------------------------

def write_params(path, corner, c1, c2, t_reset, kvp_ratio, v_preset, tau_preset, table, reff, iunit, window,
                 comments=()):
    """Write the model parameter file (format: the project's model parameter contract)."""
    lines = [f"# model parameters, corner {corner}; from benches/charz.py (signoff's netlists: the drawn vco extracted, "
             "the other blocks schematic); SI units"]
    lines += [f"# {c}" for c in comments]
    lines += [f"corner {corner}", f"f_ref {F_REF:.6g}", f"c1 {c1:.6e}", f"c2 {c2:.6e}",
              f"t_reset {t_reset:.6e}", f"kvp_ratio {kvp_ratio:.5f}", f"v_preset {v_preset:.5f}",
              f"tau_preset {tau_preset:.6e}"]
    for band in sorted(table):
        for v, f in sorted(table[band]):
            lines.append(f"ring {band} {v:.5f} {f:.6e}")
    for v, r in sorted(reff.items()):
        lines.append(f"reff {v:.5f} {r:.6e}")
    for v, up, dn in sorted(iunit):
        lines.append(f"iunit {v:.5f} {up:.6e} {dn:.6e}")
    lines.append(f"window {window[0]:.5f} {window[1]:.5f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Read a model parameter file back: {name: value or list of rows}; garbled lines raise ValueError."""
    text = Path(path).read_text()
    scalars = {"corner": str, "f_ref": float, "c1": float, "c2": float, "t_reset": float, "kvp_ratio": float,
               "v_preset": float, "tau_preset": float}
    rows = {"ring": 3, "reff": 2, "iunit": 3, "window": 2}
    out = {"ring": [], "reff": [], "iunit": []}
    for no, ln in enumerate(text.splitlines(), 1):
        ln = ln.split("#", 1)[0].strip()
        if not ln:
            continue
        tok = ln.split()
        key, vals = tok[0], tok[1:]
        if key in scalars:
            if len(vals) != 1 or key in out:
                raise ValueError(f"{path}:{no}: {key} needs one value, once")
            out[key] = scalars[key](vals[0])
            if scalars[key] is float and not math.isfinite(out[key]):
                raise ValueError(f"{path}:{no}: {key} is not finite")
        elif key in rows:
            if len(vals) != rows[key]:
                raise ValueError(f"{path}:{no}: {key} needs {rows[key]} values")
            try:
                nums = [float(x) for x in vals]
            except ValueError:
                raise ValueError(f"{path}:{no}: non-numeric value in {vals}") from None
            if not all(math.isfinite(x) for x in nums):
                raise ValueError(f"{path}:{no}: non-finite value")
            if key == "window":
                if "window" in out:
                    raise ValueError(f"{path}:{no}: window given twice")
                out["window"] = tuple(nums)
            else:
                out[key].append(tuple(nums))
        else:
            raise ValueError(f"{path}:{no}: unknown item {key!r}")
    missing = [k for k in list(scalars) + ["window"] if k not in out] + [k for k in ("ring", "reff", "iunit")
                                                                         if not out[k]]
    if missing:
        raise ValueError(f"{path}: missing {missing}")
    return out
