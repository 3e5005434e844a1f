#!/usr/bin/env python3
"""Bench `loop`: the all-transistor PLL at one corner locks from a preset band and control voltage, N = 20,
with a 1 ns reference phase error set through div_rst_n (rows lock_tt, lock_corners, spur, power,
model_agree).

Run by `signoff sim signoff/pll.toml loop --corner tt` (or `signoff run`), which sets SIGNOFF_HEADER
(models, corner, temperature, {vdd}), SIGNOFF_NETLIST (every leaf cell's schematic netlist) and SIGNOFF_DIR
(this run's folder). The levels above (spice/pll.spice, and spice/vco.spice when signoff's netlist has no vco:
the drawn vco, extracted, comes in that netlist) are included from the project.

Steps (every analog block and the divider as transistors; no logic acts during the run: band, pump codes
and M are held at what the logic would set):
  1. preset band: benches/charz.py's preset run gives the preset level of vctrl at this corner; the band is
     the one whose ring runs nearest N f_ref there, as the band search chooses (ring runs of the vco with its
     d2s and /2 load, stepping one band at a time until N f_ref is bracketed). The integral code is the
     logic's pump-code table entry for (M, band), the proportional code the band's (pll_ctrl's PCODE_B0 in
     band 0, PCODE in bands 1..7).
  2. characterisation for the model, in a second thread beside step 3: the PFD's reset pulse, the pump
     currents and window (dc), the band's tuning curve, R_eff and the vbp pole (ac), K_V and K_VP at the lock
     point; written as the model parameter file (benches/charz.py).
  3. preset voltage: open-loop runs of the whole transistor deck (pfd_en low; the first two side by side) find
     the vctrl at which the ring runs at N f_ref, by the secant, until the estimate moves less than
     PRESET_TOL_V (0.2 mV, R-4); the last of them also gives the delay from div_rst_n's release to the first
     fb edge, so that the long run's first fb edge lands 1 ns after its reference edge. Its points join the
     model's band table.
  4. the model's run from the same start (model/pll_model.sv in Icarus, model/run_model.py): its own lock
     verdict (pllmeas.lock.judge) bounds the settling run: at most RUN_MARGIN (1.3) times its time to that
     verdict (R-4), and at least to its lock time, so that the comparison holds the model's whole settling.
  5. lock: the closed loop from that start (the split's settling run), paused every SETTLE_CHUNK_CYCLES
     reference cycles from the model's lock time on and ended at the first pause where its own lock verdict
     holds and held at the pause before (PausedRun, settle_until_verdict); edges and lock by pllmeas; the model's edge errors against the
     run's over the cycles both hold (the whole settling run) give model_error_pct.
  6. beside 4 and 5: the two runs of ten reference cycles on transistors alone, started in lock: count and
     correction sign; spur and power (by block too) from the lag run by pllmeas.
A simulation that fails, a figure that can't be measured or a run that does not reach lock ends the bench with
a clear message and a non-zero exit, and prints no figure for it.
"""
import importlib.util
import math
import os
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import numpy as np  # noqa: E402

import charz  # noqa: E402
from model import run_model  # noqa: E402
from pllmeas import edges, lock, power, spur, wave  # noqa: E402
from pllmeas.netlist import count_devices  # noqa: E402

# ---- loop settings of this bench (the plan's N = 20 lock) ----
F_REF = 50e6           # reference, Hz
M = 10                 # counter ratio; N = 2 M
N = 2 * M
BAND_START = 2         # first band tried at the preset level (0 fastest .. 7 slowest)
PHASE_ERR = 1e-9       # first fb edge this long after its reference edge (fb lags: the loop must speed up)
T_EDGE = 100e-9        # nominal reference edge that starts the phase error (moved onto the first fb edge)
T_MODEL = 8e-6         # the model's run from the start, long enough to reach its own verdict
RUN_MARGIN = 1.3       # the settling run may last this many times the model's time to its verdict
SETTLE_CHUNK_CYCLES = 2  # the settling run pauses for the lock verdict every this many reference cycles
SETTLE_HOLD_PAUSES = 2   # the verdict must hold at this many successive pauses (reached, and held two cycles on)
PAUSE_TOL_S = 1e-15    # a paused record reaches its pause within this (ngspice's time point at the pause itself)
V_STEP = 0.01          # second characterisation point, towards the target, V
T_CHAR = 50e-9         # length of a characterisation run of the whole deck
PRESET_TOL_V = 0.2e-3  # the preset voltage is set from the tuning curve within this
LOCK_CYCLES = 20       # reference cycles of the lock verdict's window (pllmeas.lock.judge's n_last)
INLOCK_ERR = 100e-12   # the runs started in lock: the first fb edge this much after (and before) its reference
INLOCK_CYCLES = 10     # reference cycles of each run started in lock (the specification's split)
INLOCK_SPUR_CYCLES = 8 # spur and power over the last 8 of them (pllmeas.spur needs >= 8 reference periods)
TIMEOUT_S = 30 * 60    # one ngspice run may not pass this


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run this bench through `signoff sim signoff/pll.toml loop`")
    return v


