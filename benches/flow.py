#!/usr/bin/env python3
"""lep_cal through the stock OpenROAD flow: final slack at both corners and violations."""
import json
import os
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "lep_cal", "config.mk")
STAGE = os.path.join("sky130hd", "lep_cal", "base")
CORNERS = ("slow", "fast")

# The corner report and the metrics come from one session, so they agree to
# the metrics' rounding.
AGREEMENT_NS = 0.01


class FlowError(Exception):
    pass


def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return os.path.join(signoff_dir, "flow")
    return os.path.join(ROOT, "build", "flow")


def run_flow(work):
    """Run the whole flow afresh in work, returning its wall and CPU seconds."""
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = os.path.join(flow_home, "Makefile")
    if not os.path.isfile(makefile):
        raise FlowError(f"no flow Makefile at '{makefile}' (FLOW_HOME)")

    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    log = os.path.join(work, "flow.log")
    command = ["make", "-f", makefile, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}")
    return wall, cpu


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")


def number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path} has no number for {key}")
    return value


def read_corner_slack(path):
    """Worst slack by (corner, 'setup' or 'hold') from the flow's corner report."""
    slack = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")
    for line in lines:
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise FlowError(f"{path}: unexpected line '{line}'")
        try:
            slack[(fields[0], fields[1])] = float(fields[2])
        except ValueError:
            raise FlowError(f"{path}: unexpected line '{line}'")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise FlowError(f"{path} has no {check} slack at the {corner} corner")
    return slack


def figures(work):
    logs = os.path.join(work, "logs", STAGE)
    reports = os.path.join(work, "reports", STAGE)

    corner_path = os.path.join(reports, "6_corner_slack.rpt")
    slack = read_corner_slack(corner_path)

    # Cross-check against the flow's own metrics
    final_path = os.path.join(logs, "6_report.json")
    final = read_json(final_path)
    for check, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        worst = min(slack[(corner, check)] for corner in CORNERS)
        reported = number(final, key, final_path)
        if abs(worst - reported) > AGREEMENT_NS:
            raise FlowError(f"{check} slack {worst:.4f} ns in {corner_path} against "
                            f"{reported:.4f} ns in {final_path}")

    route_path = os.path.join(logs, "5_2_route.json")
    route = read_json(route_path)
    drc_errors = number(route, "detailedroute__route__drc_errors", route_path)
    antenna_nets = number(route, "detailedroute__antenna__violating__nets", route_path)

    result = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            result[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
    result["drc_errors"] = drc_errors
    result["antenna_nets"] = antenna_nets
    result["setup_slack_ns"] = min(slack[(corner, "setup")] for corner in CORNERS)
    result["hold_slack_ns"] = min(slack[(corner, "hold")] for corner in CORNERS)
    result["violations"] = drc_errors + antenna_nets
    return result


def main():
    work = work_folder()
    try:
        wall, cpu = run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"# flow in {work}: {wall:.0f} s wall, {cpu:.0f} s CPU")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
