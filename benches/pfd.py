#!/usr/bin/env python3
"""Gopril detector bench."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gopril.run import BenchError, environment, fill, ngspice  # noqa: E402

# Steps up to 4 ps either side of the zero-charge point
SPAN_PS = 4.0
STEP = re.compile(r"^step \+-(\S+) ps about the zero: charge (\S+) (\S+) C\s*$")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
FAILED = re.compile(r"^\s*(error: measure|\.?meas(ure)?\s+\w+\s+\S+.*failed!)", re.I)
CHGTOL = re.compile(r"\bchgtol=(\S+)", re.I)
# Loosest charge tolerance for a run whose charge is integrated
CHARGE_TOLERANCE = 1e-15


def read_figure(log, name):
    match = re.findall(r"^%s = ([-+0-9.eE]+)\s*$" % name, log, re.M)
    if not match:
        raise BenchError("no %s in the log" % name)
    return float(match[-1])


def figure_lines(log):
    """Every line of the form name = number, in order."""
    return [line.strip() for line in log.splitlines() if FIGURE.match(line.strip())]


def check_measures(log, name):
    failed = [line.strip() for line in log.splitlines() if FAILED.match(line)]
    if failed:
        raise BenchError("a measure of %s failed: %s" % (name, failed[0]))


def check_charge_tolerance(deck):
    """Refuse a deck that integrates charge under a chgtol looser than CHARGE_TOLERANCE."""
    card = None
    tolerance = None
    integrals = 0
    for line in deck.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() in ("option", ".option", ".options"):
            for value in CHGTOL.findall(line):
                try:
                    tolerance = float(value)
                except ValueError:
                    raise BenchError("garbled chgtol: " + line.strip()) from None
                if words[0].startswith("."):
                    card = tolerance

        # Follow ngspice, whose reset drops an option set in the control block
        if words[:1] == ["reset"]:
            tolerance = card

        if words[:2] == ["meas", "tran"] and "integ" in words:
            integrals += 1
            if tolerance is None or tolerance > CHARGE_TOLERANCE:
                raise BenchError("charge integrated under chgtol %s: %s" % (tolerance, line.strip()))
    if not integrals:
        raise BenchError("no charge integrated in the deck")


def read_steps(log):
    """Each step in ps with the charge in C of the comparison after it, fb leading and lagging."""
    steps = []
    for line in log.splitlines():
        if not line.startswith("step "):
            continue
        match = STEP.match(line)
        if not match:
            raise BenchError("garbled step line: " + line)
        try:
            steps.append(tuple(float(x) for x in match.groups()))
        except ValueError:
            raise BenchError("garbled step line: " + line) from None
    if not steps:
        raise BenchError("no steps in the log")
    return steps


def slope_ua(steps, span_ps=SPAN_PS):
    """Least-squares slope of charge against error through the pairs within span_ps, in uA, positive
    when a leading fb takes charge out of the filter."""
    pairs = [(size, lead, lag) for size, lead, lag in steps if 0 < size <= span_ps]
    if len(pairs) < 2:
        raise BenchError("fewer than two steps within %g ps" % span_ps)
    moment = sum(size * (lag - lead) for size, lead, lag in pairs)
    weight = sum(2 * size * size for size, _, _ in pairs)
    # C per ps to uA
    return moment / weight * 1e12 * 1e6


def gain_figures(sweep_log, static_log):
    """The slope near the zero-charge point and its ratio to the mean static current."""
    print("fitting the steps within %g ps of the zero-charge point" % SPAN_PS, flush=True)
    gain = slope_ua(read_steps(sweep_log))
    static = (read_figure(static_log, "icp_up_static_ua") + read_figure(static_log, "icp_dn_static_ua")) / 2
    if static <= 0:
        raise BenchError("no static pump current")
    return gain, gain / static


def main():
    try:
        corner = environment()
        folder = Path(corner["dir"])
        values = {"HEADER": corner["header"], "NETLIST": corner["netlist"]}

        # Measure the static currents in their own small deck
        static = ngspice(folder, "static", fill("pfd_static.sp", values)).read_text(errors="replace")
        check_measures(static, "static")

        # Sweep the detector, pump and filter
        values["MID"] = "%.6g" % (float(corner["vdd"]) / 2)
        deck = fill("pfd.sp", values)
        check_charge_tolerance(deck)
        sweep = ngspice(folder, "sweep", deck).read_text(errors="replace")
        check_measures(sweep, "sweep")

        gain, ratio = gain_figures(sweep, static)
        lines = figure_lines(static) + figure_lines(sweep)
    except (BenchError, OSError) as error:
        print("pfd: " + str(error), file=sys.stderr)
        return 1

    # Print every figure
    for line in lines:
        print(line)
    print("gain_near_lock_ua = %.2f" % gain)
    print("gain_ratio = %.4f" % ratio)
    return 0


if __name__ == "__main__":
    sys.exit(main())