def deck(header, netlist, vdd, v0, t_rel, t_en, t_stop, tag, band, icode, t_edge=T_EDGE, settle=None,
         metered=None, paused=False):
    """The whole transistor deck with its bench around it; with settle (the split's settling run), the level
    above from settle_subckt() in place of pll: behavioural ring and dividers, every other block transistors;
    with metered (the lag run started in lock), metered_subckt()'s pll_metered in place of pll, each block's
    supply pin fed from vdd through its own 0 V meter. With paused, the control block sets up and saves only:
    the transient to t_stop is driven through ngspice's pipe by PausedRun."""
    bits = lambda value, n: [(value >> k) & 1 for k in reversed(range(n))]
    static = []
    pcode = pcode_of(band)
    for prefix, value, n in (("band", band, 3), ("icode", icode, 6), ("pcode", pcode, 6), ("m", M, 4)):
        for k, b in zip(reversed(range(n)), bits(value, n)):
            static.append(f"r_{prefix}{k} {prefix}{k} {'vddb' if b else '0'} 1k")
    static = "\n".join(static)
    half = 0.5 / F_REF
    meters = ""
    if settle is None:
        save = "v(ref) v(fb) v(clk_out) v(xpll.vctrl) v(xpll.vbp) i(vdd)"
        top = f".include {ROOT}/spice/pll.spice"
        supply, name = "vdd", "pll"
        if metered is not None:
            save += "".join(f" i(vm_{b})" for b in POWER_BLOCKS.values())
            top, supply, name = metered, " ".join(f"vdd_{b}" for b in POWER_BLOCKS.values()), "pll_metered"
            meters = ("* power by block: 0 V ammeters in the supply only (bench instrumentation), + on the block's\n"
                      "* side: the supply's sign, negative while the block draws\n" + meter_sources() + "\n")
        dut = (f"xpll ref clk_out fb {supply} 0 band2 band1 band0 icode5 icode4 icode3 icode2 icode1 icode0 pcode5 pcode4 pcode3\n"
               f"+ pcode2 pcode1 pcode0 m3 m2 m1 m0 preset_n pfd_en div_rst_n {name}\n"
               "* clk_out load: 100 fF of cap_cmim (8.2 um square), the clock tree's input\n"
               "xcload clk_out 0 cap_cmim w=8.2u l=8.2u")
        kick = ("* a 100 uA, 200 ps charge kick into the ring's output at 50 ps (bench stimulus, not IP) stands in for\n"
                "* the noise that starts a ring in silicon, the same in every run\n"
                "ikick 0 xpll.outp pulse(0 100u 50p 20p 20p 200p 1)")
        step = "20p"
    else:
        save = "v(ref) v(fb) v(xpll.vctrl) v(xpll.vbp) i(vdd)"
        top = settle
        dut = ("xpll ref fb vdd 0 band2 band1 band0 icode5 icode4 icode3 icode2 icode1 icode0 pcode5 pcode4 pcode3\n"
               "+ pcode2 pcode1 pcode0 m3 m2 m1 m0 preset_n pfd_en div_rst_n pll_settle")
        kick = ("* the behavioural ring's phase starts at zero (x = sin 0, y = cos 0)\n"
                ".ic v(xpll.osx)=0 v(xpll.osy)=1")
        step = "20p"   # at 50p the edges read +-3-5 ps a cycle of numerical noise (last 20 steps: 5.4 ps at tt), at 20p 0.7 ps
    if paused:
        run = (f"* tran {step} {t_stop:.6e}, paused and resumed through ngspice's pipe (benches/loop.py, PausedRun)")
    else:
        run = f"tran {step} {t_stop:.6e}\nwrdata {tag}.txt {save}\nprint length(time)\nquit"
    return f"""* bench loop ({tag}): all-transistor PLL, N = {N}, band {band}, icode {icode}, pcode {pcode}
* ---- OPTIONS ----
.include {header}
.include {netlist}
{charz.vco_include(Path(netlist).read_text())}{top}
.option method=trap
* ---- PARAMETERS ----
* preset control voltage {v0:.5f} V; div_rst_n released at {t_rel*1e9:.4f} ns; pfd_en at {t_en*1e9:.3f} ns;
* the reference's source edge at {t_edge*1e9:.4f} ns starts the phase error
* ---- SUPPLIES AND SOURCES ----
* vdd feeds the IP alone (its current is the power row); vddb feeds the bench's drivers.
vdd vdd 0 {{vdd}}
{meters}vddb vddb 0 {{vdd}}
* reference: 100 ps edges into a kit buffer, which drives the PFD (real source impedance and edges)
vrefs refs 0 pulse(0 {{vdd}} {t_edge % (2 * half):.9e} 100p 100p {half - 100e-12:.6e} {2 * half:.6e})
xrefbuf ref refs vddb 0 sg13g2_buf_2
* div_rst_n and pfd_en: steps with 100 ps edges through kit buffers
vrsts rsts 0 pwl(0 0 {t_rel:.9e} 0 {t_rel + 100e-12:.9e} {{vdd}})
xrstbuf div_rst_n rsts vddb 0 sg13g2_buf_2
vens ens 0 pwl(0 0 {t_en:.9e} 0 {t_en + 100e-12:.9e} {{vdd}})
xenbuf pfd_en ens vddb 0 sg13g2_buf_2
* preset off for the whole run: the preset voltage is the initial condition on C1 (vctrl)
r_preset preset_n vddb 1k
{static}
* ---- DUT and its LOAD ----
{dut}
* start: C1 at the preset control voltage (initial condition)
.ic v(xpll.vctrl)={v0:.5f}
{kick}
* ---- MEASURES ----
* done in Python from wrdata (pllmeas): edges, lock, spur, power
* ---- CONTROL ----
.control
set wr_singlescale
set wr_vecnames
* enough digits that the sub-femtosecond steps ngspice takes at a breakpoint print as distinct times
set numdgt=16
save {save}
{run}
.endc
.end
"""


SETTLE_DROP = ("xvco", "xd2s", "xdiv2", "xcnt", "xw_clk", "xw_q2")


def settle_subckt(pll_text, vdd, band, table, kvp_ratio, off0):
    """The split's settling run (the specification's allowance where the whole transistor run passes 30
    minutes a corner): spice/pll.spice's `pll` with its ring and dividers (vco, d2s, /2, counter) replaced by a
    behavioural ring and divider fitted at this corner, every other block (PFD, both pumps, replica bias,
    preset, C1, C2, wire loads) as transistors and kit passives, as drawn.

    The behavioural ring: fb runs at F(v_eff) / N, F the band's tuning curve measured at this corner (table:
    [(vctrl, Hz)]), v_eff = vctrl + kvp_ratio (vbp - vctrl - off0), so that dF/dvbp = K_VP and, with vbp at
    its DC level vctrl + off0, F(vctrl). The replica bias stays a transistor cell; the ring's tail and load
    gates on vbn and vbp are three delay_cells held static, with the vco's wire loads on vbn and vbp.
    """
    lines, body, inside = [], [], False
    for ln in pll_text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and tok[1] == "pll":
            inside = True
            ports = [t for t in tok[2:] if t != "clk_out"]
            body.append(".subckt pll_settle " + " ".join(ports))
            continue
        if not inside:
            continue
        if tok[0].lower() == ".ends":
            break
        if tok[0].startswith("*") or tok[0].lower() in SETTLE_DROP:
            continue
        body.append(ln)
    if len(body) < 5:
        raise BenchError("spice/pll.spice: no subckt pll to build the settling run from")
    pwl = ", ".join(f"{v:.5f}, {f / N:.6e}" for v, f in sorted(table))
    body += [
        "* ---- split: behavioural ring and divider, fitted at this corner (not IP; the settling run only) ----",
        "xbias vctrl iprop vbn vbp vdd vss bias",
        "xld1 vdd vctrl vbn vbp ld1p ld1n vdd vss delay_cell",
        "xld2 vdd vctrl vbn vbp ld2p ld2n vdd vss delay_cell",
        "xld3 vdd vctrl vbn vbp ld3p ld3n vdd vss delay_cell",
        "xwbn vbn vss cparasitic C=22f",
        "xwbp vbp vss cparasitic C=22f",
        f"bveff veff vss v = v(vctrl) + {kvp_ratio:.5f} * (v(vbp) - v(vctrl) - {off0:.5f})",
        "* the divided ring's phase phi as a quadrature pair x = sin(phi), y = cos(phi) on two 1 pF nodes,",
        "* dphi/dt = 2 pi F(v_eff) / N integrated at every time step (a proportional pulse of ~0.2 ns moves it as",
        "* it moves the ring: a 0.25 ns, 10 MHz pulse moved it 47.9 ps against 50 ps; the frequency reads 20 ppm",
        "* high at the 50 ps step, docs/design-notes.md); fb rises where x crosses zero upwards",
        f"bw_ring wring vss v = 6.283185307 * pwl(v(veff), {pwl})",
        "cosx osx vss 1p",
        "cosy osy vss 1p",
        "bosx vss osx i = 1e-12 * v(wring) * v(osy)",
        "bosy vss osy i = -1e-12 * v(wring) * v(osx)",
        f"bfbo fbo vss v = {vdd / 2:.4f} * (1 + tanh(20 * v(osx)))",
        "rfbo fbo fbs 1k",
        "* the counter's output cell stands where the counter was",
        "xfbbuf fb fbs vdd vss sg13g2_buf_2",
        "xw_fbs fbs vss cparasitic C=2f",
        ".ends pll_settle"]
    return "\n".join(body)


