#!/usr/bin/env python3
"""Pump gain at the zero-charge point"""
import os
import re
import sys

# Steps up to 4 ps either side of the zero-charge point
SPAN_PS = 4.0
STEP = re.compile(r"^step \+-(\S+) ps about the zero: charge (\S+) (\S+) C\s*$")


def fail(message):
    print("pfd_post: " + message, file=sys.stderr)
    sys.exit(1)


def read_figure(log, name):
    match = re.findall(r"^%s = ([-+0-9.eE]+)\s*$" % name, log, re.M)
    if not match:
        fail("no %s in run.log" % name)
    return float(match[-1])


def read_steps(log):
    """Each step in ps with the charge in C of the comparison after it, fb leading and lagging."""
    steps = []
    for line in log.splitlines():
        if not line.startswith("step "):
            continue
        match = STEP.match(line)
        if not match:
            fail("garbled step line in run.log: " + line)
        try:
            steps.append(tuple(float(x) for x in match.groups()))
        except ValueError:
            fail("garbled step line in run.log: " + line)
    if not steps:
        fail("no steps in run.log")
    return steps


def slope_ua(steps, span_ps=SPAN_PS):
    """Least-squares slope of charge against error through the pairs within span_ps, in uA, positive
    when a leading fb takes charge out of the filter."""
    pairs = [(size, lead, lag) for size, lead, lag in steps if 0 < size <= span_ps]
    if len(pairs) < 2:
        fail("fewer than two steps within %g ps" % span_ps)
    moment = sum(size * (lag - lead) for size, lead, lag in pairs)
    weight = sum(2 * size * size for size, _, _ in pairs)
    # C per ps to uA
    return moment / weight * 1e12 * 1e6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    log_path = os.path.join(folder, "run.log")
    if not os.path.isfile(log_path):
        fail("missing run.log")
    log = open(log_path, errors="replace").read()

    # Slope from the steps
    print("pfd_post: fitting the steps within %g ps of the zero-charge point" % SPAN_PS, file=sys.stderr)
    gain = slope_ua(read_steps(log))

    # Static current of the same corner
    static = (read_figure(log, "icp_up_static_ua") + read_figure(log, "icp_dn_static_ua")) / 2
    if static <= 0:
        fail("no static pump current")
    print("gain_near_lock_ua = %.2f" % gain)
    print("gain_ratio = %.4f" % (gain / static))


if __name__ == "__main__":
    main()
