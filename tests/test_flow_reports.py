"""Tests of the flow bench's report reading."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

# Worst paths of the excerpt, in ns
SLACKS = {("slow", "min"): 0.142, ("slow", "max"): 1.729, ("fast", "min"): 0.103, ("fast", "max"): 7.269}
SETUP = 1.729
HOLD = 0.103
SIZE = {"area_um2": 8790.93, "cells": 1047, "die_area_um2": 21466.6}


def case(name):
    return (CASES / name).read_text()


def paths(text):
    """The report split into its paths, each starting at its Startpoint line."""
    return ["Startpoint:" + block for block in text.split("Startpoint:")[1:]]


def test_corner_slacks_of_a_known_report():
    slacks = flow.corner_slacks(case("corners.rpt"))
    assert slacks == SLACKS
    assert flow.worst(slacks, "max") == SETUP
    assert flow.worst(slacks, "min") == HOLD


def test_corner_order_does_not_change_the_worst():
    blocks = paths(case("corners.rpt"))
    slacks = flow.corner_slacks("".join(reversed(blocks)))
    assert flow.worst(slacks, "max") == SETUP
    assert flow.worst(slacks, "min") == HOLD


@pytest.mark.parametrize("slow, fast", [(0.4, -0.25), (-0.25, 0.4)])
def test_worse_corner_is_picked_in_both_orders(slow, fast):
    slacks = {("slow", "max"): slow, ("fast", "max"): fast}
    assert flow.worst(slacks, "max") == -0.25


def test_violated_path_reads_negative():
    text = case("corners.rpt").replace(f"{HOLD:.3f}   slack (MET)", "-0.250   slack (VIOLATED)")
    assert flow.worst(flow.corner_slacks(text), "min") == -0.25


def test_missing_corner_fails():
    blocks = [block for block in paths(case("corners.rpt")) if "Corner: fast" not in block]
    slacks = flow.corner_slacks("".join(blocks))
    with pytest.raises(flow.BenchError, match="fast"):
        flow.worst(slacks, "max")


@pytest.mark.parametrize("old, new", [("slack (MET)", "slack (M"), ("Corner: slow", "Corner:"),
                                      ("Path Type: max", "Path Type max")])
def test_garbled_timing_report_fails(old, new):
    with pytest.raises(flow.BenchError):
        flow.corner_slacks(case("corners.rpt").replace(old, new, 1))


def test_empty_timing_report_fails():
    with pytest.raises(flow.BenchError, match="no paths"):
        flow.corner_slacks("No paths found.\n")


def test_router_violations_from_report_and_log():
    log = case("route.log")
    assert flow.route_violations(case("route_drc_three.rpt"), log) == 3
    assert flow.route_violations("", log.replace("violations = 0.", "violations = 5.")) == 5
    assert flow.route_violations("", log) == 0


def test_garbled_router_report_fails():
    with pytest.raises(flow.BenchError, match="line 2"):
        flow.route_violations("violation type: Short\nbbox (1, 2)\n", case("route.log"))


def test_unfinished_routing_fails():
    log = case("route.log").replace("Complete detail routing", "")
    with pytest.raises(flow.BenchError, match="detailed routing"):
        flow.route_violations("", log)


def test_antenna_violations_take_the_last_check():
    log = case("route.log")
    assert flow.antenna_violations(log) == 0
    rechecked = log + "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    assert flow.antenna_violations(rechecked) == 5


def test_missing_antenna_check_fails():
    log = "\n".join(line for line in case("route.log").splitlines() if "pin violations" not in line)
    with pytest.raises(flow.BenchError, match="antenna"):
        flow.antenna_violations(log)


def test_drc_markers_are_counted():
    assert flow.drc_items(case("drc_two.lyrdb")) == 2
    assert flow.drc_items(case("drc_two.lyrdb").split(" <items>")[0] + " <items>\n </items>\n</report-database>\n") == 0


def test_truncated_drc_database_fails():
    text = case("drc_two.lyrdb")
    with pytest.raises(flow.BenchError, match="garbled"):
        flow.drc_items(text[: len(text) // 2])


def test_drc_database_without_items_fails():
    with pytest.raises(flow.BenchError, match="item list"):
        flow.drc_items("<report-database><categories/></report-database>")


def test_design_size_of_known_metrics():
    assert flow.design_size(case("report.json")) == SIZE


def test_incomplete_metrics_fail():
    with pytest.raises(flow.BenchError, match="metrics"):
        flow.design_size('{"finish__design__instance__area__stdcell": 1.0}')


def build(folder):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / "route_drc_three.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "drc_two.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    return reports, logs


def test_figures_add_every_kind_of_violation(tmp_path):
    values = flow.figures(*build(tmp_path))
    assert values["violations"] == 5
    assert values["setup_slack_ns"] == SETUP
    assert values["hold_slack_ns"] == HOLD


@pytest.mark.parametrize("name", ["reports/5_route_drc.rpt", "reports/6_drc.lyrdb",
                                  "reports/6_corners.rpt", "logs/5_2_route.log",
                                  "logs/6_report.json"])
def test_missing_report_fails(tmp_path, name):
    reports, logs = build(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(flow.BenchError, match="missing report"):
        flow.figures(reports, logs)
