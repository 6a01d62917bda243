#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_figures.py    Violations and derated slack of the sequencer flow
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROUTE_LOG = "logs/ihp-sg13g2/flecam_seq/base/5_2_route.log"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------ routing
def route_violations(text):
    """Violations left by the detailed router and its antenna check."""
    if "DRT-0198" not in text:
        raise FlowError("detailed routing did not complete")
    routed = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not routed:
        raise FlowError("no violation count from the detailed router")
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError("no antenna check after detailed routing")
    return int(routed[-1]) + int(nets[-1]) + int(pins[-1])


# ------------------------------------------------------------------ timing
def worst_slacks(text):
    """Worst setup and hold slack (ns) over every path that OpenSTA reported."""
    worst = {"max": None, "min": None}
    kind = None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("Path Type:"):
            kind = words[-1]
            if kind not in worst:
                raise FlowError(f"unknown path type: {line}")
        elif "slack (" in line:
            if kind is None:
                raise FlowError(f"slack before any path type: {line}")
            try:
                slack = float(words[0])
            except ValueError:
                raise FlowError(f"unreadable slack: {line}") from None
            if worst[kind] is None or slack < worst[kind]:
                worst[kind] = slack
            kind = None
    for kind, slack in worst.items():
        if slack is None:
            raise FlowError(f"no {kind} path reported")
    return worst["max"], worst["min"]


# ------------------------------------------------------------------ main
def main(work):
    work = Path(work)
    try:
        route_log = work / ROUTE_LOG
        if not route_log.is_file():
            raise FlowError(f"{route_log} is missing")
        violations = route_violations(route_log.read_text(errors="replace"))

        slacks = []
        for corner in CORNERS:
            log = work / f"sta_{corner}.log"
            if not log.is_file():
                raise FlowError(f"{log} is missing")
            setup, hold = worst_slacks(log.read_text(errors="replace"))
            print(f"{corner}_setup_slack_ns = {setup:.3f}")
            print(f"{corner}_hold_slack_ns = {hold:.3f}")
            slacks += [setup, hold]
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"worst_slack_ns = {min(slacks):.3f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
