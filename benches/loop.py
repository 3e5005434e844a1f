#!/usr/bin/env python3
"""Bench `loop`: the all-transistor PLL at one corner locks from a preset band and control voltage, N = 20,
with a 1 ns reference phase error set through div_rst_n (rows lock_tt, lock_corners, spur, power).

Run by `signoff sim signoff/pll.toml loop --corner tt` (or `signoff run`), which sets SIGNOFF_HEADER
(models, corner, temperature, {vdd}), SIGNOFF_NETLIST (every leaf cell's schematic netlist) and SIGNOFF_DIR
(this run's folder). The levels above (spice/vco.spice, spice/pll.spice) are included from the project.

Three steps, all on the same transistor deck (every analog block and the divider as transistors; no logic
acts during the run: band, pump code and M are held):
  1. characterise: two short open-loop runs (pfd_en low) at two preset control voltages give the ring's
     frequency at the preset band; the control voltage for N * f_ref is interpolated (the preset voltage);
  2. phase: one short open-loop run from that preset finds the delay from div_rst_n's release to the first
     fb edge, so that the long run's first fb edge lands 1 ns after its reference edge;
  3. lock: the closed loop from that start, for T_RUN; edges, lock, spur and power are measured by pllmeas.
A simulation that fails, a figure that can't be measured or a run that does not reach lock ends the bench with
a clear message and a non-zero exit, and prints no figure for it.
"""
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from pllmeas import edges, lock, power, spur, wave  # noqa: E402
from pllmeas.netlist import count_devices  # noqa: E402

# ---- loop settings of this bench (first cut; the plan's N = 20 lock) ----
F_REF = 50e6           # reference, Hz
M = 10                 # counter ratio; N = 2 M
N = 2 * M
BAND = int(os.environ.get("LOOP_BAND", "3"))     # preset band (0 fastest .. 7 slowest), from the ring bench at tt
ICODE = int(os.environ.get("LOOP_ICODE", "4"))   # integral pump code
PHASE_ERR = 1e-9       # first fb edge this long after its reference edge (fb lags: the loop must speed up)
T_EDGE = 130e-9        # the reference edge that starts the phase error
T_RUN = float(os.environ.get("LOOP_T_RUN", "1.6e-6"))  # closed-loop run after T_EDGE
V_CHAR = (0.50, 0.60)  # control voltages of the two characterisation runs, V
T_CHAR = 70e-9         # length of a characterisation run
TIMEOUT_S = 35 * 60    # one ngspice run may not pass this


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run this bench through `signoff sim signoff/pll.toml loop`")
    return v


