#!/usr/bin/env python3
"""Stock OpenROAD flow of the output path through detailed routing, then its worst slacks and the
router's remaining violations."""
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "lasmir_out"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
CLOCK_GROUP = "oclk"
NUM_CORES = 2   # signoff runs other benches beside this one
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
ROUTE_METRIC = "detailedroute__route__drc_errors"

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
HEADER_LINE = re.compile(r"^(Path Group|Path Type|Corner):\s*(\S+)\s*$")


class FlowError(RuntimeError):
    pass


# TIMING REPORTS
def path_slacks(text, corner, check):
    """Slack of each path in one report_checks report, in ns. Every path must carry the check's
    path type and the corner, and the clock's own group must be among them."""
    if not text.strip():
        raise FlowError(f"the {check} report at {corner} is empty")
    paths = text.split("Startpoint:")
    if paths[0].strip() or len(paths) < 2:
        raise FlowError(f"the {check} report at {corner} lists no path")
    slacks, groups = [], []
    for path in paths[1:]:
        fields, found = {}, []
        for line in path.split("\n"):
            header = HEADER_LINE.match(line)
            if header:
                fields[header[1]] = header[2]
            slack = SLACK_LINE.match(line)
            if slack:
                found.append(slack)
        if len(found) != 1:
            raise FlowError(f"a path of the {check} report at {corner} has {len(found)} slack lines")
        if fields.get("Path Type") != CHECKS[check] or fields.get("Corner") != corner:
            raise FlowError(f"a path of the {check} report at {corner} reads type {fields.get('Path Type')}"
                            f" at corner {fields.get('Corner')}")
        value, verdict = float(found[0][1]), found[0][2]
        if (value < 0) != (verdict == "VIOLATED"):
            raise FlowError(f"slack {value} ns is marked {verdict} in the {check} report at {corner}")
        slacks.append(value)
        groups.append(fields.get("Path Group"))
    if CLOCK_GROUP not in groups:
        raise FlowError(f"the {check} report at {corner} has no path of clock {CLOCK_GROUP}")
    return slacks


def worst_slack(reports, check):
    """The worst slack over the corners, from a report text for each corner."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise FlowError(f"no {check} report at {', '.join(missing)}")
    return min(min(path_slacks(reports[corner], corner, check)) for corner in CORNERS)


def read_timing(folder):
    """Worst setup and hold slack from the reports that flow/timing.tcl wrote in folder."""
    problems = (folder / "check_setup.rpt").read_text()
    if problems.strip():
        raise FlowError(f"the constraints are incomplete:\n{problems.strip()}")
    figures = {}
    for check in CHECKS:
        reports = {corner: (folder / f"{check}_{corner}.rpt").read_text() for corner in CORNERS}
        figures[check] = worst_slack(reports, check)
    return figures


# ROUTER
def route_violations(drc_text, metrics_text):
    """Violations left by the detailed router: the entries of its DRC report, which must agree
    with the count that the flow records in the route stage's metrics."""
    entries = len(re.findall(r"(?m)^violation type:", drc_text))
    boxes = len(re.findall(r"(?m)^\s*bbox = \(.*\) - \(.*\) on Layer \S+\s*$", drc_text))
    if entries != boxes:
        raise FlowError(f"the DRC report has {entries} violations but {boxes} locations")
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from error
    recorded = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(recorded, int) or isinstance(recorded, bool):
        raise FlowError(f"the route metrics hold no count {ROUTE_METRIC}")
    if recorded != entries:
        raise FlowError(f"the route metrics count {recorded} violations and the DRC report {entries}")
    return entries


# FLOW
def environment(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    env = dict(os.environ)
    # Yosys's abc hangs where TMPDIR is long.
    env.update(TMPDIR="/tmp", NUM_CORES=str(NUM_CORES), WORK_HOME=str(work))
    return env


def run_flow(work, env):
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", "route"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the flow stopped with status {result.returncode} (see {work / 'flow.log'})")


def flow_settings(work, env, names):
    """Settings as the flow's Makefile resolves them from flow/config.mk and the platform."""
    command = ["make", "-s", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}"]
    result = subprocess.run(command + [f"print-{name}" for name in names], cwd=work, env=env,
                            capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"the flow's Makefile gave no settings: {result.stderr.strip()}")
    settings = {}
    for line in result.stdout.split("\n"):
        name, colon, value = line.partition(":")
        if colon and name.strip() in names:
            settings[name.strip()] = value.strip()
    empty = [name for name in names if not settings.get(name)]
    if empty:
        raise FlowError(f"the flow's Makefile leaves {', '.join(empty)} empty")
    return settings


def run_timing(work, env):
    folder = work / "timing"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    settings = flow_settings(work, env, ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES"))
    env = dict(env, **settings, TIMING_ODB=str(work / f"results/{PLATFORM}/{DESIGN}/base/5_route.odb"),
               TIMING_SDC=str(FLOW / f"{DESIGN}.sdc"), TIMING_DIR=str(folder))
    command = ["openroad", "-exit", "-no_init", "-threads", str(NUM_CORES), str(FLOW / "timing.tcl")]
    with open(folder / "timing.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the timing run stopped with status {result.returncode} (see {folder / 'timing.log'})")
    return folder


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    env = environment(work)
    run_flow(work, env)
    timing = read_timing(run_timing(work, env))
    reports = work / f"reports/{PLATFORM}/{DESIGN}/base"
    logs = work / f"logs/{PLATFORM}/{DESIGN}/base"
    violations = route_violations((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.json").read_text())
    print(f"setup_slack_ns = {timing['setup']:.4f}")
    print(f"hold_slack_ns = {timing['hold']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
