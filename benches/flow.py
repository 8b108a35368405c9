#!/usr/bin/env python3
"""flow bench: lna_ctrl through the stock OpenROAD flow, timed at its slow and fast corners."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run_flow.sh"
CORNERS = ("slow", "fast")
COUNTS = ("route_drc_violations", "final_drc_violations", "antenna_violations", "unrouted_nets",
          "cells", "fill_tap_cells")
AREAS = ("core_area_um2", "die_area_um2")
SLACKS = tuple(f"{check}_slack_{corner}_ns" for check in ("setup", "hold") for corner in CORNERS)

# The bench has 20 minutes in the sign-off, and the flow takes about one.
FLOW_SECONDS = 18 * 60


class FlowError(Exception):
    pass


# Report parsing

def parse_report(text):
    """The report's 'name = number' lines, each expected name exactly once and each number finite."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match is None:
            raise FlowError(f"garbled report line '{line.strip()}'")
        name, word = match.groups()
        if name in values:
            raise FlowError(f"'{name}' appears twice in the report")
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"garbled number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise FlowError(f"'{name}' is not finite: {word}")
        if name in COUNTS and (value < 0 or value != int(value)):
            raise FlowError(f"'{name}' is not a count: {word}")
        values[name] = value

    missing = [name for name in SLACKS + COUNTS + AREAS if name not in values]
    if missing:
        raise FlowError(f"the report has no {', '.join(missing)}")
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return parse_report(path.read_text())


def figures(values):
    """The bench's figures from a parsed report."""
    # The router's own count and the re-check of the final layout both go in, so a
    # marker that both find counts twice; for a limit of zero that does not matter.
    violations = sum(int(values[name]) for name in
                     ("route_drc_violations", "final_drc_violations", "antenna_violations", "unrouted_nets"))
    result = {
        "violations": violations,
        "setup_slack_ns": min(values[f"setup_slack_{corner}_ns"] for corner in CORNERS),
        "hold_slack_ns": min(values[f"hold_slack_{corner}_ns"] for corner in CORNERS),
    }
    for name in SLACKS:
        result[name] = values[name]
    result["cells"] = int(values["cells"])
    for name in AREAS:
        result[name] = values[name]
    return result


# Run

def run_flow(script, work, seconds=FLOW_SECONDS):
    """Run the flow script into work and return the figures of its report; its output goes to flow_run.log."""
    if not Path(script).is_file():
        raise FlowError(f"no flow script {script}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    report = work / "report.txt"
    report.unlink(missing_ok=True)
    log = work / "flow_run.log"
    try:
        with log.open("w") as stream:
            result = subprocess.run(["bash", str(script), str(work)], stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow timed out after {seconds} s (log in {log})") from None
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-15:]
        raise FlowError(f"the flow exited with status {result.returncode} (log in {log}):\n" + "\n".join(tail))
    return figures(read_report(report))


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("flow: SIGNOFF_DIR is not set; it names the folder for the flow's run")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    try:
        result = run_flow(SCRIPT, work)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
