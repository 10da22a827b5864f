"""Model parameters."""

import bisect
import json
import subprocess
from dataclasses import dataclass, field, fields, replace
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from model.port import PortFit

BANDS = 16
TEMPS = (-40.0, 27.0, 125.0)
ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests" / "cases" / "model" / "typical_parameters.json"
PORT_FIELDS = ("cp", "cs", "rs", "gain", "tau")


class ParameterError(ValueError):
    """A measurement that cannot serve the model."""


def interpolate(x, xs, ys):
    """Linear interpolation that carries the end segments' slopes past the ends."""
    if len(xs) == 1:
        return ys[0]
    index = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    x0, x1 = xs[index], xs[index + 1]
    return ys[index] + (ys[index + 1] - ys[index]) * (x - x0) / (x1 - x0)


@dataclass
class BandTable:
    """Frequency of every band against vctrl at a few temperatures.

    curves[(band, temp)] is a pair (vctrl points, frequencies in Hz). A band
    measured at one point only takes its shape from the nearest band that has a
    full curve at the same temperature.
    """

    curves: dict
    temps: tuple = TEMPS

    def __post_init__(self):
        self.temps = tuple(float(temp) for temp in self.temps)
        clean = {}
        for band in range(BANDS):
            for temp in self.temps:
                if (band, temp) not in self.curves:
                    raise ParameterError(f"band table: band {band} at {temp:g} C is missing")
                volts, hertz = (np.asarray(values, dtype=float) for values in self.curves[(band, temp)])
                if volts.ndim != 1 or volts.shape != hertz.shape or volts.size == 0:
                    raise ParameterError(f"band table: band {band} at {temp:g} C is garbled")
                if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz)) and np.all(hertz > 0)):
                    raise ParameterError(f"band table: band {band} at {temp:g} C holds a bad value")
                order = np.argsort(volts)
                volts, hertz = volts[order], hertz[order]
                if np.any(np.diff(volts) <= 0):
                    raise ParameterError(f"band table: band {band} at {temp:g} C repeats a vctrl point")
                clean[(band, temp)] = (tuple(map(float, volts)), tuple(map(float, hertz)))
        self.curves = clean

        # Give single points the shape of the nearest full curve
        self._shapes = {}
        for temp in self.temps:
            full = [band for band in range(BANDS) if len(self.curves[(band, temp)][0]) > 1]
            if not full:
                raise ParameterError(f"band table: no band has a curve at {temp:g} C")
            for band in range(BANDS):
                volts, hertz = self.curves[(band, temp)]
                if len(volts) > 1:
                    self._shapes[(band, temp)] = (volts, hertz)
                    continue
                donor = min(full, key=lambda other: (abs(other - band), other))
                donor_volts, donor_hertz = self.curves[(donor, temp)]
                shift = hertz[0] - interpolate(volts[0], donor_volts, donor_hertz)
                self._shapes[(band, temp)] = (donor_volts, tuple(float(value + shift) for value in donor_hertz))

    def at_temperature(self, band, vctrl, temp):
        volts, hertz = self._shapes[(band, temp)]
        return interpolate(vctrl, volts, hertz)

    def frequency(self, band, vctrl, temp_c):
        """Oscillator frequency in Hz, linear in vctrl and in temperature between the measured points.

        A table measured at one temperature holds at every temperature.
        """
        if not 0 <= band < BANDS:
            raise ParameterError(f"band {band} is outside 0 to {BANDS - 1}")
        temps = self.temps
        if len(temps) == 1:
            return self.at_temperature(band, vctrl, temps[0])
        index = min(max(bisect.bisect_right(temps, temp_c) - 1, 0), len(temps) - 2)
        cold, hot = temps[index], temps[index + 1]
        weight = (temp_c - cold) / (hot - cold)
        return ((1 - weight) * self.at_temperature(band, vctrl, cold)
                + weight * self.at_temperature(band, vctrl, hot))

    def grid(self, band, volts):
        """The band's frequencies on a vctrl grid at each measured temperature, for the cycle loop."""
        return [[self.at_temperature(band, float(v), temp) for v in volts] for temp in self.temps]


