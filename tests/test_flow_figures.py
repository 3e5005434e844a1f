"""flow/figures.py on short excerpts of the flow's files (tests/cases/flow/, written for these tests in
the formats of ORFS's metrics json and OpenSTA's report_checks), and flow/flow.py's refusal to run."""
import importlib.util
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")

_spec = importlib.util.spec_from_file_location("flow_figures", os.path.join(ROOT, "flow", "figures.py"))
figures = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(figures)


def case(name):
    return os.path.join(CASES, name)


# route violations: a known count, and every way the json can fail
def test_route_violations_reads_the_count():
    assert figures.route_violations(case("route_3.json")) == 3


def test_route_violations_not_the_first_iteration():
    # iter:0 holds 863 and iter:3 holds 4; only the final count is the figure
    assert figures.route_violations(case("route_3.json")) != 863


def test_antenna_nets_count():
    assert figures.count(case("route_3.json"), "detailedroute__antenna__violating__nets") == 1


# router iterations: the highest index plus one, not the first or last key nor the number of keys
def test_route_iterations_highest_index():
    assert figures.route_iterations(case("route_iter_19.json")) == 20
    assert figures.route_iterations(case("route_3.json")) == 4


@pytest.mark.parametrize("name", ["route_iter_garbled.json", "route_iter_not_count.json",
                                  "final_report.json", "route_truncated.json", "no_such_route.json"])
def test_route_iterations_unreadable_raises(name):
    with pytest.raises(figures.FigureError):
        figures.route_iterations(case(name))


# pins: off the left and right edges, where the Metal1 rails' via stacks meet the ring
def test_pins_kept_off_the_rails_edges():
    text = open(os.path.join(ROOT, "flow", "config.mk")).read()
    m = re.search(r"^export PLACE_PINS_ARGS\s*=\s*(.*)$", text, re.M)
    assert m, "PLACE_PINS_ARGS not set in flow/config.mk"
    args = m.group(1).split()
    assert "left:*" in args and "right:*" in args


@pytest.mark.parametrize("name", ["route_no_count.json", "route_garbled.json", "route_fraction.json",
                                  "route_truncated.json", "no_such_route.json"])
def test_route_violations_unreadable_raises(name):
    with pytest.raises(figures.FigureError):
        figures.route_violations(case(name))


# final report: areas and cell count
def test_final_report_area_and_count():
    assert figures.metric(case("final_report.json"), "finish__design__core__area") == 101962
    assert figures.metric(case("final_report.json"), "finish__design__instance__area__stdcell") == 36868.6
    assert figures.count(case("final_report.json"), "finish__design__instance__count__stdcell") == 2881


def test_final_report_missing_key_raises():
    with pytest.raises(figures.FigureError):
        figures.metric(case("final_report.json"), "finish__design__macro__area")


# worst slack: negative read as negative, the worst in either order
@pytest.mark.parametrize("name", ["setup_worst_first.rpt", "setup_worst_last.rpt"])
def test_worst_setup_slack_negative_either_order(name):
    assert figures.worst_slack(case(name)) == pytest.approx(-0.1234, abs=1e-9)


@pytest.mark.parametrize("name", ["hold_worst_first.rpt", "hold_worst_last.rpt"])
def test_worst_hold_slack_either_order(name):
    assert figures.worst_slack(case(name)) == pytest.approx(0.0715, abs=1e-9)


def test_violated_below_printed_digits_reads_negative():
    assert figures.worst_slack(case("violated_below_digits.rpt")) == pytest.approx(-1e-4, abs=1e-12)


@pytest.mark.parametrize("name", ["no_paths.rpt", "garbled_slack.rpt", "sign_disagrees.rpt",
                                  "no_such_report.rpt"])
def test_worst_slack_unreadable_raises(name):
    with pytest.raises(figures.FigureError):
        figures.worst_slack(case(name))


# check_setup: its warnings counted, none in a clean report
def test_check_warnings_counts_warning_lines_only():
    assert figures.check_warnings(case("check_two_warnings.rpt")) == 2
    assert figures.check_warnings(case("check_clean.rpt")) == 0


def test_check_warnings_missing_report_raises():
    with pytest.raises(figures.FigureError):
        figures.check_warnings(case("no_such_check.rpt"))


# the script: no figure without a flow
def test_flow_script_fails_without_flow_home(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow.py")], env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert " = " not in r.stdout


# the flow reads the same RTL as the model
def test_flow_rtl_list_is_the_models():
    sys.path.insert(0, ROOT)
    from model.run_model import RTL_FILES
    text = open(os.path.join(ROOT, "flow", "config.mk")).read()
    m = re.search(r"VERILOG_FILES = \$\(addprefix \$\(RTL_DIR\)/, \\\n((?:.*\\\n)*.*\))", text)
    assert m, "VERILOG_FILES not found in flow/config.mk"
    listed = m.group(1).replace("\\", " ").replace(")", " ").split()
    assert listed == RTL_FILES
