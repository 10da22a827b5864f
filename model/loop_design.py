#!/usr/bin/env python3
"""Loop filter sizing from the measured control port and gain."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402
from scipy.interpolate import CubicSpline  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

from gopril.run import BenchError, environment  # noqa: E402
from model import detector, port, tables  # noqa: E402
from model.openloop import (Loop, capacitance_at, capacitance_ratio, closed_loop_bandwidth,  # noqa: E402
                            crossover, phase_margin, third_pole)
from model.parameters import ROOT, run_header  # noqa: E402
from model.port import PortFit  # noqa: E402

TARGET = 3.2e9
COUNT = 12.5e6           # one count of the band search
SPAN = 56e6              # search residual and drift either side of mid-rail

ICP = 200e-6

# Filter of spice/lpf.spice
FILTER = {"r": 8.1e3, "c1": 52e-12, "c2": 0.7e-12, "r3": 2.0e3, "c3": 0.1e-12}
FILTER_PARTS = ("r", "c1", "c2", "r3", "c3")
PORT_PARTS = ("cp", "cs", "rs", "gain", "tau")

# Design points
# The port_design bench writes one file at each corner and temperature that it runs. The filter is
# sized against the tt file at 27 C, and every other file scales it by its own measured filter.
POINT_FILE = "design_points.json"
RESULTS = ROOT / "build" / "signoff"
REFERENCE = ("tt", 27.0)


class DesignError(ValueError):
    """Design points that are missing or garbled."""


def read_points(path):
    """One design-point file of the port_design bench, checked, with its port fits."""
    try:
        record = json.loads(Path(path).read_text())
        header = dict(record["header"])
        result = {"source": str(path), "header": header, "corner": str(record["corner"]),
                  "temp": float(record["temp_c"]), "gain": float(record["pump_gain_a"]),
                  "delay": float(record["pfd_delay_s"]),
                  "filter": {name: float(record["filter"][name]) for name in FILTER_PARTS},
                  "band": int(record["band"]), "points": []}
        for point in record["points"]:
            fit = PortFit(**{name: float(point["port"][name]) for name in PORT_PARTS})
            result["points"].append((str(point["name"]), float(point["vctrl"]), float(point["kvco"]), fit))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DesignError(f"design points {path}: {error}") from None
    values = [result["gain"], result["delay"], *result["filter"].values(), *(point[2] for point in result["points"])]
    if not result["points"] or not all(np.isfinite(value) and value > 0 for value in values):
        raise DesignError(f"design points {path}: a gain, filter value or Kvco is missing or not positive")
    return result


def point_files():
    """The design-point files of the port_design bench's runs in build/signoff."""
    return sorted(RESULTS.glob(f"*/spec/port_design/**/{POINT_FILE}"))


def load_points(paths):
    """Every file's points, each with its filter's scale against the reference file's."""
    records = [read_points(path) for path in paths]
    if not records:
        raise DesignError("no design points: run the port_design bench first")
    keys = [(record["corner"], record["temp"]) for record in records]
    if len(set(keys)) != len(keys):
        raise DesignError(f"two files for one corner and temperature among {keys}")
    if REFERENCE not in keys:
        raise DesignError(f"no design points at {REFERENCE[0]} and {REFERENCE[1]:g} C to scale the filter by")
    reference = records[keys.index(REFERENCE)]["filter"]
    for record in records:
        record["scale"] = {name: record["filter"][name] / reference[name] for name in FILTER_PARTS}
    return records


def loop_at(record, kvco, port, design=None):
    """The loop at one design point, with the filter scaled to the file's corner and temperature."""
    design = design or FILTER
    scaled = {name: design[name] * record["scale"][name] for name in FILTER_PARTS}
    return Loop(pump_gain=record["gain"], kvco=kvco, port=port, delay=record["delay"], **scaled)


def rescaled(design, ratio, port_capacitance):
    """The filter whose impedance near the crossover is 1/ratio of the design's, for a gain ratio times higher.

    R falls and C1 rises by the ratio, so the zero stays put, and C2 is set so that C2, C3 and the
    port together rise by the ratio. R3 and C3 keep the third pole where it was.
    """
    if not ratio > 0:
        raise ValueError(f"gain ratio {ratio} is not positive")
    shunt = design["c2"] + design["c3"] + port_capacitance
    c2 = ratio * shunt - design["c3"] - port_capacitance
    if not c2 > 0:
        raise ValueError(f"a gain ratio of {ratio:.3f} leaves no room for C2 beside the port")
    return {**design, "r": design["r"] / ratio, "c1": design["c1"] * ratio, "c2": c2}


def gain_ratio(records):
    """Geometric mean over the files of the pump's gain against the current that the filter was sized for.

    The pump's current follows its reference resistor, so it is ICP over the filter resistor's scale.
    """
    ratios = [record["gain"] / (ICP / record["scale"]["r"]) for record in records]
    return float(np.exp(np.mean(np.log(ratios))))


def search(corner, folder):
    """The band that the search keeps: each bit stays while the band is one count high or less."""
    vdd = float(corner["vdd"])
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        frequency = port.tuning(corner, folder, trial, [vdd / 2], name=f"probe_{trial:02d}")[0]
        print(f"band {trial:2d} at mid-rail: {frequency / 1e9:.4f} GHz", flush=True)
        if frequency <= TARGET + COUNT:
            code = trial
    return code


