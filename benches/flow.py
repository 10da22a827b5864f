#!/usr/bin/env python3
"""Gopril control logic flow bench."""

import json
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "sky130hd" / "gopril_logic" / "base"
LOGS = WORK / "logs" / "sky130hd" / "gopril_logic" / "base"
CORNERS = ("slow", "fast")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")


class BenchError(RuntimeError):
    """A flow that failed or a report that can't be read."""


def read(path):
    if not path.is_file():
        raise BenchError(f"missing report: {path}")
    return path.read_text(errors="replace")


def route_violations(report, log):
    """Violations left by the detailed router: the entries of its DRC report, or the count in its
    log's last iteration if that is higher."""
    entries = 0
    for number, line in enumerate(report.splitlines(), 1):
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not re.match(r"^\s+(srcs:|bbox =|comment:)", line):
            raise BenchError(f"router DRC report line {number} is garbled: {line.strip()[:60]}")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts or "Complete detail routing" not in log:
        raise BenchError("routing log has no finished detailed routing")
    return max(entries, int(counts[-1]))


def antenna_violations(log):
    """Nets and pins over the antenna ratio at the last check after routing."""
    nets = re.findall(r"Found (\d+) net violations", log)
    pins = re.findall(r"Found (\d+) pin violations", log)
    if not nets or not pins:
        raise BenchError("routing log has no antenna check")
    return int(nets[-1]) + int(pins[-1])


def drc_items(text):
    """Markers in KLayout's DRC database of the final GDS."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"KLayout DRC database is garbled: {error}") from error
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise BenchError("KLayout DRC database has no item list")
    return len(items.findall("item"))


def corner_slacks(text):
    """Worst slack of each corner and path type in a report_checks listing, keyed (corner, type)."""
    slacks = {}
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise BenchError("timing report lists no paths")
    for number, block in enumerate(blocks, 1):
        path_type = corner = slack = None
        for line in block.splitlines():
            path_type = path_type or _match(PATH_TYPE, line)
            corner = corner or _match(CORNER, line)
            found = SLACK.match(line)
            if found:
                slack = float(found.group(1))
        if path_type is None or corner is None or slack is None:
            raise BenchError(f"timing report path {number} lacks its type, corner or slack")
        key = (corner, path_type)
        slacks[key] = min(slack, slacks.get(key, slack))
    return slacks


def _match(pattern, line):
    found = pattern.match(line)
    return found.group(1) if found else None


def worst(slacks, path_type, corners=CORNERS):
    """The worse slack of the corners for one path type; every corner must be there."""
    missing = [corner for corner in corners if (corner, path_type) not in slacks]
    if missing:
        raise BenchError(f"no {path_type} paths at corner " + ", ".join(missing))
    return min(slacks[(corner, path_type)] for corner in corners)


def design_size(text):
    """Cell area (um2), cell count without filler cells and die area (um2) from the final metrics."""
    try:
        metrics = json.loads(text)
        return {
            "area_um2": float(metrics["finish__design__instance__area__stdcell"]),
            "cells": int(metrics["finish__design__instance__count__stdcell"]),
            "die_area_um2": float(metrics["finish__design__die__area"]),
        }
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"final metrics are garbled or incomplete: {error}") from error


def figures(reports=REPORTS, logs=LOGS):
    route_log = read(logs / "5_2_route.log")
    route = route_violations(read(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(route_log)
    drc = drc_items(read(reports / "6_drc.lyrdb"))
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    values = {
        "violations": route + antenna + drc,
        "route_violations": route,
        "antenna_violations": antenna,
        "drc_violations": drc,
        "setup_slack_ns": worst(slacks, "max"),
        "hold_slack_ns": worst(slacks, "min"),
    }
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slacks[(corner, "max")]
        values[f"hold_slack_{corner}_ns"] = slacks[(corner, "min")]
    values.update(design_size(read(logs / "6_report.json")))
    return values


def main(argv):
    try:
        if "--reports-only" not in argv:
            subprocess.run(["tclsh", str(ROOT / "flow" / "flow.tcl")], cwd=ROOT, check=True)
        values = figures()
    except (BenchError, subprocess.CalledProcessError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
