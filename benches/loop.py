#!/usr/bin/env python3
"""Bench `loop`: the all-transistor PLL at one corner locks from a preset band and control voltage, N = 20,
with a 1 ns reference phase error set through div_rst_n (rows lock_tt, lock_corners, spur, power).

Run by `signoff sim signoff/pll.toml loop --corner tt` (or `signoff run`), which sets SIGNOFF_HEADER
(models, corner, temperature, {vdd}), SIGNOFF_NETLIST (every leaf cell's schematic netlist) and SIGNOFF_DIR
(this run's folder). The levels above (spice/vco.spice, spice/pll.spice) are included from the project.

Three steps, all on the same transistor deck (every analog block and the divider as transistors; no logic
acts during the run: band, pump code and M are held):
  1. characterise: short open-loop runs (pfd_en low) choose the preset band, as the band search would, the
     band whose ring runs nearest N f_ref at vctrl = 0.50 V (stepping one band at a time from band 2);
     then the control voltage for N f_ref in that band is found by the secant (the preset voltage), each
     step checked by an open-loop run from it, until the ring is within 0.1% of N f_ref;
  2. phase: that last open-loop run also gives the delay from div_rst_n's release to the first fb edge, so
     that the long run's first fb edge lands 1 ns after its reference edge;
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
BAND_START = 2         # first band tried (0 fastest .. 7 slowest): 1.0 GHz sits in band 2 near 0.50 V at tt
ICODE = 1              # integral pump code (loop constants: spice/pll.spice)
PHASE_ERR = 1e-9       # first fb edge this long after its reference edge (fb lags: the loop must speed up)
T_EDGE = 100e-9        # nominal reference edge that starts the phase error (moved onto the first fb edge)
T_RUN = 1.2e-6         # closed-loop run after the reference edge that starts the error
V_MID = 0.50           # the preset band is the one whose ring runs nearest N f_ref here, V: in the lower half of
                       # the window at each loop corner, where I_D and the integral current are larger
V_STEP = 0.03          # second characterisation point, towards the target, V
V_WINDOW = (0.47, 0.68)  # outer bounds of the ring bench's usable control window over the corners, V
T_CHAR = 50e-9         # length of a characterisation run
PRESET_TOL = 1e-3      # preset frequency within 0.1% of N f_ref: the integral path's slow tail stays short
TIMEOUT_S = 35 * 60    # one ngspice run may not pass this


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run this bench through `signoff sim signoff/pll.toml loop`")
    return v


def deck(header, netlist, vdd, v0, t_rel, t_en, t_stop, tag, band, t_edge=T_EDGE):
    """The whole transistor deck with its bench around it."""
    bits = lambda value, n: [(value >> k) & 1 for k in reversed(range(n))]
    band_bits = bits(band, 3)
    icode = bits(ICODE, 4)
    m = bits(M, 4)
    static = []
    for name, b in zip(["band2", "band1", "band0"], band_bits):
        static.append(f"r_{name} {name} {'vddb' if b else '0'} 1k")
    for name, b in zip(["icode3", "icode2", "icode1", "icode0"], icode):
        static.append(f"r_{name} {name} {'vddb' if b else '0'} 1k")
    for name, b in zip(["m3", "m2", "m1", "m0"], m):
        static.append(f"r_{name} {name} {'vddb' if b else '0'} 1k")
    static = "\n".join(static)
    half = 0.5 / F_REF
    save = "v(ref) v(fb) v(clk_out) v(xpll.vctrl) v(xpll.vbp) i(vdd)"
    return f"""* bench loop ({tag}): all-transistor PLL, N = {N}, band {band}, icode {ICODE}
* ---- OPTIONS ----
.include {header}
.include {netlist}
.include {ROOT}/spice/vco.spice
.include {ROOT}/spice/pll.spice
.option method=trap
* ---- PARAMETERS ----
* preset control voltage {v0:.5f} V; div_rst_n released at {t_rel*1e9:.4f} ns; pfd_en at {t_en*1e9:.3f} ns;
* the reference's source edge at {t_edge*1e9:.4f} ns starts the phase error
* ---- SUPPLIES AND SOURCES ----
* vdd feeds the IP alone (its current is the power row); vddb feeds the bench's drivers.
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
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
xpll ref clk_out fb vdd 0 band2 band1 band0 icode3 icode2 icode1 icode0 m3 m2 m1 m0 preset_n pfd_en div_rst_n pll
* clk_out load: 100 fF of cap_cmim (8.2 um square), the clock tree's input
xcload clk_out 0 cap_cmim w=8.2u l=8.2u
* start: C1 at the preset control voltage (initial condition); a 100 uA, 200 ps charge kick into the ring's
* output at 50 ps (bench stimulus, not IP) stands in for the noise that starts a ring in silicon, the same in
* every run
.ic v(xpll.vctrl)={v0:.5f}
ikick 0 xpll.outp pulse(0 100u 50p 20p 20p 200p 1)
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
    return 1 / lock.mean_period(up, t0, t1)


