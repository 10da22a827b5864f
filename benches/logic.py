#!/usr/bin/env python3
"""Gopril control logic bench."""

import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "gopril_logic"


class BenchError(RuntimeError):
    """A run that failed or gave nothing to read."""


def folder():
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    path.mkdir(parents=True, exist_ok=True)
    return path


def require(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise BenchError("missing tool: " + ", ".join(missing))


def tally(lines, cases):
    """Checks and failures from the bench's result lines; a case that started and never ended
    counts as one failure, and a case that never started is an error."""
    started, ended = set(), set()
    checks = failures = 0
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            case = entry["case"]
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"result line {number} is garbled: {line.strip()[:60]}") from error
        if entry.get("event") == "start":
            started.add(case)
        elif entry.get("event") == "end":
            ended.add(case)
        elif "check" in entry and isinstance(entry.get("passed"), bool):
            checks += 1
            failures += not entry["passed"]
        else:
            raise BenchError(f"result line {number} is neither a check nor an event")
    missing = sorted(set(cases) - started)
    if missing:
        raise BenchError("cases that never started: " + ", ".join(missing))
    unfinished = sorted(started - ended)
    return checks, failures + len(unfinished), unfinished


def cases_in(results_xml):
    """The test names and failed tests that cocotb reported."""
    tree = ElementTree.parse(results_xml)
    names, failed = [], []
    for case in tree.iter("testcase"):
        names.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    return names, failed


def reset_unknowns(text):
    """The count printed by the reset test."""
    values = [line.split("=", 1)[1].strip() for line in text.splitlines()
              if line.strip().startswith("reset_unknowns")]
    if len(values) != 1 or not values[0].isdigit():
        raise BenchError("the reset test printed no count of unknown bits")
    return int(values[0])


def run_reset(work):
    """Compile and run the Icarus reset test."""
    require("iverilog", "vvp")
    image = work / "reset_tb.vvp"
    print("running the reset test", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", str(ROOT / "tb" / "reset_tb.sv"),
                    *map(str, RTL)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    for line in done.stdout.splitlines():
        if not line.startswith("reset_unknowns"):
            print(line)
    return reset_unknowns(done.stdout)


def run_cases(work, test_filter=None):
    """Build the logic for cocotb on Icarus and run every case."""
    require("iverilog", "vvp")
    from cocotb_tools.runner import get_runner

    results = work / "checks.jsonl"
    results.unlink(missing_ok=True)
    results_xml = work / "results.xml"
    results_xml.unlink(missing_ok=True)
    # The runner hands this process's path to the simulator's Python
    for part in (str(ROOT), str(ROOT / "tb")):
        if part not in sys.path:
            sys.path.append(part)

    print("building the logic for cocotb on Icarus", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=work / "sim", timescale=("1ns", "1ps"), always=True)
    runner.test(test_module="test_logic", hdl_toplevel=TOP, build_dir=work / "sim", test_dir=ROOT / "tb",
                results_xml=str(results_xml), extra_env={"LOGIC_RESULTS": str(results)},
                test_filter=test_filter)
    if not results_xml.exists() or not results.exists():
        raise BenchError("the cases wrote no results")
    names, failed = cases_in(results_xml)
    if not names:
        raise BenchError("cocotb ran no case")
    checks, failures, unfinished = tally(results.read_text().splitlines(), names)
    for name in unfinished:
        print(f"case {name} did not finish")
    print(f"cases = {len(names)}")
    print(f"failed_cases = {len(failed)}")
    return checks, failures


def main(argv):
    work = folder()
    test_filter = argv[1] if len(argv) > 1 else None
    try:
        checks, failures = run_cases(work, test_filter)
        unknowns = run_reset(work)
    except (BenchError, subprocess.CalledProcessError, ImportError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