# Power by block in the lag run started in lock: each top-level block's supply pin on a port of its own, fed
# from the bench's vdd through a 0 V source used only as an ammeter. Chosen over ngspice's `.probe p(xpll.x..)`:
# that sums v * i over every pin of an instance (a block's figure would hold the power it passes on through its
# signal pins), and it is ignored for a nested instance, so the pll body would have to sit at the deck's top
# level with every node the bench reads renamed. The meters read the supply current alone, the quantity of
# power_mw, and add up to i(vdd) by KCL when every block on vdd is metered once: the sum check tests that.
# The vco is one block: in this bench it is the drawn vco's extraction, flat, with one vdd net for its bias,
# ring and bank, so no meter can split it without editing the extraction. With the vco's meter the run's t = 0
# point is found by source stepping, not gmin stepping: the same point (docs/notes/power.md).
POWER_BLOCKS = {"xpfd": "pfd", "xcpi": "cp_int", "xcpp": "cp_prop", "xvco": "vco", "xd2s": "d2s",
                "xdiv2": "div2", "xcnt": "counter", "xpre": "preset"}
POWER_SUM_TOL = 0.02   # the blocks' sum against power_mw (same run, same window)


def metered_subckt(pll_text):
    """spice/pll.spice's `pll` as `pll_metered`: the port vdd replaced by one port a block (vdd_pfd ..
    vdd_preset, POWER_BLOCKS' order), each instance of POWER_BLOCKS with its vdd pin on its own port, every other
    line as written. Raises BenchError when there is no pll, a block is missing, repeated or has no vdd pin,
    or any other element sits on vdd (it would go unmetered)."""
    groups = []                                 # [joined logical line, its physical lines]
    for ln in pll_text.splitlines():
        if ln.startswith("+") and groups:
            groups[-1][0] += " " + ln[1:]
            groups[-1][1].append(ln)
        else:
            groups.append([ln, [ln]])
    body, seen, inside = [], set(), False
    for joined, phys in groups:
        tok = joined.split()
        if not inside:
            if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == "pll":
                ports = tok[2:]
                if [t.lower() for t in ports].count("vdd") != 1:
                    raise BenchError("spice/pll.spice: subckt pll has no single port vdd")
                ports = [" ".join(f"vdd_{b}" for b in POWER_BLOCKS.values()) if t.lower() == "vdd" else t
                         for t in ports]
                body.append(".subckt pll_metered " + " ".join(ports))
                inside = True
            continue
        if tok and tok[0].lower() == ".ends":
            body.append(".ends pll_metered")
            break
        if not tok or tok[0].startswith("*") or tok[0].startswith("."):
            body += phys
            continue
        name = tok[0].lower()
        nodes = [k for k, t in enumerate(tok) if k > 0 and "=" not in t]
        if name in POWER_BLOCKS:
            if name in seen:
                raise BenchError(f"spice/pll.spice: instance {tok[0]} appears twice in pll")
            pins = nodes[:-1]                   # the last is the subckt's name
            if not any(tok[k].lower() == "vdd" for k in pins):
                raise BenchError(f"spice/pll.spice: instance {tok[0]} has no vdd pin to meter")
            for k in pins:
                if tok[k].lower() == "vdd":
                    tok[k] = f"vdd_{POWER_BLOCKS[name]}"
            seen.add(name)
            body.append(" ".join(tok))
        elif any(tok[k].lower() == "vdd" for k in nodes):
            raise BenchError(f"spice/pll.spice: {tok[0]} is on vdd but is not a metered block")
        else:
            body += phys
    else:
        raise BenchError("spice/pll.spice: no subckt pll (or no .ends) to meter")
    missing = [k for k in POWER_BLOCKS if k not in seen]
    if missing:
        raise BenchError(f"spice/pll.spice: pll has no instance {', '.join(missing)} to meter")
    return "\n".join(body)


def meter_sources():
    """The bench's 0 V meters, one a block of POWER_BLOCKS: vm_BLOCK from the block's port vdd_BLOCK to vdd."""
    return "\n".join(f"vm_{b} vdd_{b} vdd 0" for b in POWER_BLOCKS.values())


def block_power_figures(data, vdd, t0, t1, p_total):
    """{block: mean supply power in W} over [t0, t1] from the meters' currents i(vm_BLOCK), every block of
    POWER_BLOCKS, their sum checked against the supply's p_total within POWER_SUM_TOL (BenchError if not: the
    split is wrong)."""
    names = list(POWER_BLOCKS.values())
    lost = [b for b in names if f"i(vm_{b})" not in data]
    if lost:
        raise BenchError(f"the lag run wrote no meter current for {', '.join(lost)}")
    try:
        p = power.block_powers_w(data["time"], {b: data[f"i(vm_{b})"] for b in names}, vdd, t0, t1)
        power.split_sum_w(p_total, p, POWER_SUM_TOL)
    except ValueError as e:
        raise BenchError(f"power by block: {e}")
    return p


def side_by_side(fn, arg_sets, what):
    """fn(*args) for each of arg_sets in threads of its own, all joined; the first exception of any ends the
    bench as BenchError naming what ran."""
    errs = []

    def one(args):
        try:
            fn(*args)
        except Exception as e:          # reported below: the bench fails
            errs.append(e)
    ths = [threading.Thread(target=one, args=(a,)) for a in arg_sets]
    for x in ths:
        x.start()
    for x in ths:
        x.join()
    if errs:
        raise BenchError(f"{what} failed: {errs[0]}")


def run_ngspice(text, tag, workdir):
    path = workdir / f"{tag}.sp"
    path.write_text(text)
    log = workdir / f"{tag}.log"
    t0 = time.time()
    try:
        with open(log, "w") as fh:
            r = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, stdout=fh, stderr=subprocess.STDOUT,
                               timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice run {tag} passed {TIMEOUT_S} s; see {log}")
    wall = time.time() - t0
    text_log = log.read_text(errors="replace")
    if r.returncode != 0 or "fatal" in text_log.lower() or "timestep too small" in text_log.lower():
        raise BenchError(f"ngspice run {tag} failed (exit {r.returncode}); see {log}")
    steps = None
    for line in text_log.splitlines():
        if line.strip().startswith("length(time)"):
            steps = int(float(line.split("=")[1]))
    if steps is None:
        raise BenchError(f"ngspice run {tag} printed no step count; see {log}")
    data = wave.read_wrdata(workdir / f"{tag}.txt")
    return data, steps, wall