def main():
    header, netlist, workdir = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    for f in (header, netlist, ROOT / "spice/vco.spice", ROOT / "spice/pll.spice"):
        if not Path(f).is_file():
            raise BenchError(f"missing file {f}")
    t_begin = time.time()

    # 1. characterise the ring open loop (pfd_en low, divider in reset): choose the preset band, then the
    #    secant towards N f_ref in it; each secant step is an open-loop run from the new preset that also
    #    gives the delay from div_rst_n's release to the first fb edge (step 2)
    f_target = N * F_REF
    off = T_EDGE + T_RUN + 1e-6  # after every run ends: never released
    # the preset band: the band search's choice at this corner, made here from the ring's own frequency at
    # V_MID, stepping one band at a time from BAND_START until N f_ref is bracketed
    char = {}

    def char_run(band, v):
        tag = f"char_b{band}_{len(char)}"
        d, _, _ = run_ngspice(deck(header, netlist, vdd, v, off, off, T_CHAR, tag, band), tag, workdir)
        f = ring_freq(d, vdd, 0.5 * T_CHAR, T_CHAR)
        char[(band, v)] = f
        print(f"char_b{band}_{v:.3f}v_ghz = {f/1e9:.5f}")
        return f

    band = BAND_START
    f_mid = {band: char_run(band, V_MID)}
    step = -1 if f_mid[band] < f_target else 1        # lower band code = faster
    while 0 <= band + step <= 7:
        band += step
        f_mid[band] = char_run(band, V_MID)
        if (f_mid[band] - f_target) * (f_mid[band - step] - f_target) <= 0:
            break
    band = min(f_mid, key=lambda b: abs(f_mid[b] - f_target))
    print(f"preset_band = {band}")
    v2 = V_MID - V_STEP if f_mid[band] < f_target else V_MID + V_STEP   # frequency rises as vctrl falls
    char_run(band, v2)
    pts = [(v, f) for (b, v), f in char.items() if b == band]
    t_rel_guess = T_EDGE - 40e-9
    for it in range(4):
        (v_a, f_a), (v_b, f_b) = sorted(pts, key=lambda q: abs(q[1] - f_target))[:2]
        if f_a == f_b:
            raise BenchError("the ring's frequency does not move with vctrl")
        v0 = v_a + (f_target - f_a) * (v_b - v_a) / (f_b - f_a)
        if not (V_WINDOW[0] <= v0 <= V_WINDOW[1]):
            raise BenchError(f"band {band} needs vctrl = {v0:.3f} V for {f_target/1e9:.2f} GHz: outside the window")
        # 2. phase: open loop from the preset, the divider released at t_rel_guess
        d, _, _ = run_ngspice(deck(header, netlist, vdd, v0, t_rel_guess, off, t_rel_guess + 25e-9, f"phase{it}", band),
                              f"phase{it}", workdir)
        f0 = ring_freq(d, vdd, 25e-9, t_rel_guess)
        pts.append((v0, f0))
        print(f"preset_{it}_v = {v0:.5f}")
        print(f"preset_{it}_f_error_pct = {(f0 / f_target - 1) * 100:.4f}")
        if abs(f0 / f_target - 1) <= PRESET_TOL:
            break
    else:
        raise BenchError(f"the preset control voltage did not reach {f_target/1e9:.2f} GHz within "
                         f"{PRESET_TOL*100:.2f}% in 4 steps")
    kv = (f_b - f_a) / (v_b - v_a)
    print(f"kv_ghz_per_v = {kv/1e9:.4f}")
    print(f"v_preset_v = {v0:.5f}")
    fb_up = edges.crossings(d["time"], d["v(fb)"], vdd / 2, "rise")
    fb_up = fb_up[fb_up > t_rel_guess]
    if len(fb_up) == 0:
        raise BenchError("no fb edge after div_rst_n was released: the divider did not run")
    delay = fb_up[0] - t_rel_guess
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
    t_rel = t_rel_guess
    t_en = t_ref0 - 0.5 / F_REF                          # PFD and pumps on between reference edges
    print(f"div_delay_ns = {delay*1e9:.4f}")

    # 3. the closed loop
    t_stop = t_ref0 + T_RUN
    d, steps, wall = run_ngspice(deck(header, netlist, vdd, v0, t_rel, t_en, t_stop, "lock", band, t_edge), "lock", workdir)
    t = d["time"]
    ref_up = edges.crossings(t, d["v(ref)"], vdd / 2, "rise")
    fb_up = edges.crossings(t, d["v(fb)"], vdd / 2, "rise")
    ref_up = ref_up[ref_up > t_ref0 - 1e-9]
    fb_up = fb_up[fb_up > t_rel]
    t_r, err = lock.edge_errors(ref_up, fb_up)
    print(f"initial_phase_error_ns = {err[0]*1e9:.4f}")
    clk_up = edges.crossings(t, d["v(clk_out)"], vdd / 2, "rise")
    # judge measures the output period over its own last window from these edge times
    res = lock.judge(t_r, err, clk_up, 1 / (N * F_REF), t_start=t_ref0)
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
    sp = spur.spur_dbc(t, d["v(clk_out)"], 1 / res.period_mean, F_REF, t0w, t1w)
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
