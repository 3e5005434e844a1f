"""Run the SystemVerilog model (model/pll_model.sv) in Icarus Verilog for the other benches.

Each function compiles and runs in the work folder it is given, and raises RuntimeError when it can't
give its answer (no iverilog, a compile error, a crash, a time-out, a missing output line, an unreadable
parameter file, no lock).

    step_response(params_path, start, workdir) -> (t_ref, edge_error)
        The model alone: band, icode, pcode and m fixed; vctrl from start['vctrl0']; the first fb rising
        edge start['phase_err_s'] after its reference edge (positive: fb lags); run start['t_run_s'].
        Returns the reference rising-edge times (s) and, for each, fb's nearest rising edge minus it (s).
    free_run_fb_hz(params_path, band, m, vctrl, workdir) -> float
        PFD off, vctrl held where it starts: fb's mean frequency over its edges.
    cold_start(params_path, m, workdir) -> dict
        pll_ctrl closed around the model from reset to its lock flag at N = 2 m: cold_start_us (from the
        release of reset), edge_error_ps (the model's edge error at the flag: the first fb rising edge
        after the flag against its nearest reference rising edge, positive when fb lags), band, icode.
    cold_start_us(params_path, m, workdir) -> float
        cold_start(...)['cold_start_us'], the cold-start figure: the time to the logic's lock flag, which
        counts only when the model's edge error there is within EDGE_ERROR_MAX_PS (150 ps); over that (or
        no edge error read) it raises, and no figure is given.
"""
import math
import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
MODEL = os.path.join(ROOT, "model", "pll_model.sv")
TIMEOUT_S = 600
EDGE_ERROR_MAX_PS = 150.0   # the model's edge error at the lock flag for the cold-start figure to count

RTL_FILES = ["sync2.sv", "reset_sync.sv", "cdc_capture.sv", "fb_window_counter.sv", "fb_count.sv",
             "band_search.sv", "lock_detect.sv", "pump_code.sv", "regs.sv", "startup.sv", "pll_ctrl.sv"]


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} not found on PATH (Icarus Verilog is needed to run the model)")
    return path


def compile_tb(workdir, tb_name, with_rtl, rtl_dir=None, model_path="model", tb_dir=None):
    """Compile model/TB_NAME.sv (with the RTL when with_rtl, with the model unless model_path is None)
    into WORKDIR/TB_NAME.vvp; return its path. RTL and MODEL are read at call time."""
    os.makedirs(workdir, exist_ok=True)
    rtl_dir = rtl_dir or RTL
    if model_path == "model":
        model_path = MODEL
    tb_dir = tb_dir or os.path.join(ROOT, "model")
    sources = []
    if with_rtl:
        sources += [os.path.join(rtl_dir, f) for f in RTL_FILES]
    if model_path:
        sources.append(model_path)
    sources.append(os.path.join(tb_dir, f"{tb_name}.sv"))
    for s in sources:
        if not os.path.isfile(s):
            raise RuntimeError(f"source missing: {s}")
    out = os.path.join(workdir, f"{tb_name}.vvp")
    cmd = [_tool("iverilog"), "-g2012", "-I", rtl_dir, "-s", tb_name, "-o", out] + sources
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
    if r.returncode != 0:
        raise RuntimeError(f"iverilog failed for {tb_name}:\n{r.stdout}{r.stderr}")
    return out