def deck(header, netlist, vdd, v0, t_rel, t_en, t_stop, tag, save_all):
    """The whole transistor deck with its bench around it."""
    bits = lambda value, n: [(value >> k) & 1 for k in reversed(range(n))]
    band = bits(BAND, 3)
    icode = bits(ICODE, 4)
    m = bits(M, 4)
    static = []
    for name, b in zip(["band2", "band1", "band0"], band):
        static.append(f"r_{name} {name} {'vddb' if b else '0'} 1k")
    for name, b in zip(["icode3", "icode2", "icode1", "icode0"], icode):
        static.append(f"r_{name} {name} {'vddb' if b else '0'} 1k")
    for name, b in zip(["m3", "m2", "m1", "m0"], m):
        static.append(f"r_{name} {name} {'vddb' if b else '0'} 1k")
    static = "\n".join(static)
    half = 0.5 / F_REF
    save = "v(ref) v(fb) v(clk_out) v(xpll.vctrl) v(xpll.vbp) i(vdd)"
    return f"""* bench loop ({tag}): all-transistor PLL, N = {N}, band {BAND}, icode {ICODE}
* ---- OPTIONS ----
.include {header}
.include {netlist}
.include {ROOT}/spice/vco.spice
.include {ROOT}/spice/pll.spice
.option method=trap
* ---- PARAMETERS ----
* preset control voltage {v0:.4f} V; div_rst_n released at {t_rel*1e9:.4f} ns; pfd_en at {t_en*1e9:.3f} ns
* ---- SUPPLIES AND SOURCES ----
* vdd feeds the IP alone (its current is the power row); vddb feeds the bench's drivers.
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
* reference: 100 ps edges into a kit buffer, which drives the PFD (real source impedance and edges)
vrefs refs 0 pulse(0 {{vdd}} {T_EDGE - 3 * 2 * half - 60e-12:.6e} 100p 100p {half - 100e-12:.6e} {2 * half:.6e})
xrefbuf ref refs vddb 0 sg13g2_buf_2
* div_rst_n and pfd_en: steps with 100 ps edges through kit buffers
vrsts rsts 0 pwl(0 0 {t_rel:.6e} 0 {t_rel + 100e-12:.6e} {{vdd}})
xrstbuf div_rst_n rsts vddb 0 sg13g2_buf_2
vens ens 0 pwl(0 0 {t_en:.6e} 0 {t_en + 100e-12:.6e} {{vdd}})
xenbuf pfd_en ens vddb 0 sg13g2_buf_2
* preset off for the whole run: the preset voltage is the initial condition on C1 (vctrl)
r_preset preset_n vddb 1k
{static}
* ---- DUT and its LOAD ----
xpll ref clk_out fb vdd 0 band2 band1 band0 icode3 icode2 icode1 icode0 m3 m2 m1 m0 preset_n pfd_en div_rst_n pll
* clk_out load: 100 fF of cap_cmim (8.2 um square), the clock tree's input
xcload clk_out 0 cap_cmim w=8.2u l=8.2u
.ic v(xpll.vctrl)={v0:.5f} v(xpll.xvco.kick_p)={{vdd}} v(xpll.xvco.kick_n)={{vdd*0.5}}
* ---- MEASURES ----
* done in Python from wrdata (pllmeas): edges, lock, spur, power
* ---- CONTROL ----
.control
set wr_singlescale
set wr_vecnames
save {save}
tran 20p {t_stop:.6e}
wrdata {tag}.txt {save}
print length(time)
quit
.endc
.end
"""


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


def ring_freq(data, vdd, t0, t1):
    """Mean frequency of clk_out over [t0, t1] from its rising mid-supply crossings."""
    t = data["time"]
    up = edges.crossings(t, data["v(clk_out)"], vdd / 2, "rise")
    up = up[(up >= t0) & (up <= t1)]
    if len(up) < 5:
        raise BenchError(f"clk_out has {len(up)} rising edges in [{t0:.3g}, {t1:.3g}] s: the ring did not run")
    return (len(up) - 1) / (up[-1] - up[0])