class PausedRun:
    """One ngspice transient driven through its pipe (`ngspice -p`): the deck's control block sets up and saves,
    then `tran` runs to t_stop and pauses at each time asked for (`stop when time > t`, which also puts a time
    point at t), writes the record so far (chunk_vectors) and resumes. finish() writes final_vectors and
    returns the record, its time steps and the wall seconds. Every line ngspice prints goes to TAG.log. A run
    that dies, prints an error, passes TIMEOUT_S, or writes a record that does not reach the pause or that
    shrinks raises BenchError."""

    def __init__(self, text, tag, workdir, t_step, t_stop, chunk_vectors, final_vectors):
        self.tag, self.workdir, self.t_step, self.t_stop = tag, Path(workdir), t_step, t_stop
        self.chunk_vectors, self.final_vectors = chunk_vectors, final_vectors
        path = self.workdir / f"{tag}.sp"
        path.write_text(text)
        self.log_path = self.workdir / f"{tag}.log"
        self.log = open(self.log_path, "w")
        self.t0 = time.time()
        try:
            self.proc = subprocess.Popen(["ngspice", "-p", str(path)], cwd=self.workdir, stdin=subprocess.PIPE,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise BenchError("ngspice is not installed")
        self.timer = threading.Timer(TIMEOUT_S, self.proc.kill)
        self.timer.daemon = True
        self.timer.start()
        self.started, self.stop_no, self.n_points, self.chunks, self.marks = False, None, 0, 0, 0
        self.cpu_s = None

    def _fail(self, why):
        self.close()
        raise BenchError(f"ngspice run {self.tag} {why}; see {self.log_path}")

    def _do(self, *cmds):
        """Send the commands and an echo of a fresh mark; the lines ngspice printed up to the mark."""
        self.marks += 1
        mark = f"@@{self.tag}_{self.marks}"
        try:
            self.proc.stdin.write("\n".join(cmds + (f"echo {mark}",)) + "\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            self._fail("ended before its commands were sent")
        lines = []
        while True:
            ln = self.proc.stdout.readline()
            if not ln:
                self._fail(f"ended (exit {self.proc.poll()}, or passed {TIMEOUT_S} s) before {mark}")
            self.log.write(ln)
            if ln.strip() == mark:
                break
            lines.append(ln)
        low = "".join(lines).lower()
        for bad in ("fatal", "timestep too small", "simulation(s) aborted", "error"):
            if bad in low:
                self._fail(f"printed '{bad}'")
        return lines

    def advance(self, t_pause):
        """Run on to the first time step past t_pause (to t_stop when t_pause >= t_stop); the chunk's record
        (chunk_vectors) as read_chunk gives it."""
        last = t_pause >= self.t_stop
        cmds = [] if last else [f"stop when time > {t_pause:.16e}"]
        if self.started:
            cmds = [f"delete {self.stop_no}"] + cmds + ["resume"]
        else:
            cmds = cmds + [f"tran {self.t_step} {self.t_stop:.16e}"]
            self.started = True
        self.chunks += 1
        out = f"{self.tag}_chunk.txt"
        lines = self._do(*cmds, f"wrdata {out} {self.chunk_vectors}")
        if not last:
            met = [ln.split(":")[0].strip() for ln in lines if "condition met" in ln]
            if len(met) != 1 or not met[0].isdigit():
                self._fail(f"did not pause at {t_pause:.6e} s")
            self.stop_no = int(met[0])
        data = read_chunk(self.workdir / out, min(t_pause, self.t_stop), self.n_points)
        self.n_points = data["time"].size
        return data

    def finish(self):
        """The whole record (final_vectors), its time steps, the wall seconds; ngspice quits."""
        lines = self._do(f"wrdata {self.tag}.txt {self.final_vectors}", "print length(time)")
        steps = [ln for ln in lines if ln.strip().startswith("length(time)")]
        if len(steps) != 1:
            self._fail("printed no step count")
        steps = int(float(steps[0].split("=")[1]))
        self.cpu_s = cpu_seconds(self.proc.pid)
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            pass
        rest = self.proc.communicate(timeout=60)[0]
        self.log.write(rest or "")
        self.close()
        data = read_chunk(self.workdir / f"{self.tag}.txt", 0.0, self.n_points)
        if data["time"].size != self.n_points:
            raise BenchError(f"ngspice run {self.tag}: the whole record has {data['time'].size} points, its "
                             f"last chunk {self.n_points}")
        return data, steps, time.time() - self.t0

    def close(self):
        self.timer.cancel()
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()
        self.log.close()


def cpu_seconds(pid):
    """CPU seconds (user + system) a live process has used so far, from /proc (None where it can't be read)."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return None


def read_chunk(path, t_pause, n_before):
    """A paused run's record so far (wrdata columns): it must read (pllmeas.wave), reach t_pause (within
    PAUSE_TOL_S: the pause time as ngspice parsed it) and hold at least the n_before points of the record
    before it; BenchError otherwise."""
    try:
        data = wave.read_wrdata(path)
    except wave.WaveError as e:
        raise BenchError(f"a chunk of the settling run does not read: {e}")
    t = data["time"]
    if t[-1] < t_pause - PAUSE_TOL_S:
        raise BenchError(f"{path}: the record ends at {t[-1]:.6e} s, before the pause at {t_pause:.6e} s")
    if t.size < n_before:
        raise BenchError(f"{path}: {t.size} points, fewer than the {n_before} of the chunk before")
    return data


def pause_times(t_src_rise, t_from, t_cap, every=SETTLE_CHUNK_CYCLES, f_ref=F_REF):
    """Where the settling run pauses for the lock verdict: the reference source's falling edges (t_src_rise +
    (k + 1/2) / f_ref, half a cycle from the rising edges the verdict pairs), every `every` reference cycles
    from the first at or after t_from, before t_cap; then t_cap, the run's end."""
    ok = all(isinstance(x, (int, float, np.floating)) and math.isfinite(x) for x in (t_src_rise, t_from, t_cap))
    if not (ok and t_cap > t_from and int(every) == every >= 1 and f_ref > 0):
        raise ValueError(f"pauses from {t_from!r} to {t_cap!r} s every {every!r} cycles")
    t_fall = t_src_rise + 0.5 / f_ref
    k = math.ceil((t_from - t_fall) * f_ref - 1e-9)
    out = []
    while True:
        tp = t_fall + k / f_ref
        if tp >= t_cap:
            break
        out.append(tp)
        k += int(every)
    return out + [t_cap]


def settle_verdict(data, vdd, t_ref0):
    """The lock verdict of the settling run's record so far: (pllmeas.lock.judge's result, ref edge times, edge
    errors), the record from the reference edge t_ref0 of the step; None while the record holds fewer than
    LOCK_CYCLES paired cycles."""
    t = data["time"]
    ref_up = edges.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb_up = edges.crossings(t, data["v(fb)"], vdd / 2, "rise")
    ref_up, fb_up = ref_up[ref_up > t_ref0 - 1e-9], fb_up[fb_up > t_ref0 - 5e-9]
    if ref_up.size < LOCK_CYCLES + 1 or fb_up.size < 2:
        return None
    t_r, err = lock.edge_errors(ref_up, fb_up)
    if t_r.size < LOCK_CYCLES + 1:
        return None
    return lock.judge(t_r, err, fb_up, 1 / F_REF, n_last=LOCK_CYCLES, t_start=t_ref0), t_r, err


