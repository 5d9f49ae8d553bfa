#!/usr/bin/env python3
"""Route the sequencer through the stock OpenROAD flow and print its worst slack and route violations."""
import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
RESULTS = "results/sky130hd/agoram_sequencer/base"
LOGS = "logs/sky130hd/agoram_sequencer/base"


def worst_slacks(report):
    """{(corner, "setup" or "hold"): worst slack in ns} from the slack report of flow/report_slack.tcl.

    Each table follows a 'scene CORNER CHECK' line, lists the worst slack of each path group, and ends
    at a blank line.
    """
    slacks = {}
    key = None
    for line in report.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "scene":
            if words[1] not in CORNERS or words[2] not in ("setup", "hold"):
                raise ValueError(f"unknown scene line: {line!r}")
            key = (words[1], words[2])
        elif not words:
            key = None
        elif key and words[0] != "Group" and not line.startswith("-"):
            try:
                value = float(words[-1])
            except ValueError:
                raise ValueError(f"unreadable slack line: {line!r}") from None
            slacks[key] = min(value, slacks.get(key, value))
    missing = [key for key in ((corner, check) for corner in CORNERS for check in ("setup", "hold")) if key not in slacks]
    if missing:
        raise ValueError(f"no slack for {missing}")
    return slacks


def worst(slacks, check):
    """The worst slack of one check over both corners."""
    return min(slacks[corner, check] for corner in CORNERS)


def route_violations(metrics):
    """Violations left after detailed routing, from the route step's metrics (JSON text)."""
    value = json.loads(metrics)["detailedroute__route__drc_errors"]
    if not isinstance(value, int) or value < 0:
        raise ValueError(f"unreadable route violation count: {value!r}")
    return value


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise SystemExit("FLOW_HOME must name the OpenROAD flow (ORFS)")
    for tool in ("yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise SystemExit(f"missing tool: {tool}")

    # A fresh folder every time, so that make never keeps a result from an older RTL
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"PROJECT_ROOT={ROOT}",
               f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    with open(work / "flow.log", "w") as log:
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise SystemExit(f"the flow failed, see {work / 'flow.log'}")

    report = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow/report_slack.tcl")],
                            env={**os.environ, "RESULTS_DIR": str(work / RESULTS)}, capture_output=True, text=True)
    (work / "slack.log").write_text(report.stdout + report.stderr)
    if report.returncode:
        raise SystemExit(f"the slack report failed, see {work / 'slack.log'}")
    return report.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="flow folder (default: $SIGNOFF_DIR/flow, else build/sequencer_flow)")
    args = parser.parse_args()
    work = args.work or (Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ
                         else ROOT / "build/sequencer_flow")
    work = work.resolve()

    report = run_flow(work)
    slacks = worst_slacks(report)
    violations = route_violations((work / LOGS / "5_2_route.json").read_text())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for (corner, check), value in sorted(slacks.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"flow_peak_mb = {usage.ru_maxrss / 1024:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"sequencer flow: {error}")
