#!/usr/bin/env python3
"""Loop filter sizing from the measured control port and gain."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402
from scipy.interpolate import CubicSpline  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

from gopril.run import BenchError, environment  # noqa: E402
from model import detector, port  # noqa: E402
from model.openloop import (Loop, capacitance_at, capacitance_ratio, closed_loop_bandwidth,  # noqa: E402
                            crossover, phase_margin, third_pole)
from model.port import PortFit  # noqa: E402

TARGET = 3.2e9
COUNT = 12.5e6           # one count of the band search
SPAN = 56e6              # search residual and drift either side of mid-rail

ICP = 200e-6
# The detector's delay from an edge to the pump's current, an allowance of 0.3 ns
DELAY = 0.3e-9

# Filter of spice/lpf.spice
FILTER = {"r": 8.1e3, "c1": 52e-12, "c2": 0.7e-12, "r3": 2.0e3, "c3": 0.1e-12}

# Pump gain at the zero-charge point, uA
# The loop's gain is the slope of the pump's charge against error there, not its static current.
# Schematic figures, pump_gain_ua of the model bench runs on 9a80023 at each corner
# (signoff sim signoff/gopril.toml model --corner C, or the gain bench, which prints the same figure).
PUMP_GAIN = {"tt": 209.3, "ss": 182.4, "ff": 260.7}

# Resistor and MIM corners against tt
# Design runs: a res_high_po_1p41 of l = 20.5 (5.00, 5.64 and 4.30 kohm) and a 41.1 um MIM (3.40,
# 3.81 and 3.01 pF) at tt, ss and ff. The pump's current follows its reference resistor, so Icp R
# holds while R C1 moves with both.
RESISTOR = {"tt": 1.0, "ss": 1.129, "ff": 0.860}
CAPACITOR = {"tt": 1.0, "ss": 1.120, "ff": 0.886}

# Lock points and span ends
# Schematic figures of the oscillator of commit fea8bd1 from the port_design bench (signoff sim
# signoff/gopril.toml port_design --corner C --at temp=T, or the corner's own temperature): the
# band that the search keeps, its tuning curve over 13 points of the window with the local Kvco
# from a spline, the lock point at 3.2 GHz and the points 56 MHz either side of the band's
# mid-rail frequency, and at each of them the control port fitted to Y(s) and H(s).
# Columns: corner, temperature, point, vctrl (V), Kvco (MHz/V), cp (pF), cs (pF), rs (kohm),
# gain, tau (ns).
POINTS = [
    ("tt",   27, "lock", 0.916, 341.4, 1.500, 0.404,  19.05, 0.9875, 1.231),
    ("tt",   27, "low", 0.721, 279.6, 1.713, 0.521,  15.60, 0.9864, 1.205),
    ("tt",   27, "high", 1.066, 320.7, 1.314, 0.306,  24.03, 0.9896, 1.059),
    ("tt",  -40, "lock", 0.885, 294.7, 1.535, 0.423,  17.92, 0.9876, 1.241),
    ("tt",  -40, "low", 0.700, 252.6, 1.736, 0.532,  15.01, 0.9866, 1.212),
    ("tt",  -40, "high", 1.095, 272.3, 1.284, 0.290,  24.64, 0.9902, 1.054),
    ("tt",  125, "lock", 0.909, 365.4, 1.511, 0.411,  19.73, 0.9864, 1.275),
    ("tt",  125, "low", 0.738, 318.6, 1.695, 0.513,  16.58, 0.9855, 1.222),
    ("tt",  125, "high", 1.051, 368.6, 1.333, 0.316,  24.53, 0.9886, 1.091),
    ("ss",  -40, "lock", 0.833, 259.8, 1.289, 0.250,  35.40, 0.9880, 0.967),
    ("ss",  -40, "low", 0.643, 263.1, 1.504, 0.342,  27.23, 0.9858, 1.068),
    ("ss",  -40, "high", 1.100, 195.2, 1.013, 0.137,  63.44, 0.9912, 0.810),
    ("ss",  125, "lock", 0.892, 330.6, 1.224, 0.225,  41.65, 0.9874, 0.975),
    ("ss",  125, "low", 0.691, 332.6, 1.459, 0.324,  30.58, 0.9845, 1.124),
    ("ss",  125, "high", 1.037, 264.2, 1.080, 0.163,  56.55, 0.9890, 0.957),
    ("ff",  -40, "lock", 0.928, 285.2, 1.752, 0.664,   9.59, 0.9894, 1.260),
    ("ff",  -40, "low", 0.718, 202.4, 1.990, 0.836,   8.08, 0.9871, 1.612),
    ("ff",  -40, "high", 1.125, 319.2, 1.538, 0.507,  11.82, 0.9906, 1.233),
    ("ff",  125, "lock", 0.911, 338.1, 1.782, 0.685,  10.09, 0.9879, 1.323),
    ("ff",  125, "low", 0.759, 241.5, 1.963, 0.815,   8.87, 0.9858, 1.632),
    ("ff",  125, "high", 1.094, 389.0, 1.585, 0.543,  12.06, 0.9888, 1.367),
]


def loop_at(corner, kvco, port, gain, design=None):
    """The loop at one corner, with the filter's resistors and capacitors at that corner.

    gain is the pump's gain at the zero-charge point at that corner, in A.
    """
    design = design or FILTER
    resistor, capacitor = RESISTOR[corner], CAPACITOR[corner]
    return Loop(pump_gain=gain, kvco=kvco, port=port, delay=DELAY,
                r=design["r"] * resistor, c1=design["c1"] * capacitor, c2=design["c2"] * capacitor,
                r3=design["r3"] * resistor, c3=design["c3"] * capacitor)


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


def gain_ratio(gains):
    """Geometric mean over the corners of the pump's gain against the current that the filter was sized for."""
    ratios = [gains[corner] / (ICP / RESISTOR[corner]) for corner in gains]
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
    """POINTS rows at one corner: the searched band's lock point and span ends, with their ports, and the pump's gain."""
    vdd = float(corner["vdd"])
    gain = detector.measure(corner, folder, full=False)["pump_gain_a"]
    print(f"pump_gain_ua = {gain * 1e6:.1f}", flush=True)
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
    for name, frequency in (("lock", TARGET), ("low", middle - SPAN), ("high", middle + SPAN)):
        vctrl = voltage(frequency)
        fit = port.measure(corner, folder, band, vctrl)
        print(f"{name}_v = {vctrl:.4f}")
        print(f"kvco_{name}_mhz_v = {slope(vctrl) / 1e6:.1f}")
        print(f'    ("{corner["corner"]}", {int(float(corner["temp"])):4d}, "{name}", {vctrl:.3f}, '
              f'{slope(vctrl) / 1e6:5.1f}, {fit.cp * 1e12:.3f}, {fit.cs * 1e12:.3f}, {fit.rs / 1e3:6.2f}, '
              f'{fit.gain:.4f}, {fit.tau * 1e9:.3f}),', flush=True)


