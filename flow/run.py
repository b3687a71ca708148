#!/usr/bin/env python3
"""Runs OpenROAD-flow-scripts on trim_search for sky130hd and prints its slack and routing violations."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "trim_search"
VARIANT = "base"
NUM_CORES = 2
TIMEOUT = 3 * 3600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LAYOUT = [re.compile(pattern) for pattern in (
    r"(?:max|min)_delay/(?:setup|hold) group \S+(?: \S+)*",
    r"Required\s+Actual",
    r"Endpoint\s+Delay\s+Delay\s+Slack",
    r"-+",
)]
ENDPOINT = re.compile(rf"\S+(?: \(\S+\))?\s+{NUMBER}\s+{NUMBER}\s+({NUMBER}) \((?:MET|VIOLATED)\)")


class FlowError(Exception):
    pass


def run_folder():
    if not os.environ.get("SIGNOFF_DIR"):
        return Path(tempfile.mkdtemp(prefix="trim_search_flow_"))
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_flow(work):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {flow_home}")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={NUM_CORES}", "finish"]
    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    log = work / "flow.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment,
                                timeout=TIMEOUT)
    if result.returncode != 0:
        raise FlowError(f"flow failed with exit code {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# slack from flow/corner_slack.tcl: a section for each check, each holding report_checks tables
# in its end format, one for each path group
def worst_slack(text, check, scene):
    sections = re.split(r"^check (\S+) (\S+)[ \t]*$", text, flags=re.MULTILINE)
    values = None
    for index in range(1, len(sections) - 1, 3):
        if (sections[index], sections[index + 1]) != (check, scene):
            continue
        if values is not None:
            raise FlowError(f"{check} at {scene} reported twice")
        values = []
        for line in sections[index + 2].splitlines():
            line = line.strip()
            match = ENDPOINT.fullmatch(line)
            if match:
                values.append(float(match.group(1)))
            elif line and not any(pattern.fullmatch(line) for pattern in LAYOUT):
                raise FlowError(f"unparsed line in the slack report: {line}")
    if values is None:
        raise FlowError(f"no {check} section for {scene} in the slack report")
    if not values:
        raise FlowError(f"no endpoint under {check} at {scene} in the slack report")
    return min(values)


def drc_violations(text):
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("detailed routing log gives no violation count")
    return int(counts[-1])


def antenna_violations(text):
    nets = re.findall(r"Found (\d+) net violations", text)
    if not nets:
        raise FlowError("antenna check gives no violation count")
    return int(nets[-1])


def results(work):
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    slack = read(reports / "6_corner_slack.rpt")
    route = read(logs / "5_2_route.log")
    return {
        "setup_slack_ns": worst_slack(slack, "setup", "slow"),
        "hold_slack_ns": worst_slack(slack, "hold", "fast"),
        "route_violations": drc_violations(route) + antenna_violations(route),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", type=Path, help="read the reports of an earlier run in this folder")
    arguments = parser.parse_args()
    try:
        if arguments.reports:
            work = arguments.reports.resolve()
        else:
            work = run_folder()
            print(f"run folder {work}", file=sys.stderr)
            run_flow(work)
        figures = results(work)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 2
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
