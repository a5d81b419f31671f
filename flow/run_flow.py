#!/usr/bin/env python3
# Front-end logic through the stock OpenROAD flow

import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
CONFIG = PROJECT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "frontend_logic"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]


class FlowError(Exception):
    pass


def work_folder():
    # Work under the run folder when signoff runs the bench, otherwise under build/.
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir).resolve() / "orfs"
    return PROJECT / "build" / "flow"


def run_stages(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")

    # Start from an empty folder so that no earlier result is reused.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Keep an outer make's flags and variables away from the flow's own make.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}

    for stage in STAGES:
        print(f"flow: {stage} ...", flush=True)
        started = time.monotonic()
        log_path = work / f"{stage}.log"
        command = [
            "make", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", stage,
        ]
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=work, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            tail = log_path.read_text(errors="replace").splitlines()[-20:]
            print("\n".join(tail), file=sys.stderr)
            raise FlowError(f"stage {stage} failed (exit {result.returncode}), see {log_path}")
        print(f"flow: {stage} done in {time.monotonic() - started:.0f} s", flush=True)


def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"missing metrics file {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics file {path}: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"unexpected content in {path}")
    return metrics


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"metric {key} missing from {source}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} in {source} is not a finite number: {value!r}")
    return value


def corner_slacks(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    slacks = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in ("setup", "hold"):
            raise FlowError(f"unexpected line in {path}: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"unreadable slack in {path}: {line!r}")
        if not math.isfinite(value):
            raise FlowError(f"slack in {path} is not finite: {line!r}")
        slacks[(fields[0], fields[1])] = value
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} slack at {corner} in {path}")
    return slacks


def check_derate(path):
    # Refuse figures timed without the 5% derate, early and late.
    if not path.is_file():
        raise FlowError(f"missing constraints {path}")
    lines = {" ".join(line.split()) for line in path.read_text().splitlines()}
    for line in ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"):
        if line not in lines:
            raise FlowError(f"'{line}' missing from {path}")


def route_violations(metrics, metrics_path, report_path):
    violations = metric(metrics, "detailedroute__route__drc_errors", metrics_path)
    if violations != int(violations) or violations < 0:
        raise FlowError(f"violation count in {metrics_path} is not a count: {violations}")
    if not report_path.is_file():
        raise FlowError(f"missing report {report_path}")
    listed = sum(1 for line in report_path.read_text().splitlines()
                 if line.strip().startswith("violation type:"))
    if listed != violations:
        raise FlowError(f"{report_path} lists {listed} violations, the metric {int(violations)}")
    return int(violations)


def results(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    finish_path = logs / "6_report.json"
    route_path = logs / "5_2_route.json"
    finish = read_metrics(finish_path)
    route = read_metrics(route_path)

    check_derate(work / "results" / PLATFORM / DESIGN / "base" / "6_final.sdc")

    # Take the worst of both corners, and of the flow's own worst over them.
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    worst = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            print(f"flow: {check} slack at {corner} {slacks[(corner, check)]:.4f} ns")
        overall = metric(finish, f"finish__timing__{check}__ws", finish_path)
        worst[check] = min([slacks[(corner, check)] for corner in CORNERS] + [overall])

    violations = route_violations(route, route_path, reports / "5_route_drc.rpt")

    area = metric(finish, "finish__design__instance__area__stdcell", finish_path)
    cells = metric(finish, "finish__design__instance__count__stdcell", finish_path)
    core = metric(finish, "finish__design__core__area", finish_path)
    die = metric(finish, "finish__design__die__area", finish_path)
    print(f"flow: {int(cells)} standard cells, cell area {area:.1f} um2, "
          f"core {core:.1f} um2, die {die:.1f} um2")
    return worst["setup"], worst["hold"], violations


def main():
    work = work_folder()
    print(f"flow: working in {work}", flush=True)
    try:
        run_stages(work)
        setup, hold, violations = results(work)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
