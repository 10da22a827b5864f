#!/usr/bin/env python3
"""Gopril control node leakage bench."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from gopril.run import BenchError, environment, fill, ngspice  # noqa: E402
from pfd import check_measures, read_figure  # noqa: E402

POINTS = ("mid", "low", "high")


def oscillator_figures(log):
    """Tank frequency, the row's ripple, and the current into the node without the pump, at each point."""
    figures = {}
    for point in POINTS:
        for name in ("fosc_%s_ghz", "row_ripple_%s_mv", "port_leak_%s_na", "leak_drift_%s_na"):
            figures[name % point] = read_figure(log, name % point)
        if figures["fosc_%s_ghz" % point] <= 0 or figures["row_ripple_%s_mv" % point] < 0:
            raise BenchError("no tank frequency or a negative ripple at the %s point" % point)
    return figures


def node_figures(oscillator, pump_log):
    """Add the pump's current and carry the row's ripple to the pump's node, then take the worst of each."""
    figures = dict(oscillator)
    for point in POINTS:
        pump = read_figure(pump_log, "pump_leak_%s_na" % point)
        gain = read_figure(pump_log, "ripple_gain_%s" % point)
        if not 0 < gain < 1:
            raise BenchError("a transfer of %g from the row to the pump's node at the %s point" % (gain, point))
        figures["pump_leak_%s_na" % point] = pump
        figures["leak_%s_na" % point] = oscillator["port_leak_%s_na" % point] + pump
        figures["ripple_%s_mv" % point] = oscillator["row_ripple_%s_mv" % point] * gain
    figures["leak_na"] = max(abs(figures["leak_%s_na" % point]) for point in POINTS)
    figures["ripple_mv"] = max(figures["ripple_%s_mv" % point] for point in POINTS)
    return figures


def main():
    try:
        corner = environment()
        folder = Path(corner["dir"])
        values = {"HEADER": corner["header"], "NETLIST": corner["netlist"]}

        # Run the oscillator through the three points without the pump
        log = ngspice(folder, "oscillator", fill("leak.sp", values)).read_text(errors="replace")
        check_measures(log, "oscillator")
        oscillator = oscillator_figures(log)

        # Solve the idle pump and the ripple's path at the same points
        for point in POINTS:
            values["F_" + point.upper()] = "%.6e" % (2e9 * oscillator["fosc_%s_ghz" % point])
        log = ngspice(folder, "pump", fill("leak_pump.sp", values)).read_text(errors="replace")
        check_measures(log, "pump")
        figures = node_figures(oscillator, log)
    except (BenchError, OSError) as error:
        print("leak: " + str(error), file=sys.stderr)
        return 1

    # Print every figure
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