def run_vvp(vvp_path, plusargs, workdir, log_name):
    """Run a compiled bench; return its stdout. Raises on a non-zero exit, a time-out or a $fatal."""
    cmd = [_tool("vvp"), "-n", vvp_path] + [f"+{k}={v}" for k, v in plusargs.items()]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=workdir)
    except subprocess.TimeoutExpired as e:
        raise RuntimeError(f"vvp timed out after {TIMEOUT_S} s: {' '.join(cmd)}") from e
    with open(os.path.join(workdir, log_name), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in r.stdout or "FATAL" in r.stderr:
        raise RuntimeError(f"vvp failed (exit {r.returncode}): {' '.join(cmd)}\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    return r.stdout


def read_edges(path):
    """Read a tb_step edge log: ('ref' times, 'fb' times) in seconds; raises on a garbled or cut log."""
    ref, fb, ended = [], [], False
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if len(parts) != 2:
                raise RuntimeError(f"{path}:{n}: garbled line {line!r}")
            key, val = parts
            if key == "ref":
                ref.append(float(val) * 1e-9)
            elif key == "fb":
                fb.append(float(val) * 1e-9)
            elif key == "end":
                if int(val) != 0:
                    raise RuntimeError(f"{path}: the model's assertions failed {val} times")
                ended = True
            else:
                raise RuntimeError(f"{path}:{n}: unknown line {line!r}")
    if not ended:
        raise RuntimeError(f"{path}: the run did not finish (no 'end' line)")
    return ref, fb


def edge_errors(ref, fb):
    """For each reference edge, the nearest fb edge minus it (s). Raises if there is no fb edge."""
    if not fb:
        raise RuntimeError("no fb edge")
    out, j = [], 0
    for t in ref:
        while j + 1 < len(fb) and abs(fb[j + 1] - t) <= abs(fb[j] - t):
            j += 1
        out.append(fb[j] - t)
    return out


def param_value(params_path, key):
    """The value of KEY's line (`key value  # comment`) in a model parameter file; RuntimeError when the
    file or the line is missing."""
    if not os.path.isfile(params_path):
        raise RuntimeError(f"parameter file missing: {params_path}")
    with open(params_path) as f:
        for line in f:
            parts = line.split("#", 1)[0].split()
            if len(parts) == 2 and parts[0] == key:
                return float(parts[1])
    raise RuntimeError(f"{params_path}: no {key} line")


def _read_f_ref(params_path):
    return param_value(params_path, "f_ref")


def _step_run(params_path, workdir, band, icode, pcode, m, vctrl0, phase_err_s, t_run_s, pfd_en):
    params_path = os.path.abspath(params_path)
    f_ref = _read_f_ref(params_path)
    t_ref0_ns = 2e9 / f_ref                   # first reference edge two periods in
    fb_first_ns = t_ref0_ns + phase_err_s * 1e9
    if fb_first_ns <= 0:
        raise RuntimeError("phase error puts the first fb edge before time zero")
    vvp = compile_tb(workdir, "tb_step", with_rtl=False)
    out = os.path.join(os.path.abspath(workdir), "step_edges.txt")
    if os.path.exists(out):
        os.remove(out)
    run_vvp(vvp, {"params": params_path, "band": band, "icode": icode, "pcode": pcode, "m": m,
                  "vctrl0": repr(float(vctrl0)), "fb_first_ns": repr(fb_first_ns), "t_ref0_ns": repr(t_ref0_ns),
                  "t_run_ns": repr(t_ref0_ns + t_run_s * 1e9), "out": out, "pfd_en": 1 if pfd_en else 0},
            workdir, "tb_step.log")
    if not os.path.isfile(out):
        raise RuntimeError("tb_step wrote no edge log")
    return read_edges(out)


def step_response(params_path, start, workdir):
    """The model's response from a set start: returns (t_ref, edge_error), both lists in seconds."""
    need = ["band", "icode", "pcode", "m", "vctrl0", "phase_err_s", "t_run_s"]
    missing = [k for k in need if k not in start]
    if missing:
        raise RuntimeError(f"step_response: start lacks {missing}")
    ref, fb = _step_run(params_path, workdir, int(start["band"]), int(start["icode"]), int(start["pcode"]),
                        int(start["m"]), float(start["vctrl0"]), float(start["phase_err_s"]),
                        float(start["t_run_s"]), True)
    if len(ref) < 2:
        raise RuntimeError("step_response: fewer than two reference edges")
    return ref, edge_errors(ref, fb)


def free_run_fb_hz(params_path, band, m, vctrl, workdir, t_run_s=4e-6):
    """fb's free-running frequency with the PFD off and vctrl held at `vctrl` (no pump acts)."""
    _, fb = _step_run(params_path, workdir, band, 0, 0, m, vctrl, 0.0, t_run_s, False)
    if len(fb) < 3:
        raise RuntimeError("free run: fewer than three fb edges")
    return (len(fb) - 1) / (fb[-1] - fb[0])


def cold_start(params_path, m, workdir, t_limit_us=25.0):
    """pll_ctrl and the model from reset to the lock flag at N = 2 m. Raises when it does not lock."""
    params_path = os.path.abspath(params_path)
    if not os.path.isfile(params_path):
        raise RuntimeError(f"parameter file missing: {params_path}")
    vvp = compile_tb(workdir, "tb_logic", with_rtl=True)
    # the edge error at the flag is printed, not judged, by the bench here (judge_edge=0): cold_start_us
    # judges it, so that its message names the error
    log = run_vvp(vvp, {"case": "cold", "params": params_path, "m": int(m), "t_limit_us": t_limit_us,
                        "judge_edge": 0}, workdir, f"cold_m{int(m)}.log")
    lock_line = [l for l in log.splitlines() if l.startswith("LOCK ")]
    result = [l for l in log.splitlines() if l.startswith("RESULT ")]
    if not result:
        raise RuntimeError("cold start: no RESULT line")
    if not lock_line:
        raise RuntimeError(f"cold start at N = {2 * int(m)}: no lock\n" +
                           "\n".join(l for l in log.splitlines() if "FAIL" in l or l.startswith("NOFIT")))
    n_fail = [kv.split("=", 1)[1] for kv in result[0].split() if kv.startswith("failures=")]
    if len(n_fail) != 1 or not n_fail[0].isdigit():
        raise RuntimeError(f"cold start: garbled RESULT line: {result[0]}")
    if int(n_fail[0]) != 0:
        raise RuntimeError(f"cold start at N = {2 * int(m)}: {n_fail[0]} checks of the logic bench failed\n" +
                           "\n".join(l for l in log.splitlines() if l.startswith(("CHECK FAIL", "MODEL"))))
    fields = dict(kv.split("=", 1) for kv in lock_line[0].split()[2:])
    return {"cold_start_us": float(fields["t_lock_us"]), "edge_error_ps": float(fields["edge_error_ps"]),
            "band": int(fields["band"]), "icode": int(fields["icode"])}


def check_edge_error(result, m):
    """The cold-start figure of one run, in us; raises when the model's edge error at the flag is over
    EDGE_ERROR_MAX_PS in either direction (the flag came while the loop was still settling) or unread."""
    e = result.get("edge_error_ps")
    if not isinstance(e, float) or not math.isfinite(e) or abs(e) >= 1e6:
        raise RuntimeError(f"cold start at N = {2 * int(m)}: no edge error read at the lock flag ({e!r})")
    if abs(e) > EDGE_ERROR_MAX_PS:
        raise RuntimeError(f"cold start at N = {2 * int(m)}: the model's edge error at the lock flag is "
                           f"{e:+.1f} ps, over {EDGE_ERROR_MAX_PS:.0f} ps: the flag came before the loop "
                           f"settled (lock at {result['cold_start_us']:.3f} us, band {result['band']}); "
                           f"no cold_start_us figure")
    return result["cold_start_us"]


def cold_start_us(params_path, m, workdir):
    """Time from reset to the logic's lock flag at N = 2 m, in us; raises when the model's edge error at
    the flag is over 150 ps (check_edge_error)."""
    return check_edge_error(cold_start(params_path, m, workdir), m)
