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
        """Oscillator frequency in Hz, linear in vctrl and in temperature between the measured points."""
        if not 0 <= band < BANDS:
            raise ParameterError(f"band {band} is outside 0 to {BANDS - 1}")
        temps = self.temps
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
# vco bench at tt, 1.8 V: each band at the window's low end, mid-rail and high end, in GHz. The -40 and
# 125 C columns are from signoff sim signoff/gopril.toml vco --corner tt, the 27 C column from the same
# deck run at 27 C.
TT_WINDOW = (0.45, 0.90, 1.35)
TT_BANDS_GHZ = {
    -40.0: [
        (2.95680, 3.03553, 3.11562), (2.97465, 3.05461, 3.13572),
        (2.99434, 3.07562, 3.15779), (3.01286, 3.09543, 3.17864),
        (3.03459, 3.11856, 3.20280), (3.05386, 3.13918, 3.22448),
        (3.07515, 3.16189, 3.24827), (3.09521, 3.18334, 3.27084),
        (3.12084, 3.21057, 3.29902), (3.14179, 3.23297, 3.32254),
        (3.16495, 3.25770, 3.34831), (3.18679, 3.28106, 3.37277),
        (3.21246, 3.30834, 3.40103), (3.23528, 3.33274, 3.42649),
        (3.26055, 3.35966, 3.45446), (3.28442, 3.38515, 3.48097),
    ],
    27.0: [
        (2.94359, 3.02733, 3.11836), (2.96143, 3.04656, 3.13890),
        (2.98118, 3.06780, 3.16156), (2.99970, 3.08780, 3.18289),
        (3.02151, 3.11129, 3.20783), (3.04081, 3.13214, 3.23005),
        (3.06215, 3.15517, 3.25455), (3.08221, 3.17688, 3.27767),
        (3.10801, 3.20469, 3.30703), (3.12898, 3.22741, 3.33114),
        (3.15221, 3.25254, 3.35777), (3.17408, 3.27625, 3.38290),
        (3.19987, 3.30414, 3.41225), (3.22274, 3.32894, 3.43848),
        (3.24811, 3.35641, 3.46740), (3.27200, 3.38236, 3.49473),
    ],
    125.0: [
        (2.91975, 3.00842, 3.10772), (2.93749, 3.02765, 3.12857),
        (2.95712, 3.04892, 3.15163), (2.97554, 3.06891, 3.17332),
        (2.99728, 3.09247, 3.19883), (3.01644, 3.11330, 3.22143),
        (3.03769, 3.13638, 3.24647), (3.05765, 3.15810, 3.27004),
        (3.08339, 3.18606, 3.30022), (3.10425, 3.20880, 3.32493),
        (3.12742, 3.23403, 3.35225), (3.14919, 3.25779, 3.37798),
        (3.17494, 3.28588, 3.40830), (3.19772, 3.31078, 3.43521),
        (3.22302, 3.33845, 3.46505), (3.24685, 3.36454, 3.49318),
    ],
}


def _tt_table():
    points = {}
    for temp, rows in TT_BANDS_GHZ.items():
        for band, triple in enumerate(rows):
            points[(band, temp)] = [(volts, ghz * 1e9) for volts, ghz in zip(TT_WINDOW, triple)]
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
        # Pump DC run at tt and 27 C, up or dn held on (model_time bench, model.tables.pump_currents)
        volts = (0.00, 0.05, 0.15, 0.30, 0.45, 0.60, 0.75, 0.90, 1.05, 1.20, 1.35, 1.50, 1.65, 1.75, 1.80)
        up = (4.4e-6, 56.7e-6, 137.9e-6, 184.8e-6, 192.9e-6, 196.3e-6, 198.4e-6, 199.4e-6, 199.8e-6,
              200.1e-6, 199.7e-6, 194.7e-6, 144.0e-6, 57.1e-6, 0.0)
        down = (0.0, 59.3e-6, 143.4e-6, 186.3e-6, 193.6e-6, 197.0e-6, 199.1e-6, 200.3e-6, 200.7e-6,
                201.0e-6, 201.1e-6, 201.3e-6, 201.4e-6, 201.5e-6, 201.5e-6)
        return cls(
            vdd=vdd,
            band_table=_tt_table(),
            pump_v=volts, pump_up=up, pump_dn=down,
            # Filter OP and AC run at tt (model_time bench), wire load and parasitics included
            r=9998.4, c1=34.03e-12, c2=0.933e-12, r3=2995.5, c3=0.501e-12,
            # Fitted by hand to the AC run of vco alone at tt (band 0111, mid-rail) that the design review
            # gives under R18 and R21: 1.6 pF and 1.6 uS at 2 MHz, 11 degrees of lag at 1.8 MHz
            port=PortFit(cp=1.0e-12, cs=0.6e-12, rs=30e3, gain=1.0, tau=17e-9),
            # Detector reset delay and window flag as designed; its own offset has no bench yet, and the
            # pump's up and down currents above carry the static error
            pfd_delay_s=150e-12, pfd_offset_s=0.0, pwin_s=300e-12,
            # vco bench deck at tt and 27 C (start_ns), bias bench at tt (start_us)
            osc_start_s=19.3e-9, bias_start_s=0.069e-6,
            # Divider restart run at tt (model_time bench): mean latency from en_div's release to fb's first
            # rise over four tank phases, and its spread
            restart_phase_s=5.102e-9, restart_spread_s=0.313e-9,
            sources={"typical": "typed in from the schematic runs at tt"},
        ).check()

    @classmethod
    def slow_everywhere(cls, base=None):
        """Parameters whose every band lies below 3.2 GHz by more than the varactor's reach."""
        base = base or cls.typical()
        return replace(base, band_table=slow_table(base.band_table, base.ftarget))
