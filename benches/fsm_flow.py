#!/usr/bin/env python3
# ==============================================================================================
# fsm_flow.py  vco_cal through the stock OpenROAD flow, slack and routing
# ==============================================================================================

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = ("logs", "objects", "reports", "results")
CORNERS = ("slow", "fast")

# Agreement between the hook's figures and ORFS's own metrics.
SLACK_AGREE_NS = 1e-3
AREA_AGREE_UM2 = 0.5


class FlowError(Exception):
    pass


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "fsm_flow"


def run_flow(work, log_path):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")

    # stale reports must never stand in for this run's
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    start = time.monotonic()
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log_path}")
    return usage.ru_utime + usage.ru_stime, wall


def read_json(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable report {path}: {error}")


def metric(metrics, key, path):
    if key not in metrics or not isinstance(metrics[key], (int, float)):
        raise FlowError(f"no {key} in {path}")
    return metrics[key]


def read_figures(path):
    """6_figures.rpt from flow/final_figures.tcl: 'name [corner] value' a line."""
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    figures = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) not in (2, 3):
            raise FlowError(f"unreadable line in {path}: {line!r}")
        try:
            value = float(fields[-1])
        except ValueError:
            raise FlowError(f"unreadable line in {path}: {line!r}")
        figures[tuple(fields[:-1])] = value
    return figures


def figure(figures, key, path):
    if key not in figures:
        raise FlowError(f"no {' '.join(key)} in {path}")
    value = figures[key]
    # OpenSTA gives an unconstrained corner a slack of about 1e30
    if not abs(value) < 1e6:
        raise FlowError(f"{' '.join(key)} = {value} in {path}: nothing was timed")
    return value


def route_violations(reports, logs):
    route_json = logs / "5_2_route.json"
    violations = metric(read_json(route_json), "detailedroute__route__drc_errors", route_json)

    # the router's own list after its last iteration, one 'violation type' a marker
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"missing report {drc_report}")
    listed = len(re.findall(r"^\s*violation type", drc_report.read_text(), re.MULTILINE))
    if listed != violations:
        raise FlowError(f"{drc_report} lists {listed} violations, the metric says {violations}")
    return int(violations)


def main():
    work = work_folder()
    log_path = work / "flow.log"
    try:
        cpu, wall = run_flow(work, log_path)

        design = Path("ihp-sg13g2") / "vco_cal" / "base"
        reports = work / "reports" / design
        logs = work / "logs" / design

        figures_path = reports / "6_figures.rpt"
        figures = read_figures(figures_path)
        setup = min(figure(figures, ("setup_slack_ns", corner), figures_path) for corner in CORNERS)
        hold = min(figure(figures, ("hold_slack_ns", corner), figures_path) for corner in CORNERS)
        area = figure(figures, ("area_um2",), figures_path)
        cells = figure(figures, ("cells",), figures_path)

        # ORFS's own metrics of the same session must agree
        final_json = logs / "6_report.json"
        final = read_json(final_json)
        checks = (
            ("finish__timing__setup__ws", setup, SLACK_AGREE_NS),
            ("finish__timing__hold__ws", hold, SLACK_AGREE_NS),
            ("finish__design__instance__area__stdcell", area, AREA_AGREE_UM2),
            ("finish__design__instance__count__stdcell", cells, 0.5),
        )
        for key, value, tolerance in checks:
            theirs = metric(final, key, final_json)
            if abs(theirs - value) > tolerance:
                raise FlowError(f"{key} = {theirs} in {final_json}, {value} in {figures_path}")

        violations = route_violations(reports, logs)

        # Liberty's slew, capacitance and fanout limits, each a count of pins over
        electrical = {name: int(metric(final, f"finish__timing__drv__max_{name}", final_json))
                      for name in ("slew", "cap", "fanout")}
    except FlowError as error:
        print(f"fsm_flow: {error}", file=sys.stderr)
        if log_path.is_file():
            tail = log_path.read_text(errors="replace").splitlines()[-30:]
            print("\n".join(tail), file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[('setup_slack_ns', corner)]:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[('hold_slack_ns', corner)]:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    for name, count in electrical.items():
        print(f"{name}_violations = {count}")
    print(f"area_um2 = {area:.1f}")
    print(f"cells = {int(cells)}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
