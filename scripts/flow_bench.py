#!/usr/bin/env python3
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
STAGE = pathlib.Path("sky130hd") / "cal_fsm" / "base"


class BenchError(Exception):
    pass


def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no {what} at {path}")
    return path.read_text(errors="replace")


# SLACK BY CORNER
def parse_slacks(text):
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (\S+) (setup|hold) (-?\d+\.\d+)\s*", line)
        if not match:
            raise BenchError(f"unreadable slack line '{line.strip()}'")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS:
            raise BenchError(f"slack line for unknown corner '{corner}'")
        if (corner, check) in slacks:
            raise BenchError(f"two {check} slacks for corner {corner}")
        # An unconstrained design reports the timer's infinity
        if abs(value) >= 1e3:
            raise BenchError(f"{check} slack {value:g} ns at corner {corner}: nothing is constrained")
        slacks[(corner, check)] = value

    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise BenchError(f"no {check} slack for corner {corner}")
    return slacks


def worst(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


# FLOW METRICS
def read_metrics(path):
    text = read_text(path, "metrics file")
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise BenchError(f"{path} holds no metrics object")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"no numeric '{key}' in {path}")
    return value


def count_violations(text):
    lines = text.splitlines()
    count = sum(1 for line in lines if line.startswith("violation type:"))
    if count != sum(1 for line in lines if line.strip().startswith("bbox =")):
        raise BenchError("the route DRC report has violations without a box, or boxes without a violation")
    return count


def route_violations(route_metrics_path, drc_report_path):
    metrics = read_metrics(route_metrics_path)
    counted = metric(metrics, "detailedroute__route__drc_errors", route_metrics_path)
    if counted != int(counted) or counted < 0:
        raise BenchError(f"route violation count {counted} is not a count")
    listed = count_violations(read_text(drc_report_path, "route DRC report"))
    if listed != counted:
        raise BenchError(f"the router counted {int(counted)} violations but its report lists {listed}")
    return int(counted)


# CONSTRAINTS
def check_derates(text):
    for edge, factor in DERATES.items():
        found = [float(value) for value in
                 re.findall(rf"^set_timing_derate\s+-{edge}\s+(\d+\.\d*)\s*$", text, re.MULTILINE)]
        if found != [factor]:
            raise BenchError(f"the final SDC does not set one {edge} derate of {factor}")


# FIGURES
def figures(slack_log, route_metrics_path, drc_report_path, final_sdc):
    check_derates(read_text(final_sdc, "final SDC"))
    slacks = parse_slacks(read_text(slack_log, "slack log"))
    return {
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
        "route_violations": route_violations(route_metrics_path, drc_report_path),
    }


def folder_figures(work):
    work = pathlib.Path(work)
    return figures(work / "slack.log",
                   work / "logs" / STAGE / "5_2_route.json",
                   work / "reports" / STAGE / "5_route_drc.rpt",
                   work / "results" / STAGE / "6_final.sdc")


# RUN
def run_flow(work):
    flow = subprocess.run(["sh", str(RUN_SCRIPT), str(work)], cwd=ROOT, capture_output=True, text=True)
    if flow.returncode != 0:
        raise BenchError(f"the flow failed ({flow.returncode}):\n{flow.stderr.strip()}")

    environment = dict(os.environ, FLOW_VARS=str(work / "objects" / STAGE / "vars.tcl"))
    timing = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(SLACK_SCRIPT)],
                            cwd=work, env=environment, capture_output=True, text=True)
    log = work / "slack.log"
    log.write_text(timing.stdout + timing.stderr)
    if timing.returncode != 0:
        raise BenchError(f"openroad failed on the final layout ({timing.returncode}), see {log}")


def main(arguments):
    if len(arguments) > 1:
        print("usage: flow_bench.py [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow_bench: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = pathlib.Path(folder).resolve()

    try:
        run_flow(work)
        result = folder_figures(work)
    except (BenchError, OSError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