def settle_until_verdict(run, pauses, vdd, t_ref0, t_min, log=print, hold=SETTLE_HOLD_PAUSES):
    """Drive a PausedRun through pauses (pause_times) and end it at the first pause at or after t_min where
    the record's verdict (settle_verdict) is locked and was locked at the hold - 1 pauses before it too (the
    loop reaches lock and holds it), or at the last pause (the run's end). Returns (the whole record, time
    steps, wall seconds, pauses run)."""
    if not pauses or any(b <= a for a, b in zip(pauses, pauses[1:])):
        raise ValueError(f"pauses must be a rising list, not {pauses!r}")
    if int(hold) != hold or hold < 1:
        raise ValueError(f"hold must be a whole number of pauses >= 1, not {hold!r}")
    held = 0
    try:
        for k, tp in enumerate(pauses):
            data = run.advance(tp)
            v = settle_verdict(data, vdd, t_ref0)
            locked = v is not None and v[0].locked
            held = held + 1 if locked else 0
            log(f"settle_pause_{k}_us = {(tp - t_ref0)*1e6:.4f}")
            log(f"settle_pause_{k}_locked = {int(locked)}")
            if held >= hold and tp >= t_min:
                break
    except BaseException:
        run.close()
        raise
    data, steps, wall = run.finish()
    return data, steps, wall, k + 1


def ring_freq(data, vdd, t0, t1):
    """Mean frequency of clk_out over [t0, t1] from its rising mid-supply crossings."""
    t = data["time"]
    up = edges.crossings(t, data["v(clk_out)"], vdd / 2, "rise")
    up = up[(up >= t0) & (up <= t1)]
    if len(up) < 5:
        raise BenchError(f"clk_out has {len(up)} rising edges in [{t0:.3g}, {t1:.3g}] s: the ring did not run")
    return 1 / lock.mean_period(up, t0, t1)


def verdict_time_s(lock_time, f_ref=F_REF, n_last=LOCK_CYCLES):
    """Time from the start to the lock verdict: the locked tail's first reference edge plus the n_last
    reference cycles of the verdict's window (pllmeas.lock.judge)."""
    ok = all(isinstance(x, (int, float, np.floating)) and math.isfinite(x) for x in (lock_time, f_ref, n_last))
    if not (ok and lock_time >= 0 and f_ref > 0 and int(n_last) == n_last >= 1):
        raise ValueError(f"lock time {lock_time!r} s, f_ref {f_ref!r} Hz, window {n_last!r} cycles")
    return lock_time + n_last / f_ref


def model_error_pct(model_err, err):
    """model_agree's figure: the largest |model - transistors| of the ref-to-fb edge error over the cycles
    both records hold (the first min(len) from the step), as a percentage of the transistors' largest
    |error| over those cycles."""
    m = np.asarray(model_err, dtype=float)
    e = np.asarray(err, dtype=float)
    if m.ndim != 1 or e.ndim != 1 or min(m.size, e.size) < 2:
        raise ValueError(f"edge errors: model {m.shape}, transistors {e.shape}; need two 1-D records of >= 2")
    n = min(m.size, e.size)
    m, e = m[:n], e[:n]
    if not (np.isfinite(m).all() and np.isfinite(e).all()):
        raise ValueError("edge errors hold NaN or infinite values")
    peak = float(np.max(np.abs(e)))
    if peak <= 0:
        raise ValueError("the transistors' edge error is zero throughout: nothing to normalise by")
    return 100 * float(np.max(np.abs(m - e))) / peak


def correction_right_sign(e0, err, v_ctrl):
    """A run started in lock with its first fb edge e0 late (> 0) or early (< 0) corrects the right way:
    the edge error moves against e0 (err[-1] - err[0] of the opposite sign, at least a tenth of |e0|) and
    vctrl (first, last) moves the way that opposes it (down for a late fb: the ring speeds up as vctrl falls)."""
    err = np.asarray(err, dtype=float)
    v = np.asarray(v_ctrl, dtype=float)
    if not (isinstance(e0, (int, float, np.floating)) and math.isfinite(e0) and e0 != 0):
        raise ValueError(f"start error {e0!r}: must be non-zero and finite")
    if err.ndim != 1 or err.size < 2 or not np.isfinite(err).all():
        raise ValueError("edge errors: need a finite record of at least 2")
    if v.shape != (2,) or not np.isfinite(v).all():
        raise ValueError("vctrl: need its first and last value, finite")
    corr = err[-1] - err[0]
    return bool(corr * e0 < 0 and abs(corr) >= 0.1 * abs(e0) and (v[1] - v[0]) * e0 < 0)


def _model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


_MODEL = _model_bench()
PCODES = _MODEL.PCODES           # proportional codes in use: pll_ctrl's PCODE and PCODE_B0 (rtl/pll_ctrl.sv)


def pcode_of(band):
    """The proportional code the logic sets in band (bench model's rule: PCODE_B0 in band 0, else PCODE)."""
    return _MODEL.pcode_of(band, PCODES)


def load_pump_table():
    """{(m, band): icode} from the logic's generated table, read by bench model's reader."""
    mod = _model_bench()
    table = mod.pump_code_table()
    if table is None:
        raise BenchError(f"{mod.TABLE}: the logic's pump-code table is missing")
    return table


def model_characterisation(b, band, t_reset, icode, v_preset, tau_preset, c1, f_target, out):
    """Model parameter file for this band (charz: dc window and pumps, tuning curve, R_eff, K_V, K_VP)."""
    dc = charz.dc_sweep(b, [icode], pcode_of(band), t_reset)
    w = dc["window"]
    vs = np.linspace(w[0], w[1], charz.RING_POINTS)
    pts, est = [], f_target
    for k, v in enumerate(vs):
        f, _ = charz.ring_run(b, band, float(v), est, f"mring_b{band}_{k}")
        pts.append((float(v), f))
        est = f if k == 0 else f * f / pts[-2][1]
    # K_V and K_VP at the preset level (the lock point lies within a few mV of it): K_VP from a DC current
    # of -+ I_KVP into iprop (vbp moves by R_eff x I with vbn held), as benches/charz.py's lock point
    fm, _ = charz.ring_run(b, band, v_preset - charz.DV_KV, f_target, "mkv_m")
    fp, _ = charz.ring_run(b, band, v_preset + charz.DV_KV, f_target, "mkv_p")
    fa, vbpa = charz.ring_run(b, band, v_preset, f_target, "mkvp_m", i_prop=-charz.I_KVP)
    fb, vbpb = charz.ring_run(b, band, v_preset, f_target, "mkvp_p", i_prop=+charz.I_KVP)
    lp = {"v_lock": v_preset, "kv": charz.gain_kv(fm, fp), "kvp": charz.gain_kvp((fa, vbpa), (fb, vbpb))}
    vpts = sorted({v for v, _ in pts} | {v_preset})
    zb = charz.vbp_impedance(b, vpts, pcode_of(band))
    iunit = [(float(v), float(u), float(d)) for v, u, d in
             zip(dc["vctrl"], dc["pumps"]["lsb"]["up"], dc["pumps"]["lsb"]["dn"]) if w[0] <= v <= w[1]]
    out.update(dc=dc, window=w, pts=pts, lp=lp, zb=zb, iunit=iunit, c1=c1, t_reset=t_reset,
               v_preset=v_preset, tau_preset=tau_preset)


