#!/usr/bin/env python3
"""Maytrip sequencer flow figures from the timing logs and the router's report."""

import argparse
import math
import re
import sys

FIGURE = re.compile(r"^(sta_[a-z_]+) = (\S+)\s*$")
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
# Lines of the router's violation report
DRC_LINE = re.compile(r"^\s*(violation type:|srcs:|bbox\s*=|congestion information:|comment:)")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        raise ReportError(f"{path}: not text")


def number(text, path, name):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: {name} is not a number: {text!r}")
    if not math.isfinite(value):
        raise ReportError(f"{path}: {name} is not finite: {text!r}")
    return value


def timing(path):
    """Corner name, setup and hold slack from one corner's timing log."""
    figures = {}
    annotation = {}
    for line in read(path).splitlines():
        found = UNANNOTATED.match(line)
        if found:
            annotation[found.group(2)] = int(found.group(1))
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise ReportError(f"{path}: {name} printed twice")
        figures[name] = value
    for name in ("sta_corner", "sta_setup_slack_ns", "sta_hold_slack_ns", "sta_open_outputs", "sta_done"):
        if name not in figures:
            raise ReportError(f"{path}: no {name}")
    if figures["sta_done"] != "1":
        raise ReportError(f"{path}: timing did not finish")
    # Every net that drives something carries parasitics
    if len(annotation) != 2:
        raise ReportError(f"{path}: no parasitic annotation report")
    if annotation["partially unannotated"] or annotation["unannotated"] != int(figures["sta_open_outputs"]):
        raise ReportError(f"{path}: {annotation['unannotated']} unannotated and "
                          f"{annotation['partially unannotated']} partly annotated drivers, "
                          f"{figures['sta_open_outputs']} of them open")
    # An unconstrained design reports an infinite or huge slack
    setup = number(figures["sta_setup_slack_ns"], path, "setup slack")
    hold = number(figures["sta_hold_slack_ns"], path, "hold slack")
    for name, value in (("setup", setup), ("hold", hold)):
        if abs(value) > 1e6:
            raise ReportError(f"{path}: {name} slack {value} means no path was timed")
        # The timer's internal unit is the second
        if 0 < abs(value) < 1e-6:
            raise ReportError(f"{path}: {name} slack {value} is in seconds, not ns")
    return figures["sta_corner"], setup, hold


def violations(log_path, drc_path):
    """Detailed-route violations: the report's entries, checked against the log."""
    counts = [int(match.group(1)) for line in read(log_path).splitlines()
              if (match := ROUTER_COUNT.search(line))]
    if not counts:
        raise ReportError(f"{log_path}: no violation count from the detailed router")
    entries = 0
    for number_, line in enumerate(read(drc_path).splitlines(), 1):
        if not line.strip():
            continue
        if not DRC_LINE.match(line):
            raise ReportError(f"{drc_path}:{number_}: unexpected line {line.strip()[:60]!r}")
        if line.lstrip().startswith("violation type:"):
            entries += 1
    if entries != counts[-1]:
        raise ReportError(
            f"{drc_path}: {entries} violations listed, the router's last count is {counts[-1]}")
    return entries


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta", nargs="+", required=True, help="one timing log a corner")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    arguments = parser.parse_args()
    try:
        results = [timing(path) for path in arguments.sta]
        seen = sorted(corner for corner, _, _ in results)
        if seen != sorted(arguments.corners):
            raise ReportError(f"corners timed {seen}, expected {sorted(arguments.corners)}")
        route = violations(arguments.route_log, arguments.drc)
    except ReportError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1
    for corner, setup, hold in results:
        print(f"# {corner}: setup {setup:.4f} ns, hold {hold:.4f} ns")
    print(f"setup_slack_ns = {min(setup for _, setup, _ in results):.4f}")
    print(f"hold_slack_ns = {min(hold for _, _, hold in results):.4f}")
    print(f"route_violations = {route}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