def main():
    header, netlist, workdir = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    for f in (header, netlist, ROOT / "spice/vco.spice", ROOT / "spice/pll.spice"):
        if not Path(f).is_file():
            raise BenchError(f"missing file {f}")
    t_begin = time.time()

    # 1. characterise the ring at the preset band, open loop (pfd_en low, divider in reset)
    f_meas = []
    off = T_EDGE + T_RUN + 1.0  # never
    for k, v in enumerate(V_CHAR):
        d, _, _ = run_ngspice(deck(header, netlist, vdd, v, off, off, T_CHAR, f"char{k}", False), f"char{k}", workdir)
        f_meas.append(ring_freq(d, vdd, 0.5 * T_CHAR, T_CHAR))
    f_target = N * F_REF
    (v_a, v_b), (f_a, f_b) = V_CHAR, f_meas
    if f_a == f_b:
        raise BenchError("the ring's frequency does not move with vctrl")
    v0 = v_a + (f_target - f_a) * (v_b - v_a) / (f_b - f_a)
    kv = (f_b - f_a) / (v_b - v_a)
    print(f"char_f_{v_a:.2f}v_ghz = {f_a/1e9:.4f}")
    print(f"char_f_{v_b:.2f}v_ghz = {f_b/1e9:.4f}")
    print(f"kv_ghz_per_v = {kv/1e9:.4f}")
    print(f"v_preset_v = {v0:.4f}")
    if not (min(V_CHAR) - 0.2 <= v0 <= max(V_CHAR) + 0.2):
        raise BenchError(f"band {BAND} needs vctrl = {v0:.3f} V for {f_target/1e9:.2f} GHz: outside the window")

    # 2. phase: delay from div_rst_n release to the first fb rising edge, open loop from the preset
    t_rel_guess = T_EDGE - 40e-9
    d, _, _ = run_ngspice(deck(header, netlist, vdd, v0, t_rel_guess, off, T_EDGE + 30e-9, "phase", False),
                          "phase", workdir)
    fb_up = edges.crossings(d["time"], d["v(fb)"], vdd / 2, "rise")
    fb_up = fb_up[fb_up > t_rel_guess]
    if len(fb_up) == 0:
        raise BenchError("no fb edge after div_rst_n was released: the divider did not run")
    delay = fb_up[0] - t_rel_guess
    ref_up = edges.crossings(d["time"], d["v(ref)"], vdd / 2, "rise")
    t_ref0 = ref_up[np.argmin(abs(ref_up - T_EDGE))]   # the buffered reference edge that starts the error
    t_rel = t_ref0 + PHASE_ERR - delay
    t_en = t_ref0 - 0.5 / F_REF                          # PFD and pumps on between reference edges
    if t_rel < 20e-9 or t_rel > t_ref0:
        raise BenchError(f"div_rst_n release at {t_rel*1e9:.2f} ns is outside the run's start-up")
    print(f"div_delay_ns = {delay*1e9:.4f}")

    # 3. the closed loop
    t_stop = t_ref0 + T_RUN
    d, steps, wall = run_ngspice(deck(header, netlist, vdd, v0, t_rel, t_en, t_stop, "lock", True), "lock", workdir)
    t = d["time"]
    ref_up = edges.crossings(t, d["v(ref)"], vdd / 2, "rise")
    fb_up = edges.crossings(t, d["v(fb)"], vdd / 2, "rise")
    ref_up = ref_up[ref_up > t_ref0 - 1e-9]
    fb_up = fb_up[fb_up > t_rel]
    t_r, err = lock.edge_errors(ref_up, fb_up)
    print(f"initial_phase_error_ns = {err[0]*1e9:.4f}")
    clk_up = edges.crossings(t, d["v(clk_out)"], vdd / 2, "rise")
    t_last0 = t_r[-1] - 20 / F_REF
    sel = clk_up[clk_up >= t_last0]
    out_period = (sel[-1] - sel[0]) / (len(sel) - 1)
    res = lock.judge(t_r, err, out_period, 1 / (N * F_REF), t_start=t_ref0)
    vct = np.interp(t_r, t, d["v(xpll.vctrl)"])
    with open(workdir / "lock_trace.csv", "w") as fh:
        fh.write(f"# bench loop, corner {corner}, schematic netlists; t_ref_s, edge_error_s, vctrl_v\n")
        for a, b, c in zip(t_r, err, vct):
            fh.write(f"{a:.6e},{b:.6e},{c:.6e}\n")
    print(f"last_err_max_ps = {res.err_max*1e12:.3f}")
    print(f"last_err_step_max_ps = {res.step_max*1e12:.3f}")
    print(f"out_period_error_pct = {res.period_rel_err*100:.4f}")
    if not res.locked:
        raise BenchError(f"the loop did not reach lock in {T_RUN*1e6:.2f} us at {corner}: last 20 cycles "
                         f"max |error| {res.err_max*1e12:.1f} ps, max step {res.step_max*1e12:.2f} ps, "
                         f"period error {res.period_rel_err*100:.3f}%")
    t0w, t1w = t_r[-1] - 20 / F_REF, t_r[-1]
    sp = spur.spur_dbc(t, d["v(clk_out)"], 1 / out_period, F_REF, t0w, t1w)
    p_w = power.avg_power_w(t, d["i(vdd)"], vdd, t0w, t1w)
    counts = count_devices(Path(netlist).read_text() + (ROOT / "spice/vco.spice").read_text()
                           + (ROOT / "spice/pll.spice").read_text(), "pll")
    print("locked = 1")
    print(f"lock_us = {res.lock_time*1e6:.4f}")
    print(f"spur_dbc = {sp.dbc:.2f}")
    print(f"spur_side_upper = {int(sp.side == 'upper')}")
    print(f"power_mw = {p_w*1e3:.4f}")
    print(f"device_count_mos = {counts['mos']}")
    print(f"device_count_passive = {counts['cap'] + counts['res']}")
    print(f"time_steps = {steps}")
    print(f"lock_run_wall_s = {wall:.1f}")
    print(f"bench_wall_s = {time.time() - t_begin:.1f}")
    print(f"peak_mem_mb = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss/1024:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wave.WaveError, ValueError) as e:
        print(f"loop bench: {e}", file=sys.stderr)
        sys.exit(1)