def table_from_points(points, temps=TEMPS):
    """A band table from {(band, temp): [(vctrl, hertz), ...]}."""
    curves = {}
    for key, pairs in points.items():
        pairs = sorted(pairs)
        curves[key] = ([pair[0] for pair in pairs], [pair[1] for pair in pairs])
    return BandTable(curves, temps)


def slow_table(table, below=3.2e9, margin=120e6):
    """A band table whose every band tops out margin below `below`, beyond the varactor's reach."""
    top = max(max(hertz) for _, hertz in table.curves.values())
    shift = below - margin - top
    curves = {key: (volts, tuple(value + shift for value in hertz)) for key, (volts, hertz) in table.curves.items()}
    return BandTable(curves, table.temps)


@dataclass
class Parameters:
    fref: float = 100e6
    divide: int = 32
    vdd: float = 1.8
    window: tuple = None
    preset_v: float = None
    band_table: BandTable = None

    # pump, currents into and out of vctrl in amperes, both positive
    pump_v: tuple = ()
    pump_up: tuple = ()
    pump_dn: tuple = ()
    compliance: tuple = None
    leak_a: float = 0.0

    # filter, each value with its parasitics
    r: float = None
    c1: float = None
    c2: float = None
    r3: float = None
    c3: float = None
    port: PortFit = None

    # detector, as designed until the detector bench measures it
    pfd_delay_s: float = 150e-12
    pfd_offset_s: float = 0.0
    pwin_s: float = 300e-12
    # net charge of one comparison against the error at the pins, (seconds, coulombs) pairs; empty
    # takes the pump's currents alone
    charge_curve: tuple = ()
    # slope of that charge against the error at the zero-charge point, A; the loop's small-signal gain
    pump_gain_a: float = None

    # start-up
    osc_start_s: float = None
    bias_start_s: float = None
    restart_phase_s: float = None
    restart_spread_s: float = None

    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.window is None:
            self.window = (self.vdd / 2 - 0.45, self.vdd / 2 + 0.45)
        if self.preset_v is None:
            self.preset_v = self.vdd / 2
        if self.compliance is None:
            self.compliance = (0.0, self.vdd)

    @property
    def tref(self):
        return 1.0 / self.fref

    @property
    def ftarget(self):
        return self.fref * self.divide

    def frequency(self, band, vctrl, temp_c):
        return self.band_table.frequency(band, vctrl, temp_c)

    def pump(self, vctrl):
        """Up and down currents at vctrl."""
        return (float(np.interp(vctrl, self.pump_v, self.pump_up)),
                float(np.interp(vctrl, self.pump_v, self.pump_dn)))

    def check(self):
        """Fail on anything that the plant cannot run with."""
        bad = []
        for name in ("fref", "vdd", "r", "c1", "c2", "r3", "c3", "osc_start_s", "bias_start_s", "pwin_s"):
            value = getattr(self, name)
            if value is None or not (np.isfinite(value) and value > 0):
                bad.append(f"{name} = {value}")
        for name in ("pfd_delay_s", "pfd_offset_s", "restart_phase_s", "restart_spread_s", "leak_a"):
            value = getattr(self, name)
            if value is None or not np.isfinite(value):
                bad.append(f"{name} is not finite")
        if self.pump_gain_a is not None and not (np.isfinite(self.pump_gain_a) and self.pump_gain_a > 0):
            bad.append(f"pump_gain_a = {self.pump_gain_a}")
        if self.restart_spread_s is not None and self.restart_spread_s < 0:
            bad.append("restart_spread_s is negative")
        volts = np.asarray(self.pump_v, dtype=float)
        up = np.asarray(self.pump_up, dtype=float)
        down = np.asarray(self.pump_dn, dtype=float)
        if volts.size < 2 or volts.shape != up.shape or volts.shape != down.shape:
            bad.append("pump currents are missing or of unequal length")
        elif not (np.all(np.isfinite(up)) and np.all(np.isfinite(down)) and np.all(np.diff(volts) > 0)):
            bad.append("pump currents are garbled")
        elif np.interp(self.vdd / 2, volts, up) <= 0 or np.interp(self.vdd / 2, volts, down) <= 0:
            bad.append("pump gives no current at mid-rail")
        if self.band_table is None:
            bad.append("no band table")
        if self.port is None:
            bad.append("no control port")
        else:
            for name in ("cp", "cs", "rs", "gain", "tau"):
                value = getattr(self.port, name)
                if not (np.isfinite(value) and value >= 0):
                    bad.append(f"port.{name} = {value}")
            if not self.port.gain > 0:
                bad.append("port.gain is not positive")
        if bad:
            raise ParameterError("parameters: " + "; ".join(bad))
        return self

    @classmethod
    def typical(cls):
        """The parameters that the model bench measured at tt, kept as a case file."""
        return load(TYPICAL)[0]

    @classmethod
    def slow_everywhere(cls, base=None):
        """Parameters whose every band lies below 3.2 GHz by more than the varactor's reach."""
        base = base or cls.typical()
        return replace(base, band_table=slow_table(base.band_table, base.ftarget))


