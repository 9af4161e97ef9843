#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
LOGS = WORK / "logs" / "sky130hd" / "column_ctrl" / "base"
CORNERS = ("slow", "fast")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def make(log_name, *targets):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={WORK}", *targets]
    log = WORK / log_name
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status:
        fail(f"{' '.join(targets)} stopped with status {status}, see {log}")
    return log.read_text()


def metric(stage, key):
    path = LOGS / f"{stage}.json"
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError):
        fail(f"no {key} in {path}")
    if not isinstance(value, (int, float)) or value < 0:
        fail(f"{key} in {path} reads {value!r}")
    return value


def main():
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")
    started = time.monotonic()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    make("finish.log", "finish")

    # Routing: the router's last count, then check_antennas after the last antenna repair
    drc = metric("5_2_route", "detailedroute__route__drc_errors")
    antenna = metric("5_2_route", "detailedroute__antenna__violating__nets")

    # Slack at each corner on the final layout with its extracted parasitics
    report = make("slack.log", "run", f"RUN_SCRIPT={FLOW_DIR / 'slack.tcl'}",
                  "RUN_LOG_NAME_STEM=slack")
    slack = {}
    for kind, corner, check, value in re.findall(r"^(slack|capture) (\w+) (setup|hold) (\S+)$", report,
                                                 re.M):
        try:
            slack[kind, corner, check] = float(value)
        except ValueError:
            fail(f"{kind} {corner} {check} reads {value!r} in {WORK / 'slack.log'}")
    for corner in CORNERS:
        for kind in ("slack", "capture"):
            for check in ("setup", "hold"):
                if not math.isfinite(slack.get((kind, corner, check), math.nan)):
                    fail(f"no {kind} {check} slack at the {corner} corner in {WORK / 'slack.log'}")
        print(f"{corner} corner: setup slack {slack['slack', corner, 'setup']:.3f} ns, "
              f"hold slack {slack['slack', corner, 'hold']:.3f} ns; capture flops to CLK: setup "
              f"{slack['capture', corner, 'setup']:.3f} ns, hold {slack['capture', corner, 'hold']:.3f} ns")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"routing: {drc} detailed-route DRC violations, {antenna} nets with antenna violations")
    print(f"CPU time of the flow: {usage.ru_utime + usage.ru_stime:.0f} s, "
          f"wall time {time.monotonic() - started:.0f} s")
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {min(slack['slack', corner, 'setup'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack['slack', corner, 'hold'] for corner in CORNERS):.4f}")


if __name__ == "__main__":
    main()
