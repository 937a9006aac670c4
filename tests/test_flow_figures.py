"""Short tests of the flow script's report reader."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run.py"

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CHECK = (CASES / "flow_check_final.txt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()


def slack_lines(values):
    return "".join(f"slack {corner} {check} = {value}\n" for (corner, check), value in values.items())


def test_known_reports_give_known_figures():
    slacks, counts = flow.figures(CHECK, ROUTE_LOG, DRC_REPORT)
    assert slacks[("slow", "setup")] == pytest.approx(8.6475)
    assert slacks[("fast", "hold")] == pytest.approx(0.0860)
    assert counts == {"antenna_violations": 2, "max_slew_violations": 0, "max_capacitance_violations": 0,
                      "max_fanout_violations": 1, "router_violations": 2}
    assert flow.summary(slacks, counts) == (pytest.approx(0.0860), 5)


@pytest.mark.parametrize("worst", [("slow", "setup"), ("fast", "hold")])
def test_worst_slack_is_found_in_either_order(worst):
    values = {(corner, check): 1.0 for corner in flow.CORNERS for check in flow.CHECKS}
    values[worst] = -0.25
    for order in (list(values), list(reversed(values))):
        slacks = flow.parse_slacks(slack_lines({key: values[key] for key in order}))
        assert flow.summary(slacks, {"router_violations": 0}) == (-0.25, 0)


def test_clean_reports_count_nothing():
    route_log = "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.router_violations(route_log, "") == 0


def test_missing_corner_fails():
    text = CHECK.replace("slack fast hold = 0.0860\n", "")
    with pytest.raises(flow.FlowError, match="hold slack at the fast"):
        flow.parse_slacks(text)


@pytest.mark.parametrize("value", ["nan", "0.08ns", "1000000000000000019884624838656.0000"])
def test_garbled_or_untimed_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(CHECK.replace("0.0860", value))


def test_missing_count_fails():
    with pytest.raises(flow.FlowError, match="antenna_violations"):
        flow.figures(CHECK.replace("antenna_violations = 2\n", ""), ROUTE_LOG, DRC_REPORT)


def test_garbled_count_fails():
    with pytest.raises(flow.FlowError, match="max_fanout_violations"):
        flow.figures(CHECK.replace("max_fanout_violations = 1", "max_fanout_violations = -1"),
                     ROUTE_LOG, DRC_REPORT)


def test_router_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.router_violations("[INFO DRT-0198] Complete detail routing.\n", DRC_REPORT)


def test_report_that_disagrees_with_the_log_fails():
    short_report = "".join(DRC_REPORT.splitlines(keepends=True)[:3])
    with pytest.raises(flow.FlowError, match="counted 2"):
        flow.router_violations(ROUTE_LOG, short_report)


def test_garbled_report_fails():
    with pytest.raises(flow.FlowError, match="unexpected line"):
        flow.router_violations(ROUTE_LOG, DRC_REPORT + "Segmentation fault\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_failed_flow_prints_no_figure(tmp_path):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("synth:\n\t@echo no yosys; exit 1\n")
    environment = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "synth failed" in result.stderr
