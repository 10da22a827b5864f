"""Tests of the logic bench's result reading."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def lines(*entries):
    return [json.dumps(entry) for entry in entries]


def test_tally_counts_checks_and_failures():
    result = lines({"case": "a", "event": "start"},
                   {"case": "a", "check": "one", "passed": True},
                   {"case": "a", "check": "two", "passed": False},
                   {"case": "a", "event": "end"},
                   {"case": "b", "event": "start"},
                   {"case": "b", "check": "three", "passed": True},
                   {"case": "b", "event": "end"})
    assert logic.tally(result, ["a", "b"]) == (3, 1, [])


def test_unfinished_case_is_a_failure():
    result = lines({"case": "a", "event": "start"}, {"case": "a", "check": "one", "passed": True})
    assert logic.tally(result, ["a"]) == (1, 1, ["a"])


def test_case_that_never_started_fails():
    result = lines({"case": "a", "event": "start"}, {"case": "a", "event": "end"})
    with pytest.raises(logic.BenchError, match="never started: b"):
        logic.tally(result, ["a", "b"])


@pytest.mark.parametrize("line", ["not json", '{"check": "one", "passed": true}',
                                  '{"case": "a", "check": "one", "passed": "yes"}', "[1, 2]"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.BenchError):
        logic.tally([json.dumps({"case": "a", "event": "start"}), line], ["a"])


def test_reset_count():
    assert logic.reset_unknowns("reset_unknowns = 3\nend\n") == 3
    assert logic.reset_unknowns("note\nreset_unknowns = 0\n") == 0


@pytest.mark.parametrize("text", ["", "reset_unknowns = x\n", "reset_unknowns = 1\nreset_unknowns = 1\n"])
def test_reset_count_missing_or_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(text)


def test_cases_from_results_xml(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all">'
                    '<testcase name="a" classname="test_logic"/>'
                    '<testcase name="b" classname="test_logic"><failure message="x"/></testcase>'
                    '</testsuite></testsuites>')
    assert logic.cases_in(path) == (["a", "b"], ["b"])
