import argparse
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
STAGE = pathlib.Path("sky130hd") / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"(\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)")

# OpenSTA gives a slack of about 1e30 where no path is constrained.
UNCONSTRAINED_NS = 1e6


class FlowError(RuntimeError):
    pass


def corner_slacks(path):
    """{corner: (setup_ns, hold_ns)} from the flow's corner slack report"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path.name} missing, so the final report did not run")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        try:
            values = (float(match.group(2)), float(match.group(3))) if match else None
        except ValueError:
            values = None
        if values is None or not all(math.isfinite(value) for value in values):
            raise FlowError(f"{path.name} line {number} can't be read: {line.strip()!r}")
        if any(abs(value) >= UNCONSTRAINED_NS for value in values):
            raise FlowError(f"{path.name} line {number}: no constrained path at corner {match.group(1)}")
        if match.group(1) in found:
            raise FlowError(f"{path.name}: corner {match.group(1)} given twice")
        found[match.group(1)] = values
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"{path.name} has no line for corner {', '.join(missing)}")
    return found


def worst_slacks(slacks):
    """worst setup and hold slack over the slow and fast corners"""
    setup = min(slacks[corner][0] for corner in CORNERS)
    hold = min(slacks[corner][1] for corner in CORNERS)
    return setup, hold


def metrics(path, keys):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path.name} missing, so its stage did not finish")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} is garbled ({error})") from None
    values = {}
    for key in keys:
        value = found.get(key) if isinstance(found, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path.name} has no number for {key}")
        values[key] = value
    return values


def route_violations(path):
    """violations left by the last iteration of detailed routing"""
    key = "detailedroute__route__drc_errors"
    value = metrics(path, [key])[key]
    if value < 0 or value != int(value):
        raise FlowError(f"{pathlib.Path(path).name}: {key} is {value}, not a count")
    return int(value)


def design_size(path):
    """standard cells with the tap cells and without fill, their area in um2 and the core utilisation in percent"""
    keys = ["finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
            "finish__design__instance__utilization__stdcell"]
    values = metrics(path, keys)
    return int(values[keys[0]]), float(values[keys[1]]), 100.0 * float(values[keys[2]])


def figures(work):
    stage = pathlib.Path(work)
    reports = stage / "reports" / STAGE
    logs = stage / "logs" / STAGE
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    setup, hold = worst_slacks(slacks)
    cells, area, utilisation = design_size(logs / "6_report.json")
    result = {"setup_slack_ns": f"{setup:.4f}", "hold_slack_ns": f"{hold:.4f}",
              "route_violations": str(route_violations(logs / "5_2_route.json"))}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = f"{slacks[corner][0]:.4f}"
        result[f"hold_slack_{corner}_ns"] = f"{slacks[corner][1]:.4f}"
    result.update({"cells": str(cells), "area_um2": f"{area:.1f}", "utilisation_pct": f"{utilisation:.1f}"})
    return result


def run_flow(log_path):
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        child = subprocess.run([str(SCRIPT)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if child.returncode != 0:
        raise FlowError(f"flow script exited with code {child.returncode} (log in {log_path})")
    return time.monotonic() - start, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="pll_ctrl through OpenROAD-flow-scripts on sky130hd")
    parser.add_argument("--dir", help="folder for the flow's log (default $SIGNOFF_DIR, else build/flow_bench)")
    parser.add_argument("--reports", help="read the reports of a finished flow under this WORK_HOME, without running")
    args = parser.parse_args(argv)

    try:
        if args.reports:
            result = figures(args.reports)
        else:
            directory = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench")
            directory.mkdir(parents=True, exist_ok=True)
            wall, cpu = run_flow(directory.resolve() / "flow.log")
            result = figures(WORK)
            result.update({"wall_s": f"{wall:.0f}", "cpu_s": f"{cpu:.0f}"})
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 3
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