def inlock_runs(header, netlist, vdd, v0, t_rel, fb_first, buf_delay, band, icode, workdir, log=print):
    """The split's transistor part: two runs of INLOCK_CYCLES reference cycles on the whole transistor deck,
    started in lock at v0 with the first fb edge INLOCK_ERR after (lag) and before (lead) its reference edge.
    Prints each run's figures through log; returns (all counted N and corrected with the right sign, spur of
    the lag run over its last INLOCK_SPUR_CYCLES, its supply power there in W, {block: its supply power there
    in W}). The lag run meters each block's supply (metered_subckt); the run with fb early is the plain deck."""
    inl = {}
    metered = metered_subckt((ROOT / "spice/pll.spice").read_text())
    (workdir / "pll_metered.spice").write_text(metered + "\n")

    def inlock(e0):
        tag = f"inlock_{'lag' if e0 > 0 else 'lead'}"
        t_ref0 = fb_first - e0
        dd, st, wl = run_ngspice(deck(header, netlist, vdd, v0, t_rel, t_ref0 - 0.5 / F_REF,
                                      t_ref0 + (INLOCK_CYCLES + 0.5) / F_REF, tag, band, icode,
                                      t_ref0 - buf_delay, metered=metered if e0 > 0 else None), tag, workdir)
        inl[e0] = (dd, st, wl, t_ref0)
    side_by_side(inlock, [(+INLOCK_ERR,), (-INLOCK_ERR,)], "a run started in lock")
    ok_all, sp, p_w, p_blk = True, None, None, None
    for e0 in (+INLOCK_ERR, -INLOCK_ERR):
        dd, st, wl, t_ref0 = inl[e0]
        side = "lag" if e0 > 0 else "lead"
        tt = dd["time"]
        r_up = edges.crossings(tt, dd["v(ref)"], vdd / 2, "rise")
        f_up = edges.crossings(tt, dd["v(fb)"], vdd / 2, "rise")
        c_up = edges.crossings(tt, dd["v(clk_out)"], vdd / 2, "rise")
        tr, er = lock.edge_errors(r_up[r_up > t_ref0 - 1e-9], f_up[f_up > t_rel])
        f_in = f_up[f_up > t_ref0 - 5e-9]
        counts = [int(np.sum((c_up > a) & (c_up <= b))) for a, b in zip(f_in[:-1], f_in[1:])]
        v_ct = np.interp([tr[0], tr[-1]], tt, dd["v(xpll.vctrl)"])
        sign_ok = correction_right_sign(e0, er, v_ct)
        count_ok = len(counts) >= INLOCK_CYCLES - 1 and all(c == N for c in counts)
        log(f"inlock_{side}_start_error_ps = {er[0]*1e12:.2f}")
        log(f"inlock_{side}_end_error_ps = {er[-1]*1e12:.2f}")
        log(f"inlock_{side}_vctrl_move_uv = {(v_ct[1] - v_ct[0])*1e6:.2f}")
        log(f"inlock_{side}_count_min = {min(counts) if counts else 0}")
        log(f"inlock_{side}_count_max = {max(counts) if counts else 0}")
        log(f"inlock_{side}_right_sign = {int(sign_ok)}")
        log(f"inlock_{side}_time_steps = {st}")
        log(f"inlock_{side}_wall_s = {wl:.1f}")
        ok_all = ok_all and sign_ok and count_ok
        if e0 > 0:
            t1w = tr[-1]
            t0w = t1w - INLOCK_SPUR_CYCLES / F_REF
            per = lock.mean_period(c_up, t0w, t1w)
            sp = spur.spur_dbc(tt, dd["v(clk_out)"], 1 / per, F_REF, t0w, t1w)
            p_w = power.avg_power_w(tt, dd["i(vdd)"], vdd, t0w, t1w)
            p_blk = block_power_figures(dd, vdd, t0w, t1w, p_w)
    return ok_all, sp, p_w, p_blk