def gains_from(text):
    """PUMP_GAIN with corners replaced from CORNER=UA words, in A."""
    gains = {corner: value * 1e-6 for corner, value in PUMP_GAIN.items()}
    for word in text.split(",") if text else []:
        corner, _, value = word.partition("=")
        if corner.strip() not in gains:
            raise ValueError(f"unknown corner in {word!r}")
        gains[corner.strip()] = float(value) * 1e-6
        if not gains[corner.strip()] > 0:
            raise ValueError(f"the pump's gain in {word!r} is not positive")
    return gains


def evaluate(design, gains):
    """Crossover and margin of a filter at every design point, printed as a table."""
    print(f"filter: R {design['r'] / 1e3:.2f} kohm, C1 {design['c1'] * 1e12:.1f} pF, "
          f"C2 {design['c2'] * 1e12:.2f} pF, R3 {design['r3'] / 1e3:.2f} kohm, C3 {design['c3'] * 1e12:.2f} pF")
    print("pump gain at the zero-charge point: " + ", ".join(f"{corner} {gain * 1e6:.0f} uA"
                                                              for corner, gain in gains.items()))
    print("corner temp point  vctrl  Kvco   fc MHz  PM deg  f3dB MHz    b  pole/fc")
    worst_margin, bandwidths = 180.0, []
    for corner, temp, point, vctrl, kvco, cp, cs, rs, gain, tau in POINTS:
        fit = PortFit(cp=cp * 1e-12, cs=cs * 1e-12, rs=rs * 1e3, gain=gain, tau=tau * 1e-9)
        loop = loop_at(corner, kvco * 1e6, fit, gains[corner], design)
        fc = crossover(loop)
        margin = phase_margin(loop)
        worst_margin = min(worst_margin, margin)
        bandwidths.append(fc)
        print(f"{corner:6s} {temp:4d} {point:5s} {vctrl:6.3f} {kvco:5.0f} {fc / 1e6:8.3f} {margin:7.2f} "
              f"{closed_loop_bandwidth(loop) / 1e6:9.2f} {capacitance_ratio(loop):5.1f} {third_pole(loop) / fc:8.1f}")
    print(f"worst phase margin {worst_margin:.2f} deg, crossover {min(bandwidths) / 1e6:.3f} "
          f"to {max(bandwidths) / 1e6:.3f} MHz")
    return worst_margin, min(bandwidths), max(bandwidths)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--measure", action="store_true", help="measure the design points at signoff's corner")
    parser.add_argument("--pump-gain", default="", metavar="CORNER=UA,...",
                        help="the pump's gain at the zero-charge point in place of PUMP_GAIN, such as tt=220,ss=205")
    parser.add_argument("--rescale", action="store_true",
                        help="also size the filter for the gain's ratio to the current it was sized for")
    options = parser.parse_args()
    if options.measure:
        corner = environment()
        measure_points(corner, Path(corner["dir"]))
        return

    gains = gains_from(options.pump_gain)
    evaluate(FILTER, gains)
    if options.rescale:
        ratio = gain_ratio(gains)
        lock = next(row for row in POINTS if row[0] == "tt" and row[1] == 27 and row[2] == "lock")
        fit = PortFit(cp=lock[5] * 1e-12, cs=lock[6] * 1e-12, rs=lock[7] * 1e3, gain=lock[8], tau=lock[9] * 1e-9)
        print(f"gain over the sized current, geometric mean of the corners: {ratio:.3f}")
        evaluate(rescaled(FILTER, ratio, capacitance_at(fit, 2e6)), gains)


if __name__ == "__main__":
    main()
