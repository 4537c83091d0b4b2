"""Calibration logic through the stock OpenROAD flow for ihp-sg13g2: routing and slack at the slow and fast corners."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "srx_cal"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    """A report of the flow is missing or can't be read."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"no report {path}: {error.strerror}") from error


def route_violations(log):
    """Violations left by the last iteration of detailed routing, from its log."""
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    return int(counts[-1])


def drc_report_violations(report):
    """Violations listed in detailed routing's DRC report (empty when clean)."""
    entries = re.findall(r"^violation type:", report, re.MULTILINE)
    if report.strip() and not entries:
        raise FlowError("the detailed-route DRC report has text but no violation entries")
    return len(entries)


def antenna_violations(log):
    """The larger of the violating nets and pins of the last antenna check in the log."""
    nets = re.findall(r"Found (\d+) net violations", log)
    pins = re.findall(r"Found (\d+) pin violations", log)
    if not nets or not pins:
        raise FlowError("the detailed-route log has no antenna check")
    return max(int(nets[-1]), int(pins[-1]))


def corner_slacks(report, corner):
    """Worst setup and hold slack (ns) of the paths in one corner's report_checks output."""
    paths = report.split("Startpoint:")[1:]
    if not paths:
        raise FlowError(f"no timing path in the {corner} report")
    worst = {"max": None, "min": None}
    for path in paths:
        kind = re.search(r"Path Type: (max|min)\b", path)
        named = re.search(r"Corner: (\S+)", path)
        slack = re.search(r"(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", path)
        if not (kind and named and slack):
            raise FlowError(f"a path of the {corner} report has no type, corner or slack")
        if named.group(1) != corner:
            raise FlowError(f"a path of the {corner} report is timed at corner {named.group(1)}")
        value = float(slack.group(1))
        previous = worst[kind.group(1)]
        worst[kind.group(1)] = value if previous is None else min(previous, value)
    if worst["max"] is None or worst["min"] is None:
        raise FlowError(f"the {corner} report lacks setup or hold paths")
    return worst["max"], worst["min"]


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    route_log = read(logs / "5_2_route.log")
    result = {
        "drc_violations": max(route_violations(route_log), drc_report_violations(read(reports / "5_route_drc.rpt"))),
        "antenna_violations": antenna_violations(route_log),
    }
    for corner in CORNERS:
        setup, hold = corner_slacks(read(reports / f"6_slack_{corner}.rpt"), corner)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    return result


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the stock flow")

    # a stale report must never count, so the work folder starts empty
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
               f"FLOW_HOME={flow_home}", "NUM_CORES=1"]
    with open(work / "make.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"the flow stopped with status {status}, see {work / 'make.log'}")


def main():
    work = ROOT / "build" / "flow"
    run_flow(work)
    for name, value in figures(work).items():
        print(f"{name} = {value:g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
