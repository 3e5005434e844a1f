#!/usr/bin/env python3
# ==== flow: pll_ctrl through the kit's stock OpenROAD flow, timed at each corner ====
"""Runs ORFS on flow/config.mk into the run folder ($SIGNOFF_DIR under signoff, build/flow by hand), its
log to flow.log there, then times the routed layout with one liberty corner at a time (flow/timing.tcl)
and prints the figures as `name = value`. Exits non-zero when a step fails or a figure can't be read."""
import os
import shutil
import subprocess
import sys
import time

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
sys.dont_write_bytecode = True
sys.path.insert(0, FLOW)
import figures  # noqa: E402

DESIGN = "pll_ctrl"
PLATFORM = "ihp-sg13g2"
CORES = "1"            # OpenROAD threads: one core, as each ngspice run beside it in CI
LIBS = {  # the harsher side of the specification's 1.14 V and 1.26 V corners
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, log, env=None):
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, env=env)
    if r.returncode != 0:
        with open(log) as f:
            sys.stderr.writelines(f.readlines()[-15:])
        fail(f"{' '.join(cmd[:3])} ... exit {r.returncode} (see {log})")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME must point at the stock flow (its Makefile)")
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(work, exist_ok=True)
    for d in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, d, PLATFORM, DESIGN), ignore_errors=True)
    for corner in LIBS:
        for kind in ("setup", "hold", "check", "drv"):
            path = os.path.join(work, f"timing_{corner}_{kind}.rpt")
            if os.path.exists(path):
                os.remove(path)

    t0 = time.time()
    run(["make", "-f", os.path.join(flow_home, "Makefile"),
         f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"],
        os.path.join(work, "flow.log"))
    minutes = (time.time() - t0) / 60

    sub = os.path.join(PLATFORM, DESIGN, "base")
    results, logs = os.path.join(work, "results", sub), os.path.join(work, "logs", sub)
    slack, warnings = {}, 0
    for corner, lib in LIBS.items():
        env = dict(os.environ,
                   FLOW_LIB=os.path.join(flow_home, "platforms", PLATFORM, "lib", lib),
                   FLOW_ODB=os.path.join(results, "6_final.odb"),
                   FLOW_SDC=os.path.join(results, "6_final.sdc"),
                   FLOW_SPEF=os.path.join(results, "6_final.spef"),
                   FLOW_RPT=os.path.join(work, f"timing_{corner}"))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
             os.path.join(FLOW, "timing.tcl")], os.path.join(work, f"timing_{corner}.log"), env)
        for check in ("setup", "hold"):
            slack[check, corner] = figures.worst_slack(os.path.join(work, f"timing_{corner}_{check}.rpt"))
        warnings += figures.check_warnings(os.path.join(work, f"timing_{corner}_check.rpt"))

    route_json = os.path.join(logs, "5_2_route.json")
    final_json = os.path.join(logs, "6_report.json")
    out = [
        ("route_violations", figures.route_violations(route_json)),
        ("route_iterations", figures.route_iterations(route_json)),
        ("setup_slack_slow_ns", slack["setup", "slow"]),
        ("hold_slack_slow_ns", slack["hold", "slow"]),
        ("setup_slack_fast_ns", slack["setup", "fast"]),
        ("hold_slack_fast_ns", slack["hold", "fast"]),
        ("check_setup_warnings", warnings),
        ("antenna_nets", figures.count(route_json, "detailedroute__antenna__violating__nets")),
        ("flow_minutes", round(minutes, 2)),
        ("flow_threads", int(CORES)),
        ("core_area_um2", figures.metric(final_json, "finish__design__core__area")),
        ("design_area_um2", figures.metric(final_json, "finish__design__instance__area__stdcell")),
        ("cell_count", figures.count(final_json, "finish__design__instance__count__stdcell")),
    ]
    for name, value in out:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except figures.FigureError as e:
        fail(str(e))
