"""Open-loop gain of the loop."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model.port import PortFit


@dataclass(frozen=True)
class Loop:
    """The loop's values at one lock point, in SI units (kvco in Hz/V).

    pump_gain is the slope of the pump's charge per comparison against the error at the
    zero-charge point, in amperes, which is the loop's gain rather than the pump's static current.
    """

    pump_gain: float
    kvco: float
    r: float
    c1: float
    c2: float
    r3: float = 0.0
    c3: float = 0.0
    port: PortFit | None = None
    divide: int = 32
    fref: float = 100e6
    delay: float = 0.0


def pump(gain):
    """Charge pump gain, A/rad."""
    return gain / (2 * np.pi)


def port_admittance(s, port):
    return np.zeros_like(s) if port is None else port.admittance(s)


def varactor_transfer(s, port):
    return np.ones_like(s) if port is None else port.transfer(s)


def filter_impedance(s, r, c1, c2, r3=0.0, c3=0.0, port=None):
    """Transimpedance from the pump's current to the oscillator's control pin.

    Z(s) = Zin(s) / (1 + r3 Yrow(s)), Zin = 1 / (s c2 + 1/(r + 1/(s c1)) + 1/(r3 + 1/Yrow)),
    Yrow = s c3 + Y(s).
    """
    row = s * c3 + port_admittance(s, port)
    zero_branch = 1 / (r + 1 / (s * c1))
    row_branch = row / (1 + r3 * row)
    z_in = 1 / (s * c2 + zero_branch + row_branch)
    return z_in / (1 + r3 * row)


def oscillator(s, kvco, port=None):
    """Phase of the oscillator per volt at its control pin, 2 pi Kvco H(s) / s."""
    return 2 * np.pi * kvco * varactor_transfer(s, port) / s


def sampling_lag(s, fref):
    """The pump's sampling, exp(-s Tref / 2)."""
    return np.exp(-s / (2 * fref))


def detector_delay(s, delay):
    return np.exp(-s * delay)


def open_loop(frequency, loop):
    """G(s) = Kpd/(2 pi) Z(s) 2 pi Kvco H(s)/s / N exp(-s Tref/2) exp(-s td)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (pump(loop.pump_gain)
            * filter_impedance(s, loop.r, loop.c1, loop.c2, loop.r3, loop.c3, loop.port)
            * oscillator(s, loop.kvco, loop.port) / loop.divide
            * sampling_lag(s, loop.fref) * detector_delay(s, loop.delay))


def closed_loop(frequency, loop):
    """T(s) = G / (1 + G), the output phase per reference phase over N."""
    gain = open_loop(frequency, loop)
    return gain / (1 + gain)


def first_crossing(function, level, start, stop, points=2000):
    """The lowest frequency between start and stop where function falls through level."""
    grid = np.geomspace(start, stop, points)
    values = function(grid) - level
    below = np.nonzero(values < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"no crossing of {level} between {start:g} and {stop:g} Hz")
    index = below[0]
    return brentq(lambda f: function(f) - level, grid[index - 1], grid[index], xtol=1e-9, rtol=1e-13)


def crossover(loop, start=1e3, stop=1e9):
    """Open-loop crossover (the loop's bandwidth), Hz."""
    return first_crossing(lambda f: np.abs(open_loop(f, loop)), 1.0, start, stop)


def phase(frequency, loop, start=1.0):
    """Unwrapped phase of G in degrees, followed up from start."""
    grid = np.geomspace(start, frequency, 4000)
    return np.degrees(np.unwrap(np.angle(open_loop(grid, loop))))[-1]


def phase_margin(loop):
    """180 degrees plus the phase of G at the crossover."""
    return 180.0 + phase(crossover(loop), loop)


def closed_loop_bandwidth(loop):
    """The -3 dB point of G / (1 + G), Hz."""
    corner = crossover(loop)
    return first_crossing(lambda f: np.abs(closed_loop(f, loop)), 1 / np.sqrt(2), corner / 100, corner * 100)


def capacitance_at(port, frequency):
    """The port's capacitance at one frequency, Im(Y)/omega."""
    omega = 2 * np.pi * frequency
    return float(np.imag(port_admittance(np.array([1j * omega]), port))[0] / omega)


def capacitance_ratio(loop, frequency=2e6):
    """b = C1 / C2, with C3 and the port counted in C2."""
    return loop.c1 / (loop.c2 + loop.c3 + capacitance_at(loop.port, frequency))


def third_pole(loop, frequency=2e6):
    """The pole of R3 with C3 and the port's capacitance, Hz."""
    return 1 / (2 * np.pi * loop.r3 * (loop.c3 + capacitance_at(loop.port, frequency)))
