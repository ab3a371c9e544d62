#!/usr/bin/env python3
"""Figures of the culmen_ctl flow: worst slacks from flow/sta.tcl's reports, one Liberty
corner each, and the detailed router's violations."""
from __future__ import annotations

import pathlib
import re
import sys

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FigureError(Exception):
    pass


def read(path) -> str:
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def liberty(report: str) -> str:
    names = re.findall(r"^liberty (\S+)$", report, re.M)
    if len(names) != 1:
        raise FigureError(f"expected one liberty line, found {len(names)}")
    return names[0]


def worst_slack(report: str, kind: str) -> float:
    if kind not in ("max", "min"):
        raise ValueError(kind)
    values = re.findall(rf"^worst slack {kind} {NUMBER}$", report, re.M)
    if len(values) != 1:
        raise FigureError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    return float(values[0])


def drc_violations(report: str) -> int:
    # The router leaves its report empty when the block is clean.
    if not report.strip():
        return 0
    kinds = len(re.findall(r"^\s*violation type:", report, re.M))
    boxes = len(re.findall(r"^\s*bbox = \(", report, re.M))
    if kinds == 0 or kinds != boxes:
        raise FigureError(f"DRC report unreadable: {kinds} violation types, {boxes} boxes")
    return kinds


def router_violations(log: str) -> int:
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FigureError("the route log gives no violation count")
    return int(counts[-1])


def figures(slow_path, fast_path, drc_path, route_log_path) -> dict[str, float]:
    slow = read(slow_path)
    fast = read(fast_path)
    if "__ss_" not in liberty(slow):
        raise FigureError(f"{slow_path} was not timed with the slow Liberty")
    if "__ff_" not in liberty(fast):
        raise FigureError(f"{fast_path} was not timed with the fast Liberty")

    # The report's count must agree with the router's own last count, because an
    # empty report on its own cannot tell a clean block from a report never written.
    in_report = drc_violations(read(drc_path))
    in_log = router_violations(read(route_log_path))
    if in_report != in_log:
        raise FigureError(f"DRC report has {in_report} violations, the router's log {in_log}")

    return {
        "setup_slack_ns": worst_slack(slow, "max"),
        "hold_slack_ns": worst_slack(fast, "min"),
        "route_violations": in_report,
    }


def main(argv: list[str]) -> int:
    if len(argv) != 5:
        print("usage: ctl_figures.py STA_SLOW STA_FAST DRC_REPORT ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        values = figures(*argv[1:])
    except FigureError as error:
        print(f"ctl_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
