"""Model parameters."""

import bisect
from dataclasses import dataclass, field, replace

import numpy as np

from model.port import PortFit

BANDS = 16
TEMPS = (-40.0, 27.0, 125.0)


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


# Band table at tt
# Design run of model.tables.band_table at tt, in GHz: every band at mid-rail, and the bands that the
# search picks at the three temperatures at seven points across the window
TT_MIDDLE = 0.9
TT_WINDOW = tuple(0.45 + 0.15 * k for k in range(7))
TT_BANDS_GHZ = {
    -40.0: {
        0: (3.03522,),
        1: (3.05426,),
        2: (3.07523,),
        3: (3.09500,),
        4: (3.11807,),
        5: (3.13865,),
        6: (3.16132,),
        7: (3.18273,),
        8: (3.12084, 3.14515, 3.17573, 3.20989, 3.24296, 3.27214, 3.29597),
        9: (3.14177, 3.16655, 3.19766, 3.23224, 3.26568, 3.29519, 3.31935),
        10: (3.25691,),
        11: (3.28021,),
        12: (3.30743,),
        13: (3.33177,),
        14: (3.35864,),
        15: (3.38406,),
    },
    27.0: {
        0: (3.02761,),
        1: (3.04682,),
        2: (3.06806,),
        3: (3.08804,),
        4: (3.11151,),
        5: (3.13232,),
        6: (3.15534,),
        7: (3.17702,),
        8: (3.10827, 3.13272, 3.16557, 3.20479, 3.24494, 3.27930, 3.30550),
        9: (3.12923, 3.15417, 3.18758, 3.22747, 3.26816, 3.30295, 3.32955),
        10: (3.25258,),
        11: (3.27625,),
        12: (3.30410,),
        13: (3.32886,),
        14: (3.35629,),
        15: (3.38218,),
    },
    125.0: {
        0: (3.00880,),
        1: (3.02800,),
        2: (3.04927,),
        3: (3.06926,),
        4: (3.09281,),
        5: (3.11364,),
        6: (3.13672,),
        7: (3.15844,),
        8: (3.08369, 3.10851, 3.14382, 3.18638, 3.23119, 3.27089, 3.29986),
        9: (3.10456, 3.12985, 3.16581, 3.20912, 3.25473, 3.29506, 3.32447),
        10: (3.23434,),
        11: (3.25809,),
        12: (3.28616,),
        13: (3.31106,),
        14: (3.33871,),
        15: (3.36480,),
    },
}


def _tt_table():
    points = {}
    for temp, rows in TT_BANDS_GHZ.items():
        for band, row in rows.items():
            volts = TT_WINDOW if len(row) > 1 else (TT_MIDDLE,)
            points[(band, temp)] = [(v, ghz * 1e9) for v, ghz in zip(volts, row)]
    return table_from_points(points)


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

    # filter
    r: float = 10e3
    c1: float = 34e-12
    c2: float = 0.90e-12
    r3: float = 3.0e3
    c3: float = 0.5e-12
    port: PortFit = None

    # detector
    pfd_delay_s: float = 150e-12
    pfd_offset_s: float = 0.0
    pwin_s: float = 300e-12
    # net charge of one comparison against the error at the pins, (seconds, coulombs) pairs; empty
    # takes the pump's currents alone
    charge_curve: tuple = ()
    # slope of that charge against the error at the zero-charge point, A; the loop's small-signal gain
    pump_gain_a: float = None

    # start-up
    osc_start_s: float = 33e-9
    bias_start_s: float = 0.069e-6
    restart_phase_s: float = 5e-9
    restart_spread_s: float = 0.1e-9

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
            if not (np.isfinite(value) and value > 0):
                bad.append(f"{name} = {value}")
        for name in ("pfd_delay_s", "pfd_offset_s", "restart_phase_s", "restart_spread_s", "leak_a"):
            if not np.isfinite(getattr(self, name)):
                bad.append(f"{name} is not finite")
        if self.pump_gain_a is not None and not (np.isfinite(self.pump_gain_a) and self.pump_gain_a > 0):
            bad.append(f"pump_gain_a = {self.pump_gain_a}")
        if self.restart_spread_s < 0:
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
        """Values typed in from the schematic runs at tt, 1.8 V, 27 C."""
        vdd = 1.8
        # Pump DC run at tt and 27 C, up or dn held on (model.tables.pump_currents in a design run)
        volts = (0.00, 0.05, 0.15, 0.30, 0.45, 0.60, 0.75, 0.90, 1.05, 1.20, 1.35, 1.50, 1.65, 1.75, 1.80)
        up = (4.4e-6, 56.7e-6, 137.9e-6, 184.8e-6, 192.9e-6, 196.3e-6, 198.4e-6, 199.4e-6, 199.8e-6,
              200.1e-6, 199.7e-6, 194.7e-6, 144.0e-6, 57.1e-6, 0.0)
        down = (0.0, 59.3e-6, 143.4e-6, 186.3e-6, 193.6e-6, 197.0e-6, 199.1e-6, 200.3e-6, 200.7e-6,
                201.0e-6, 201.1e-6, 201.3e-6, 201.4e-6, 201.5e-6, 201.5e-6)
        return cls(
            vdd=vdd,
            band_table=_tt_table(),
            pump_v=volts, pump_up=up, pump_dn=down,
            # Filter OP and AC run at tt (model.tables.filter_values in a design run), wire load and parasitics included
            r=9998.4, c1=34.03e-12, c2=0.933e-12, r3=2995.5, c3=0.501e-12,
            # Fitted by hand to the AC run of vco alone at tt (band 0111, mid-rail) that the design review
            # gives under R18 and R21: 1.6 pF and 1.6 uS at 2 MHz, 11 degrees of lag at 1.8 MHz
            port=PortFit(cp=1.0e-12, cs=0.6e-12, rs=30e3, gain=1.0, tau=17e-9),
            # Detector reset delay and window flag as designed; its own offset has no bench yet, and the
            # pump's up and down currents above carry the static error
            pfd_delay_s=150e-12, pfd_offset_s=0.0, pwin_s=300e-12,
            # Oscillator start in band 8 and bias start from en (model.tables in a design run at tt)
            osc_start_s=19.17e-9, bias_start_s=0.0652e-6,
            # Divider restart run at tt with div8 preset while disabled (model.tables.divider_restart in a
            # design run): mean latency from en_div's release to fb's first rise over four tank phases,
            # and its spread
            restart_phase_s=10.107e-9, restart_spread_s=0.312e-9,
            sources={"typical": "typed in from the schematic runs at tt"},
        ).check()

    @classmethod
    def slow_everywhere(cls, base=None):
        """Parameters whose every band lies below 3.2 GHz by more than the varactor's reach."""
        base = base or cls.typical()
        return replace(base, band_table=slow_table(base.band_table, base.ftarget))