def settle_and_model(header, netlist, vdd, corner, workdir, band, icode, pcode, v0, off, pts, f_pre, mchar,
                     buf_delay):
    """Steps 4 and 5 of the bench: the model's run from the lock start, the settling run (split) to its
    verdict, model_agree's figure; prints their figures and returns the settling run's lock time in s."""
    # the band's tuning curve for the model and the split's behavioural ring: the whole deck's open-loop
    # points around the lock point, and the ring-only points (vco + d2s + /2) outside them, scaled by the
    # ratio of the two decks measured at the preset level (the whole deck loads the ring with the pumps, the
    # preset and the divider too)
    scale = pts[0][1] / f_pre[band]
    print(f"deck_to_ring_ratio = {scale:.5f}")
    lo, hi = min(v for v, _ in pts) - 5e-3, max(v for v, _ in pts) + 5e-3
    curve = sorted(pts + [(v, f * scale) for v, f in mchar["pts"] if not lo <= v <= hi])
    lp = mchar["lp"]
    kvp_ratio = lp["kvp"] / lp["kv"]
    params = workdir / "model_params.txt"
    charz.write_params(params, corner, mchar["c1"], mchar["zb"][lp["v_lock"]][2], mchar["t_reset"],
                       kvp_ratio, mchar["v_preset"], mchar["tau_preset"], {band: curve},
                       {v: z[0] for v, z in mchar["zb"].items()}, mchar["iunit"], mchar["window"],
                       comments=[f"bench loop: band {band} only, its tuning curve with the whole deck's "
                                 f"open-loop points; kvp_ratio and c2 at the preset level {lp['v_lock']:.4f} V"])
    charz.read_params(params)
    print(f"window_lo_v = {mchar['window'][0]:.4f}")
    print(f"window_hi_v = {mchar['window'][1]:.4f}")
    print(f"model_kvp_ratio = {kvp_ratio:.4f}")
    start = {"band": band, "icode": icode, "pcode": pcode, "m": M, "vctrl0": v0, "phase_err_s": PHASE_ERR,
             "t_run_s": T_MODEL}
    try:
        m_ref, m_err = run_model.step_response(params, start, workdir / "model_step")
    except RuntimeError as e:
        raise BenchError(f"the model's run failed: {e}")
    m_ref, m_err = np.asarray(m_ref, float), np.asarray(m_err, float)
    m_t0 = float(m_ref[0])          # the model's first reference edge is the step's (run_model's contract)
    m_res = lock.judge(m_ref, m_err, 1 / (N * F_REF), 1 / (N * F_REF), n_last=LOCK_CYCLES, t_start=m_t0)
    if not m_res.locked:
        raise BenchError(f"the model does not reach the lock verdict in {T_MODEL*1e6:.1f} us from this start: "
                         f"last 20 cycles max |error| {m_res.err_max*1e12:.1f} ps, step {m_res.step_max*1e12:.2f} ps")
    t_verdict = verdict_time_s(m_res.lock_time)
    t_run = RUN_MARGIN * t_verdict
    print(f"model_lock_us = {m_res.lock_time*1e6:.4f}")
    print(f"model_verdict_us = {t_verdict*1e6:.4f}")
    print(f"run_cap_us = {t_run*1e6:.4f}")

    # 5. the settling run (split): behavioural ring and dividers, every other block transistors
    vbp_dc = float(np.interp(v0, mchar["dc"]["vctrl"], mchar["dc"]["vbp"]))
    print(f"vbp_offset_mv = {(vbp_dc - v0)*1e3:.3f}")
    settle = settle_subckt((ROOT / "spice/pll.spice").read_text(), vdd, band, curve, kvp_ratio, vbp_dc - v0)
    (workdir / "pll_settle.spice").write_text(settle + "\n")
    # (the reference a quarter period off the behavioural divider's edges: with both ideal edges at 10 ns the
    # step control collapsed, docs/design-notes.md)
    d, _, _ = run_ngspice(deck(header, netlist, vdd, v0, off, off, T_EDGE + 25e-9, "settle_phase", band, icode,
                               T_EDGE + 5e-9, settle=settle), "settle_phase", workdir)
    s_fb = edges.crossings(d["time"], d["v(fb)"], vdd / 2, "rise")
    s_fb = s_fb[s_fb > T_EDGE - 5e-9]
    if len(s_fb) == 0:
        raise BenchError("the settling run's behavioural divider gave no fb edge")
    s_ref0 = s_fb[0] - PHASE_ERR
    s_edge, s_en = s_ref0 - buf_delay, s_ref0 - 0.5 / F_REF
    # The run pauses every SETTLE_CHUNK_CYCLES reference cycles from the model's lock time on (the first edge of
    # its locked tail) and ends at the first pause where its record's lock verdict holds, and held at the pause
    # before (SETTLE_HOLD_PAUSES; the same judge as below): model_agree's comparison then holds the model's
    # whole settling and the run's, through the run's verdict. Not locked by RUN_MARGIN times the model's verdict time: the bench fails, as before.
    t_min = s_ref0 + m_res.lock_time
    pauses = pause_times(s_edge, max(t_min, s_ref0 + (LOCK_CYCLES + 1) / F_REF), s_ref0 + t_run)
    text = deck(header, netlist, vdd, v0, off, s_en, s_ref0 + t_run, "settle", band, icode, s_edge, settle=settle,
                paused=True)
    run = PausedRun(text, "settle", workdir, "20p", s_ref0 + t_run, "v(ref) v(fb)",
                    "v(ref) v(fb) v(xpll.vctrl) v(xpll.vbp) i(vdd)")
    d, steps, wall, n_pause = settle_until_verdict(run, pauses, vdd, s_ref0, t_min)
    t = d["time"]
    print(f"settle_pauses = {n_pause}")
    print(f"run_us = {(t[-1] - s_ref0)*1e6:.4f}")
    verdict = settle_verdict(d, vdd, s_ref0)
    if verdict is None:
        raise BenchError(f"the settling run paired fewer than {LOCK_CYCLES} reference cycles")
    res, t_r, err = verdict
    print(f"settle_initial_phase_error_ns = {err[0]*1e9:.4f}")
    vct = np.interp(t_r, t, d["v(xpll.vctrl)"])
    n_cmp = min(len(err), len(m_err))
    e_m = m_err[:n_cmp]
    with open(workdir / "lock_trace.csv", "w") as fh:
        fh.write(f"# bench loop, corner {corner}: settling run of the split (behavioural ring and dividers, "
                 "every other block schematic transistors); t_ref_s, edge_error_s, vctrl_v, model_edge_error_s\n")
        for k, (a, e, c) in enumerate(zip(t_r, err, vct)):
            fh.write(f"{a:.6e},{e:.6e},{c:.6e},{e_m[k] if k < n_cmp else float('nan'):.6e}\n")
    print(f"settle_last_err_max_ps = {res.err_max*1e12:.3f}")
    print(f"settle_last_err_step_max_ps = {res.step_max*1e12:.3f}")
    print(f"settle_fb_period_error_ppm = {res.period_rel_err*1e6:.2f}")
    print(f"settle_time_steps = {steps}")
    print(f"settle_run_wall_s = {wall:.1f}")
    if run.cpu_s is not None:
        print(f"settle_run_cpu_s = {run.cpu_s:.1f}")
    model_error = model_error_pct(e_m, err[:n_cmp])
    print(f"model_cycles_compared = {n_cmp}")
    print(f"model_error_pct = {model_error:.3f}")
    if not res.locked:
        raise BenchError(f"the settling run did not reach lock in {t_run*1e6:.2f} us at {corner}: last 20 cycles "
                         f"max |error| {res.err_max*1e12:.1f} ps, max step {res.step_max*1e12:.2f} ps, "
                         f"fb period error {res.period_rel_err*1e6:.1f} ppm")
    return res.lock_time