# Parameter files
def run_header(bench, corner, temp):
    """Where a parameter file comes from: the bench, its corner, the commit and the date of the run."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""

    commit = git("rev-parse", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    return {"bench": bench, "corner": corner, "temp_c": float(temp), "commit": commit,
            "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "generated": f"written by the {bench} bench from its own measurements; do not edit by hand"}


def to_json(parameters, header):
    """A dictionary of every field, ready for json.dump."""
    record = {"header": dict(header)}
    for item in fields(parameters):
        value = getattr(parameters, item.name)
        if item.name == "band_table":
            value = {"temps": list(value.temps),
                     "curves": [{"band": band, "temp_c": temp, "vctrl": list(volts), "hertz": list(hertz)}
                                for (band, temp), (volts, hertz) in sorted(value.curves.items())]}
        elif item.name == "port":
            value = {name: float(getattr(value, name)) for name in PORT_FIELDS}
        elif item.name == "charge_curve":
            value = [[float(error), float(charge)] for error, charge in value]
        elif isinstance(value, tuple):
            value = [float(entry) for entry in value]
        elif isinstance(value, (np.floating, np.integer)):
            value = value.item()
        record[item.name] = value
    return record


def from_json(record):
    """Parameters and header from a dictionary of to_json; a missing or garbled field fails."""
    if not isinstance(record, dict) or not isinstance(record.get("header"), dict):
        raise ParameterError("parameter file: no header")
    values = {}
    try:
        for item in fields(Parameters):
            if item.name not in record:
                raise ParameterError(f"parameter file: {item.name} is missing")
            value = record[item.name]
            if value is None and item.default is None:
                values[item.name] = None
                continue
            if item.name == "band_table":
                curves = {(int(curve["band"]), float(curve["temp_c"])): (curve["vctrl"], curve["hertz"])
                          for curve in value["curves"]}
                value = BandTable(curves, tuple(value["temps"]))
            elif item.name == "port":
                value = PortFit(**{name: float(value[name]) for name in PORT_FIELDS})
            elif item.name == "charge_curve":
                value = tuple((float(error), float(charge)) for error, charge in value)
            elif item.name == "sources":
                value = dict(value)
            elif item.name == "divide":
                value = int(value)
            elif isinstance(value, list):
                value = tuple(float(entry) for entry in value)
            else:
                value = float(value)
            values[item.name] = value
    except ParameterError:
        raise
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"parameter file: {item.name} is garbled ({error})") from None
    return Parameters(**values).check(), record["header"]


def save(parameters, path, header):
    Path(path).write_text(json.dumps(to_json(parameters, header), indent=1) + "\n")


def load(path):
    """Parameters and header from a file that save wrote."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"parameter file {path}: {error}") from None
    return from_json(record)
