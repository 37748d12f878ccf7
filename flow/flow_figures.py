"""Reads the OpenROAD flow's timing logs and detailed-route report of the
sequencer and prints its figures.

Usage: flow_figures.py --timing CORNER=LOG [--timing CORNER=LOG ...]
                       --route-report RPT --route-log LOG
"""
import argparse
import math
import re
import sys
from pathlib import Path

TIMING_NAMES = ("setup_slack_ns", "hold_slack_ns", "cell_count", "cell_area_um2")

# OpenSTA reports a slack of 1e30 or more where no path is timed
UNTIMED = 1e20

FIGURE = re.compile(r"^(\w+) = (\S+)$")
ENTRY = re.compile(r"^violation type: \S.*$")
SOURCES = re.compile(r"^\s+srcs:.*$")
BOX = re.compile(r"^\s+bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\)"
                 r" on Layer \S+$")
FINAL_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class FlowError(Exception):
    pass


def read_timing(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no timing log")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in TIMING_NAMES:
            continue
        name, text = match.groups()
        if name in found:
            raise FlowError(f"{path}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value) or abs(value) >= UNTIMED:
            raise FlowError(f"{path}: {name} = {text} means no path was timed")
        found[name] = value
    missing = [name for name in TIMING_NAMES if name not in found]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return found


def count_report(path):
    """Violations in a detailed-route report, each a type line, a sources
    line and a box line. An empty report is a clean route."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no detailed-route report")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"{path}: {len(lines)} lines, not whole entries of three")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not (ENTRY.match(kind) and SOURCES.match(sources) and BOX.match(box)):
            raise FlowError(f"{path}: unreadable entry at line {start + 1}: {kind!r}")
    return len(lines) // 3


def count_log(path):
    """The violation count of the last detailed-route iteration."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no detailed-route log")
    text = path.read_text()
    counts = [int(match.group(1)) for match in
              (FINAL_COUNT.search(line) for line in text.splitlines()) if match]
    if not counts:
        raise FlowError(f"{path}: no violation count")
    if ROUTE_DONE not in text:
        raise FlowError(f"{path}: detailed routing did not complete")
    return counts[-1]


def route_violations(report, log):
    in_report = count_report(report)
    in_log = count_log(log)
    if in_report != in_log:
        raise FlowError(f"{report} holds {in_report} violations, {log} ends with {in_log}")
    return in_report


def figures(timing, report, log):
    """timing maps each corner to its log. Returns the figures in print order."""
    if not timing:
        raise FlowError("no timing corner")
    corners = {corner: read_timing(path) for corner, path in timing.items()}
    result = {
        "setup_slack_ns": min(found["setup_slack_ns"] for found in corners.values()),
        "hold_slack_ns": min(found["hold_slack_ns"] for found in corners.values()),
        "route_violations": route_violations(report, log),
    }
    for corner, found in corners.items():
        result[f"setup_slack_{corner}_ns"] = found["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = found["hold_slack_ns"]
    cells = {(found["cell_count"], found["cell_area_um2"]) for found in corners.values()}
    if len(cells) != 1:
        raise FlowError(f"the corners read different netlists: {sorted(cells)}")
    count, area = cells.pop()
    if count != int(count):
        raise FlowError(f"cell_count = {count} is not whole")
    result["cell_count"] = int(count)
    result["cell_area_um2"] = area
    return result


def corner_log(text):
    corner, separator, path = text.partition("=")
    if not separator or not re.fullmatch(r"\w+", corner) or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=LOG, got {text!r}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing", type=corner_log, action="append", required=True)
    parser.add_argument("--route-report", required=True)
    parser.add_argument("--route-log", required=True)
    arguments = parser.parse_args(argv)
    timing = dict(arguments.timing)
    if len(timing) != len(arguments.timing):
        parser.error("a corner is given twice")
    try:
        result = figures(timing, arguments.route_report, arguments.route_log)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