def main():
    header, netlist, workdir = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    for f in (header, netlist, ROOT / "spice/vco.spice", ROOT / "spice/pll.spice"):
        if not Path(f).is_file():
            raise BenchError(f"missing file {f}")
    t_begin = time.time()
    b = charz.Bench(header, netlist, workdir, vdd, corner)
    f_target = N * F_REF
    off = 20e-6    # div_rst_n and pfd_en of the open-loop runs: released after every run has ended

    # 1. the preset band: the band search's choice at the preset level of this corner (the PFD's reset pulse,
    #    which only the model's characterisation reads, beside it)
    pfd, pfd_err = {}, []

    def pfd_thread():
        try:
            pfd.update(charz.pfd_timing(b))
        except Exception as e:          # reported by the characterisation: the bench fails
            pfd_err.append(e)
    th_pfd = threading.Thread(target=pfd_thread)
    th_pfd.start()
    try:
        pre = charz.preset(b)
    except BaseException:
        th_pfd.join()
        raise
    v_pre = pre["v_preset"]
    print(f"v_preset_level_v = {v_pre:.5f}")
    f_pre = {}
    band = BAND_START
    f_pre[band], _ = charz.ring_run(b, band, v_pre, f_target, f"pre_b{band}")
    step = -1 if f_pre[band] < f_target else 1        # lower band code = faster
    while 0 <= band + step <= 7:
        band += step
        f_pre[band], _ = charz.ring_run(b, band, v_pre, f_pre[band - step], f"pre_b{band}")
        if (f_pre[band] - f_target) * (f_pre[band - step] - f_target) <= 0:
            break
    for bd in sorted(f_pre):
        print(f"f_at_preset_b{bd}_ghz = {f_pre[bd]/1e9:.5f}")
    band = min(f_pre, key=lambda bd: abs(f_pre[bd] / f_target - 1))
    icode = load_pump_table()[(M, band)]
    print(f"preset_band = {band}")
    pcode = pcode_of(band)
    print(f"icode = {icode}")
    print(f"pcode = {pcode}")

    # 2. the model's characterisation, beside step 3
    mchar, merr = {}, []

    def char_thread():
        try:
            th_pfd.join()
            if pfd_err:
                raise pfd_err[0]
            model_characterisation(b, band, pfd["t_reset"], icode, v_pre, pre["tau_preset"], pre["c1"],
                                   f_target, mchar)
        except Exception as e:          # reported below: the bench fails
            merr.append(e)
    th = threading.Thread(target=char_thread)
    th.start()

    # 3. the preset control voltage from the whole transistor deck, open loop, by the secant
    pts = []

    def open_point(d, v, t_rel, t_stop, tag):
        f = ring_freq(d, vdd, min(25e-9, 0.5 * t_stop), t_rel if t_rel < t_stop else t_stop)
        pts.append((v, f))
        print(f"open_{tag}_v = {v:.5f}")
        print(f"open_{tag}_f_ghz = {f/1e9:.6f}")
        return d, f

    def open_run(v, t_rel, t_stop, tag):
        d, _, _ = run_ngspice(deck(header, netlist, vdd, v, t_rel, off, t_stop, tag, band, icode), tag, workdir)
        return open_point(d, v, t_rel, t_stop, tag)

    # the two first points side by side: the second V_STEP towards the target as the band's ring-only run at
    # the preset level places it (the whole deck runs within ~0.01 % of that run: deck_to_ring_ratio)
    v_a = v_pre
    v_b = v_a - V_STEP if f_pre[band] < f_target else v_a + V_STEP    # frequency rises as vctrl falls
    cres = {}

    def char_run(v, tag):
        cres[tag] = run_ngspice(deck(header, netlist, vdd, v, off, off, T_CHAR, tag, band, icode), tag,
                                workdir)[0]
    side_by_side(char_run, [(v_a, "char0"), (v_b, "char1")], "an open-loop run of the whole deck")
    open_point(cres["char0"], v_a, off, T_CHAR, "char0")
    open_point(cres["char1"], v_b, off, T_CHAR, "char1")
    t_rel = T_EDGE - 40e-9
    for it in range(6):
        (v_a, f_a), (v_b, f_b) = sorted(pts, key=lambda q: abs(q[1] - f_target))[:2]
        if f_a == f_b:
            raise BenchError("the ring's frequency does not move with vctrl")
        kv = (f_b - f_a) / (v_b - v_a)
        v0 = v_a + (f_target - f_a) / kv
        d, f0 = open_run(v0, t_rel, t_rel + 25e-9, f"phase{it}")
        print(f"preset_{it}_f_error_pct = {(f0 / f_target - 1) * 100:.4f}")
        if abs((f_target - f0) / kv) <= PRESET_TOL_V:
            break
    else:
        raise BenchError(f"the preset control voltage did not come within {PRESET_TOL_V*1e3:.1f} mV of "
                         f"{f_target/1e9:.2f} GHz in 6 steps")
    print(f"kv_ghz_per_v = {kv/1e9:.4f}")
    print(f"v_preset_v = {v0:.5f}")
    print(f"preset_residual_mv = {(f_target - f0) / kv * 1e3:.4f}")
    fb_up = edges.crossings(d["time"], d["v(fb)"], vdd / 2, "rise")
    fb_up = fb_up[fb_up > t_rel]
    if len(fb_up) == 0:
        raise BenchError("no fb edge after div_rst_n was released: the divider did not run")
    delay = fb_up[0] - t_rel
    ref_up = edges.crossings(d["time"], d["v(ref)"], vdd / 2, "rise")
    t_ref_old = ref_up[np.argmin(abs(ref_up - T_EDGE))]
    # The counter's first fb edge follows the release by a whole number of clock edges, so the error is set
    # by moving the reference, not the release: its buffered edge lands PHASE_ERR before the first fb edge.
    # Before the PFD is enabled the reference reaches nothing but the PFD's held inputs.
    t_src_old = T_EDGE - round((T_EDGE - t_ref_old) * F_REF) / F_REF   # its source edge
    t_ref0 = fb_up[0] - PHASE_ERR
    t_edge = t_ref0 - (t_ref_old - t_src_old)            # the same buffer delay
    if t_edge < 0:
        raise BenchError(f"the reference edge at {t_ref0*1e9:.2f} ns does not fit the run's start-up")
    fb_first_phase = fb_up[0]                           # the first fb edge after the release at t_rel
    print(f"div_delay_ns = {delay*1e9:.4f}")

    # 4. the model from the same start: its own time to the lock verdict sets the settling run's length
    th.join()
    if merr:
        raise BenchError(f"characterisation for the model failed: {merr[0]}")
    print(f"t_reset_ps = {pfd['t_reset']*1e12:.2f}")
    buf_delay = t_ref_old - t_src_old

    # 6. (beside 4 and 5, which do not feed it) ten reference cycles on transistors alone, started in lock (at
    #    the lock voltage v0, the first fb edge INLOCK_ERR after or before its reference edge): each cycle
    #    counts N ring cycles, and the loop corrects with the right sign (the error falls towards zero, vctrl
    #    moves the right way). Both runs side by side; their lines printed after the settling run's.
    inl_out, inl_lines, inl_err = [], [], []

    def inlock_thread():
        try:
            inl_out.extend(inlock_runs(header, netlist, vdd, v0, t_rel, fb_first_phase, buf_delay, band, icode,
                                       workdir, log=inl_lines.append))
        except Exception as e:          # reported after the settling run: the bench fails
            inl_err.append(e)
    th_inl = threading.Thread(target=inlock_thread)
    th_inl.start()
    try:
        lock_us = settle_and_model(header, netlist, vdd, corner, workdir, band, icode, pcode, v0, off, pts,
                                   f_pre, mchar, buf_delay)
    finally:
        th_inl.join()
    for ln in inl_lines:
        print(ln)
    if inl_err:
        raise inl_err[0]
    ok_all, sp, p_w, p_blk = inl_out
    cells = Path(netlist).read_text()
    vco_text = "" if charz.has_subckt(cells, "vco") else (ROOT / "spice/vco.spice").read_text()
    counts_dev = count_devices(cells + vco_text + (ROOT / "spice/pll.spice").read_text(), "pll")
    print(f"device_count_mos = {counts_dev['mos']}")
    print(f"device_count_passive = {counts_dev['cap'] + counts_dev['res']}")
    if not ok_all:
        raise BenchError("a run of ten reference cycles on transistors, started in lock, miscounted or corrected "
                         "with the wrong sign (see inlock_* above)")
    print("locked = 1")
    print(f"lock_us = {lock_us*1e6:.4f}")
    print(f"spur_dbc = {sp.dbc:.2f}")
    print(f"spur_side_upper = {int(sp.side == 'upper')}")
    print(f"power_mw = {p_w*1e3:.4f}")
    for b, pb in p_blk.items():
        print(f"power_{b}_mw = {pb*1e3:.4f}")
    print(f"power_blocks_sum_mw = {sum(p_blk.values())*1e3:.4f}")
    print(f"bench_wall_s = {time.time() - t_begin:.1f}")
    print(f"peak_mem_mb = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss/1024:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, charz.CharzError, wave.WaveError, ValueError) as e:
        print(f"loop bench: {e}", file=sys.stderr)
        sys.exit(1)
