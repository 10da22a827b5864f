"""Oscillator control port."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from gopril.run import BenchError, fill, ngspice

SLICES = 3
STEP_V = 0.03            # control step for the slices' weights
FIT_TOP_HZ = 20e6        # the transfer is fitted up to this, ten times the crossover
TUNING_LINE = re.compile(r"^tuning_point\s+(\S+)\s+(\S+)\s*$")


@dataclass(frozen=True)
class PortFit:
    """The control port seen from vtune and the transfer to the varactors.

    Y(s) = s*cp + s*cs / (1 + s*rs*cs), H(s) = gain / (1 + s*tau).
    """

    cp: float
    cs: float
    rs: float
    gain: float
    tau: float

    def admittance(self, s):
        return s * self.cp + s * self.cs / (1 + s * self.rs * self.cs)

    def transfer(self, s):
        return self.gain / (1 + s * self.tau)


def band_levels(band, vdd):
    """The bank's bit levels of a band code."""
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is not a 4-bit code")
    return {f"B{bit}": ((band >> bit) & 1) * vdd for bit in range(4)}


def fit_admittance(frequency, admittance):
    """cp, cs and rs of Y(s) = s cp + s cs / (1 + s rs cs), by least squares."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    capacitance = y.imag / s.imag
    cp0 = max(capacitance[-1], 1e-15)
    cs0 = max(capacitance[0] - cp0, 1e-15)
    loss = y.real / (s.imag * cs0)
    rs0 = 1 / (s.imag[np.argmax(loss)] * cs0)

    def residual(logs):
        cp, cs, rs = np.exp(logs)
        error = (s * cp + s * cs / (1 + s * rs * cs) - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    found = least_squares(residual, np.log([cp0, cs0, rs0]), xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not found.success:
        raise BenchError(f"the port admittance fit did not converge: {found.message}")
    return tuple(float(value) for value in np.exp(found.x))


def fit_transfer(frequency, transfer):
    """gain and tau of H(s) = gain / (1 + s tau), from H + s tau H = gain, by least squares."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    h = np.asarray(transfer, dtype=complex)
    rows = np.column_stack([np.ones_like(h), -s * h])
    matrix = np.vstack([rows.real, rows.imag])
    target = np.concatenate([h.real, h.imag])
    (gain, tau), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return float(gain), float(tau)


def fit_port(frequency, admittance, transfer):
    """A PortFit from the port's admittance and the transfer to the varactors."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 4:
        raise ValueError("at least four frequencies are needed")
    if admittance.shape != frequency.shape or transfer.shape != frequency.shape:
        raise ValueError("frequency, admittance and transfer differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))
            and np.all(np.isfinite(transfer))):
        raise ValueError("a measured point is not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must rise from above zero")
    cp, cs, rs = fit_admittance(frequency, admittance)
    band = frequency <= FIT_TOP_HZ
    gain, tau = fit_transfer(frequency[band], transfer[band])
    return PortFit(cp=cp, cs=cs, rs=rs, gain=gain, tau=tau)


def series_capacitance_share(frequency, transfer):
    """1 - H at infinite frequency, from H(s) = (1 + s a) / (1 + s b) fitted by least squares.

    The share is the slice's series capacitance over its coupling capacitor, so its change with
    the control voltage weighs the slice's part in the oscillator's gain.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    h = np.asarray(transfer, dtype=complex)
    # solve H + s b H - s a = 1 for a and b
    rows = np.column_stack([-s, s * h])
    matrix = np.vstack([rows.real, rows.imag])
    target = np.concatenate([(1 - h).real, (1 - h).imag])
    (a, b), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return 1 - a / b


def weighted_transfer(frequency, below, centre, above):
    """The slices' transfers at the centre point, each weighted by its slope in the tank.

    below, centre and above hold the transfers of every slice (a row each) at the control
    voltage less a step, at it, and plus a step.
    """
    weights = np.array([series_capacitance_share(frequency, above[k])
                        - series_capacitance_share(frequency, below[k]) for k in range(SLICES)])
    weights = np.abs(weights)
    if not np.sum(weights) > 0:
        raise BenchError("no varactor slice changes with the control voltage")
    return weights @ np.asarray(centre) / np.sum(weights), weights / np.sum(weights)


def read_point(path):
    """Frequency, admittance and the slices' transfers from one wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no port data in {path}")
    try:
        table = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise BenchError(f"garbled port data in {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 3 + 2 * SLICES or table.shape[0] < 4:
        raise BenchError(f"port data in {path} has shape {table.shape}")
    frequency = table[:, 0]
    admittance = table[:, 1] + 1j * table[:, 2]
    transfers = np.array([table[:, 3 + 2 * k] + 1j * table[:, 4 + 2 * k] for k in range(SLICES)])
    return frequency, admittance, transfers


def measure(corner, folder, band, vctrl):
    """The PortFit of the oscillator's control port at one band and control voltage."""
    folder = Path(folder)
    vdd = float(corner["vdd"])
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"],
              "POINTS": f"{vctrl - STEP_V:.4f} {vctrl:.4f} {vctrl + STEP_V:.4f}",
              **band_levels(band, vdd)}
    ngspice(folder, "port", fill("model/port.sp", values))
    points = [read_point(folder / f"port_{index}.txt") for index in range(3)]
    frequency = points[1][0]
    if any(point[0].shape != frequency.shape for point in points):
        raise BenchError("the port's three sweeps differ in length")
    transfer, _ = weighted_transfer(frequency, points[0][2], points[1][2], points[2][2])
    return fit_port(frequency, points[1][1], transfer)


def read_tuning(path):
    """Control voltages and frequencies printed by the tuning deck."""
    pairs = []
    for line in Path(path).read_text(errors="replace").splitlines():
        match = TUNING_LINE.match(line.strip())
        if match:
            try:
                pairs.append((float(match.group(1)), float(match.group(2))))
            except ValueError:
                raise BenchError(f"garbled tuning line: {line!r}") from None
    if not pairs:
        raise BenchError(f"no tuning points in {path}")
    return np.array(pairs).T


def tuning(corner, folder, band, vctrls, name="tuning"):
    """Oscillator frequency (Hz) of one band at each control voltage, from short runs."""
    folder = Path(folder)
    vdd = float(corner["vdd"])
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"],
              "POINTS": " ".join(f"{v:.4f}" for v in vctrls), **band_levels(band, vdd)}
    log = ngspice(folder, name, fill("model/port_tuning.sp", values))
    volts, hertz = read_tuning(log)
    if volts.size != len(vctrls) or not np.all(np.isfinite(hertz)) or np.any(hertz < 1e9):
        raise BenchError(f"{name}: {volts.size} of {len(vctrls)} points, or a frequency out of range")
    return hertz