def measure_points(corner, folder):
    """The searched band's lock point and span ends with their ports, the pump's gain and the filter, at one corner.

    They are printed and written to POINT_FILE in folder.
    """
    vdd = float(corner["vdd"])
    temp = float(corner["temp"])
    found = detector.measure(corner, folder, full=False)
    gain, delay = found["pump_gain_a"], found["delay_s"]
    print(f"pump_gain_ua = {gain * 1e6:.1f}")
    print(f"pfd_delay_ps = {delay * 1e12:.1f}", flush=True)
    lpf = tables.filter_values(corner, folder)
    print("filter: " + ", ".join(f"{name} {value:.4g}" for name, value in lpf.items()), flush=True)
    band = search(corner, folder)
    volts = vdd / 2 + np.linspace(-0.45, 0.45, 13)
    curve = CubicSpline(volts, port.tuning(corner, folder, band, list(volts), name=f"sweep_{band:02d}"))
    slope = curve.derivative()
    middle = float(curve(vdd / 2))

    def voltage(frequency):
        try:
            return brentq(lambda v: curve(v) - frequency, volts[0], volts[-1])
        except ValueError:
            raise BenchError(f"{frequency / 1e9:.4f} GHz lies outside band {band}'s window") from None

    print(f"band = {band}")
    points = []
    for name, frequency in (("lock", TARGET), ("low", middle - SPAN), ("high", middle + SPAN)):
        vctrl = voltage(frequency)
        fit = port.measure(corner, folder, band, vctrl)
        kvco = float(slope(vctrl))
        print(f"{name}_v = {vctrl:.4f}")
        print(f"kvco_{name}_mhz_v = {kvco / 1e6:.1f}")
        print(f"{name}: cp {fit.cp * 1e12:.3f} pF, cs {fit.cs * 1e12:.3f} pF, rs {fit.rs / 1e3:.2f} kohm, "
              f"gain {fit.gain:.4f}, tau {fit.tau * 1e9:.3f} ns", flush=True)
        points.append({"name": name, "vctrl": vctrl, "kvco": kvco,
                       "port": {part: float(getattr(fit, part)) for part in PORT_PARTS}})

    record = {"header": run_header("port_design", corner["corner"], temp), "corner": corner["corner"],
              "temp_c": temp, "pump_gain_a": gain, "pfd_delay_s": delay, "filter": lpf, "band": band, "points": points}
    path = Path(folder) / POINT_FILE
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"design points written to {path}")


def evaluate(design, records):
    """Crossover and margin of a filter at every design point, printed as a table."""
    print(f"filter: R {design['r'] / 1e3:.2f} kohm, C1 {design['c1'] * 1e12:.1f} pF, "
          f"C2 {design['c2'] * 1e12:.2f} pF, R3 {design['r3'] / 1e3:.2f} kohm, C3 {design['c3'] * 1e12:.2f} pF")
    print("corner temp point  vctrl  Kvco  gain uA   fc MHz  PM deg  f3dB MHz    b  pole/fc")
    worst_margin, bandwidths = 180.0, []
    for record in records:
        for name, vctrl, kvco, fit in record["points"]:
            loop = loop_at(record, kvco, fit, design)
            fc = crossover(loop)
            margin = phase_margin(loop)
            worst_margin = min(worst_margin, margin)
            bandwidths.append(fc)
            print(f"{record['corner']:6s} {record['temp']:4.0f} {name:5s} {vctrl:6.3f} {kvco / 1e6:5.0f} "
                  f"{record['gain'] * 1e6:7.1f} {fc / 1e6:8.3f} {margin:7.2f} {closed_loop_bandwidth(loop) / 1e6:9.2f} "
                  f"{capacitance_ratio(loop):5.1f} {third_pole(loop) / fc:8.1f}")
    print(f"worst phase margin {worst_margin:.2f} deg, crossover {min(bandwidths) / 1e6:.3f} "
          f"to {max(bandwidths) / 1e6:.3f} MHz")
    return worst_margin, min(bandwidths), max(bandwidths)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="*", type=Path,
                        help=f"the port_design bench's design-point files (default: every {POINT_FILE} in "
                             "build/signoff)")
    parser.add_argument("--measure", action="store_true", help="measure the design points at signoff's corner")
    parser.add_argument("--rescale", action="store_true",
                        help="also size the filter for the gain's ratio to the current it was sized for")
    options = parser.parse_args()
    if options.measure:
        try:
            corner = environment()
            measure_points(corner, Path(corner["dir"]))
        except (BenchError, OSError) as error:
            print(f"port_design bench failed: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        records = load_points(options.files or point_files())
    except DesignError as error:
        print(error, file=sys.stderr)
        return 1
    for record in records:
        print(f"{record['corner']} at {record['temp']:g} C: {record['source']} "
              f"({record['header'].get('bench')} bench, commit {record['header'].get('commit')})")
    evaluate(FILTER, records)
    if options.rescale:
        ratio = gain_ratio(records)
        reference = next(record for record in records if (record["corner"], record["temp"]) == REFERENCE)
        lock = next(point for point in reference["points"] if point[0] == "lock")
        print(f"gain over the sized current, geometric mean of the files: {ratio:.3f}")
        evaluate(rescaled(FILTER, ratio, capacitance_at(lock[3], 2e6)), records)
    return 0


if __name__ == "__main__":
    sys.exit(main())
