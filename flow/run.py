"""ladlux_ctrl through the stock OpenROAD flow"""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
CHECKS = ["setup", "hold"]
PERIOD_NS = 20.0
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
COUNTS = ["antenna_violations", "max_slew_violations", "max_capacitance_violations",
              "max_fanout_violations"]


class FlowError(Exception):
    pass


def log(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def parse_slacks(text):
    """Worst slack in ns for each corner and check, from check_final.tcl's output."""
    slacks = {}
    for corner, check, value in re.findall(r"^slack (\w+) (\w+) = (\S+)\s*$", text, re.M):
        try:
            slacks[corner, check] = float(value)
        except ValueError:
            raise FlowError(f"slack {corner} {check} is not a number: {value}")
    for corner in CORNERS:
        for check in CHECKS:
            slack = slacks.get((corner, check))
            if slack is None:
                raise FlowError(f"no {check} slack at the {corner} corner")
            # An unconstrained corner reads as an infinite slack.
            if not math.isfinite(slack) or slack > PERIOD_NS:
                raise FlowError(f"{check} slack at the {corner} corner is {slack} ns, so nothing was timed")
    return slacks


def parse_counts(text, names):
    counts = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise FlowError(f"{name} is missing or unreadable")
        counts[name] = int(found[0])
    return counts


def router_violations(route_log, drc_report):
    """The detailed router's last count, which its DRC report must list entry by entry."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the router's log gives no violation count")
    entries = 0
    for line in drc_report.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not re.match(r"\s+(srcs:|bbox =)", line):
            raise FlowError(f"unexpected line in the DRC report: {line.strip()}")
    if entries != int(counts[-1]):
        raise FlowError(f"the router counted {counts[-1]} violations and its report lists {entries}")
    return entries


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow(work, environment):
    make = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}", "FLOW_VARIANT=base"]
    with open(work / "make.log", "w") as make_log:
        for step in STEPS:
            start = time.monotonic()
            log(f"{step} ...")
            result = subprocess.run(make + [step], stdout=make_log, stderr=subprocess.STDOUT,
                                    env=environment, cwd=work)
            if result.returncode != 0:
                raise FlowError(f"{step} failed (exit {result.returncode}), see {work / 'make.log'}")
            log(f"{step} done in {time.monotonic() - start:.0f} s")


def check_final(work, results, environment):
    platform = Path(environment["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"
    environment = dict(environment, FLOW_RESULTS=str(results), FLOW_SDC=str(FLOW_DIR / "ladlux_ctrl.sdc"),
                       FLOW_SLOW_LIB=str(platform / LIBRARIES["slow"]),
                       FLOW_FAST_LIB=str(platform / LIBRARIES["fast"]))
    log("timing both corners and checking antennas on 6_final.odb")
    result = subprocess.run(["openroad", "-threads", "2", "-no_init", "-exit", str(FLOW_DIR / "check_final.tcl")],
                            capture_output=True, text=True, env=environment, cwd=work)
    (work / "check_final.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"check_final.tcl failed (exit {result.returncode}), see {work / 'check_final.log'}")
    return result.stdout


def figures(check_output, route_log, drc_report):
    slacks = parse_slacks(check_output)
    # Violations are the router's DRC count on the routed layout, the antenna
    # violations and the max slew, capacitance and fanout violators of both corners.
    counts = parse_counts(check_output, COUNTS)
    counts["router_violations"] = router_violations(route_log, drc_report)
    return slacks, counts


def summary(slacks, counts):
    return min(slacks.values()), sum(counts.values())


def main():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = run_dir / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Keep TMPDIR short, because Yosys's abc hangs under a long one.
    environment = dict(os.environ, TMPDIR="/tmp")
    start = time.monotonic()
    run_flow(work, environment)
    results = work / "results" / "ihp-sg13g2" / "ladlux_ctrl" / "base"
    check_output = check_final(work, results, environment)

    # Read the router's reports
    flow_log = work / "logs" / "ihp-sg13g2" / "ladlux_ctrl" / "base" / "5_2_route.log"
    drc_report = work / "reports" / "ihp-sg13g2" / "ladlux_ctrl" / "base" / "5_route_drc.rpt"
    slacks, counts = figures(check_output, read(flow_log), read(drc_report))

    for (corner, check), slack in sorted(slacks.items()):
        log(f"{check} slack at {corner}: {slack:.4f} ns")
    for name, count in counts.items():
        log(f"{name}: {count}")
    log(f"flow and checks took {time.monotonic() - start:.0f} s")
    slack_min, violations = summary(slacks, counts)
    print(f"slack_min_ns = {slack_min:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        log(f"error: {error}")
        sys.exit(1)
