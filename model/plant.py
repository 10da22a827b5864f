"""Loop plant, one reference cycle at a time."""

import bisect
import math
from dataclasses import dataclass

import numpy as np

from model.parameters import ParameterError, interpolate

VFILT, VCTRL, VTUNE = 0, 1, 2
IMPULSE_SPAN = 0.4e-9


@dataclass(frozen=True)
class Controls:
    band: int
    osc_on: bool
    dividers_on: bool
    pump_on: bool
    preset: bool


@dataclass
class Outputs:
    fb_edges: tuple
    pwin: bool
    error_s: float
    vctrl: float
    out_of_window: bool


def filter_system(parameters):
    """State equations x' = A x + B i of the filter and the control port, with i into vctrl.

    The states are vfilt, vctrl, vtune, the port's series node (when it has one) and the
    varactors' voltage referred to vctrl (when the transfer has a lag). The band table is measured
    with vctrl held, so the last state is vtune through H(s)/H(0) and reads directly in the table.
    """
    p = parameters
    port = p.port
    names = ["vfilt", "vctrl", "vtune"]
    series = port.cs > 0 and port.rs > 0
    lag = port.tau > 0
    if series:
        names.append("vseries")
    if lag:
        names.append("vvaractor")
    n = len(names)
    index = {name: k for k, name in enumerate(names)}
    conductance = np.zeros((n, n))
    capacitance = np.zeros(n)

    # Add a resistor between two nodes
    def resistor(a, b, ohms):
        g = 1.0 / ohms
        i, j = index[a], index[b]
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g

    # Build the RC network
    resistor("vctrl", "vfilt", p.r)
    resistor("vctrl", "vtune", p.r3)
    capacitance[index["vfilt"]] = p.c1
    capacitance[index["vctrl"]] = p.c2
    capacitance[index["vtune"]] = p.c3 + port.cp + (0.0 if series else port.cs)
    if series:
        resistor("vtune", "vseries", port.rs)
        capacitance[index["vseries"]] = port.cs

    rc = [index[name] for name in names if name != "vvaractor"]
    a = np.zeros((n, n))
    b = np.zeros(n)
    for i in rc:
        a[i, rc] = -conductance[i, rc] / capacitance[i]
    b[index["vctrl"]] = 1.0 / p.c2

    # Lag the varactors behind vtune
    if lag:
        k = index["vvaractor"]
        a[k, k] = -1.0 / port.tau
        a[k, index["vtune"]] = 1.0 / port.tau
        control = k
    else:
        control = index["vtune"]
    return a, b, control, names


class Plant:
    """The analog loop as the logic sees it, advanced one reference period per call."""

    def __init__(self, parameters, temp_c=27.0, start_phase_s=None):
        p = parameters.check()
        self.parameters = p
        self.temp_c = float(temp_c)
        self.ramp_from_c = self.ramp_to_c = self.temp_c
        self.ramp_step_c = 0.0
        self.ramp_done = 0
        self.start_phase_s = p.restart_phase_s if start_phase_s is None else float(start_phase_s)
        self.period = p.tref
        self.divide = p.divide

        # Diagonalise the filter once
        a, b, control, self.names = filter_system(p)
        lam, vectors = np.linalg.eig(a)
        if np.max(np.abs(np.imag(lam))) > 1e-6 * np.max(np.abs(lam)):
            raise ParameterError("the filter's modes are not real")
        lam = np.real(lam)
        vectors = np.real(vectors)
        inverse = np.linalg.inv(vectors)
        lam[np.abs(lam) < 1e-9 * np.max(np.abs(lam))] = 0.0
        self.lam = [float(value) for value in lam]
        self.vectors = vectors
        self.inverse = inverse
        self.drive = [float(value) for value in inverse @ b]
        self.read_vctrl = [float(value) for value in vectors[VCTRL]]
        self.read_control = [float(value) for value in vectors[control]]
        self.modes = range(len(self.lam))
        self.whole = [self._factors(lam, self.period) for lam in self.lam]

        # Tables for the cycle loop
        self.pump_v = [float(value) for value in p.pump_v]
        self.pump_up = [float(value) for value in p.pump_up]
        self.pump_dn = [float(value) for value in p.pump_dn]
        self.excess = excess_charge(p)
        self.shapes = p.band_table._shapes
        self.temps = p.band_table.temps
        self._weights = None

        # Start parked: everything at the preset voltage, oscillator and dividers off
        self.z = self._modes(np.full(len(self.lam), p.preset_v))
        self.time = 0.0
        self.osc_was_on = False
        self.osc_on_at = None
        self.dividers_running = False
        self.dividers_enabled = False
        self.count = 0.0
        self.up = self.dn = False
        self.up_rise = self.dn_rise = 0.0
        self.reset_at = None
        self.carry = []
        self.last, self.last_frequency = None, 0.0

    # State conversions
    def _modes(self, x):
        return [float(value) for value in self.inverse @ np.asarray(x, dtype=float)]

    def state(self):
        """Node voltages, in the order of self.names."""
        return self.vectors @ np.asarray(self.z)

    def set_state(self, x):
        self.z = self._modes(x)

    def preset_to(self, volts):
        self.z = self._modes(np.full(len(self.lam), volts))

    @property
    def vctrl(self):
        return math.fsum(map(float.__mul__, self.read_vctrl, self.z))

    @property
    def vcontrol(self):
        return math.fsum(map(float.__mul__, self.read_control, self.z))

    # Temperature
    def ramp(self, stop_c, rate_c_per_s):
        """Move the temperature to stop_c at rate_c_per_s, by an equal step at the start of each later
        cycle, and return the ramp's length in cycles."""
        if not rate_c_per_s > 0:
            raise ParameterError(f"ramp rate {rate_c_per_s} is not positive")
        span = float(stop_c) - self.temp_c
        cycles = max(int(round(abs(span) / rate_c_per_s / self.period)), 1)
        self.ramp_from_c, self.ramp_to_c = self.temp_c, float(stop_c)
        self.ramp_step_c = span / cycles
        self.ramp_done = 0
        return cycles

    def _follow(self, cycles):
        if not self.ramp_step_c:
            return
        self.ramp_done += cycles
        temp = self.ramp_from_c + self.ramp_step_c * self.ramp_done
        if (temp - self.ramp_to_c) * self.ramp_step_c >= 0:
            temp, self.ramp_step_c = self.ramp_to_c, 0.0
        self.temp_c = temp

    def skip(self, cycles):
        """Let cycles pass at the lock point without running them.

        The temperature and the time move on, while the filter, fb's phase and the detector keep
        their state. This holds only for a loop that is locked and follows the ramp closely.
        """
        if cycles < 0:
            raise ParameterError(f"cannot skip {cycles} cycles")
        self._follow(cycles)
        self.time += cycles * self.period

    # Oscillator
    def frequency(self, band, volts):
        temp = self.temp_c
        if self._weights is None or self._weights[0] != temp:
            temps = self.temps
            if len(temps) == 1:
                self._weights = (temp, temps[0], temps[0], 0.0)
            else:
                index = min(max(bisect.bisect_right(temps, temp) - 1, 0), len(temps) - 2)
                weight = (temp - temps[index]) / (temps[index + 1] - temps[index])
                self._weights = (temp, temps[index], temps[index + 1], weight)
        _, cold, hot, weight = self._weights
        low = interpolate(volts, *self.shapes[(band, cold)])
        high = interpolate(volts, *self.shapes[(band, hot)])
        return low + weight * (high - low)

    def pump(self, volts):
        return (interpolate_clamped(volts, self.pump_v, self.pump_up),
                interpolate_clamped(volts, self.pump_v, self.pump_dn))

    # Filter
    @staticmethod
    def _factors(lam, duration):
        """exp(lam t), its integral and the integral of that over `duration`."""
        x = lam * duration
        if abs(x) < 1e-6:
            gain = duration * (1 + x / 2)
            second = duration * duration * (0.5 + x / 6)
        else:
            gain = math.expm1(x) / lam
            second = (gain - duration) / lam
        return 1 + lam * gain, gain, second

    def _integrate(self, pieces, up_current, down_current, leak):
        """Modal states at the end of the cycle and their integrals over it.

        Pulses that span less than IMPULSE_SPAN in all are taken as one charge at their centroid,
        which is exact for the whole cycle's integral of every mode that is slow against the span.
        """
        charges = []
        for start, stop, up, dn in pieces:
            current = up_current * up - down_current * dn
            if up or dn:
                charges.append((start, stop, current))
        if charges and charges[-1][1] - charges[0][0] > IMPULSE_SPAN:
            z = self.z
            total = [0.0] * len(z)
            for start, stop, up, dn in pieces:
                current = leak + up_current * up - down_current * dn
                z, integral = self._advance(z, stop - start, current)
                total = [a + b for a, b in zip(total, integral)]
            return z, total

        charge = weight = moment = 0.0
        for start, stop, current in charges:
            width = stop - start
            charge += width * current
            weight += width * abs(current)
            moment += width * abs(current) * (start + stop) / 2
        remaining = self.period - (moment / weight if weight > 0 else 0.0)
        z = []
        total = []
        exp = math.exp
        for lam, (decay, gain, second), drive, state in zip(self.lam, self.whole, self.drive, self.z):
            kick = exp(lam * remaining)
            spread = (kick - 1) / lam if lam else remaining
            z.append(decay * state + drive * (leak * gain + charge * kick))
            total.append(gain * state + drive * (leak * second + charge * spread))
        return z, total

    def _kick(self, z, total, comparisons, resets):
        """Add each comparison's charge beyond the pump's currents, put in as it resets."""
        errors, charges = self.excess
        z, total = list(z), list(total)
        for core, reset in zip(comparisons, resets):
            charge = interpolate_clamped(core, errors, charges)
            remaining = self.period - min(max(reset, 0.0), self.period)
            for k in self.modes:
                lam = self.lam[k]
                growth = math.exp(lam * remaining)
                z[k] += self.drive[k] * charge * growth
                total[k] += self.drive[k] * charge * ((growth - 1) / lam if lam else remaining)
        return z, total

    def _advance(self, z, duration, current):
        """Modal states after `duration` at a constant current, and their integrals over it."""
        integral = []
        out = []
        for k in self.modes:
            lam = self.lam[k]
            drive = self.drive[k] * current
            x = lam * duration
            if abs(x) < 1e-6:
                gain = duration * (1 + x / 2)
                second = duration * duration * (0.5 + x / 6)
            else:
                growth = math.expm1(x)
                gain = growth / lam
                second = (gain - duration) / lam
            out.append(z[k] + z[k] * lam * gain + drive * gain)
            integral.append(z[k] * gain + drive * second)
        return out, integral

    # Detector
    def _detector(self, fb_core, reference=True):
        """Run the tristate detector over one cycle: current pieces and the cycle's comparisons."""
        period = self.period
        delay = self.parameters.pfd_delay_s
        events = [(0.0, 0)] if reference else []
        events += [(t, 1) for t in fb_core]
        events.sort()
        pieces = []
        comparisons = []
        resets = []
        now = 0.0
        for when, kind in events + [(period, 2)]:
            # Clear the flip-flops at a pending reset
            if self.reset_at is not None and self.reset_at <= when:
                at = max(self.reset_at, 0.0)
                if at > now:
                    pieces.append((now, at, self.up, self.dn))
                    now = at
                self.up = self.dn = False
                self.reset_at = None
            if when > now:
                pieces.append((now, when, self.up, self.dn))
                now = when
            if kind == 2:
                break
            if self.reset_at is not None:
                continue
            if kind == 0 and not self.up:
                self.up, self.up_rise = True, when
            elif kind == 1 and not self.dn:
                self.dn, self.dn_rise = True, when
            else:
                continue
            if self.up and self.dn:
                self.reset_at = when + delay
                comparisons.append(self.up_rise - self.dn_rise)
                resets.append(self.reset_at)
        return pieces, comparisons, resets

    def _fb_edges(self, frequency, active_from, release):
        """fb's rising edges in this cycle and its count of oscillator cycles at the end."""
        period = self.period
        if not self.dividers_running or frequency <= 0:
            return [], 0.0
        if release is None:
            start, count = 0.0, self.count
        else:
            start, count = release, self.divide - frequency * self.start_phase_s
        edges = []
        level = self.divide
        while level < count:
            level += self.divide
        while True:
            when = start + (level - count) / frequency
            if when >= period:
                break
            edges.append(when)
            level += self.divide
        end = count + frequency * (period - start) - self.divide * len(edges)
        return edges, end

    def cycle(self, controls):
        p = self.parameters
        period = self.period
        band = int(controls.band)
        if not 0 <= band < 16:
            raise ParameterError(f"band {band} is outside 0 to 15")
        self._follow(1)

        # Start or stop the oscillator
        if controls.osc_on and not self.osc_was_on:
            self.osc_on_at = self.time
        self.osc_was_on = bool(controls.osc_on)
        if controls.osc_on:
            running_from = self.osc_on_at + p.osc_start_s - self.time
        else:
            running_from = math.inf
        if running_from >= period or not controls.dividers_on:
            self.dividers_running = False

        # Hold the detector cleared while en_div is low
        # en_div rises just after the reference edge that launches it, so that edge arms nothing either.
        cleared = not (controls.dividers_on and self.dividers_enabled)
        self.dividers_enabled = bool(controls.dividers_on)
        if cleared:
            self.up = self.dn = False
            self.reset_at = None
        if not controls.dividers_on:
            self.carry = []

        # Hold the filter in preset
        if controls.preset:
            self.preset_to(p.preset_v)

        # Release the dividers
        active_from = max(running_from, 0.0)
        release = None
        if controls.dividers_on and active_from < period and not self.dividers_running:
            release = active_from
            self.dividers_running = True

        # Up and down currents at the start of the cycle
        pumping = controls.pump_on and not controls.preset
        up_current, down_current = self.pump(self.vctrl) if pumping else (0.0, 0.0)
        leak = 0.0 if controls.preset else p.leak_a

        # Place fb's edges, then integrate the filter with the detector's pulses
        oscillating = active_from < period
        if not oscillating:
            frequency = 0.0
        elif self.last == band:
            frequency = self.last_frequency
        else:
            frequency = self.frequency(band, self.vcontrol)
        saved = (self.up, self.dn, self.up_rise, self.dn_rise, self.reset_at)
        for attempt in range(3):
            self.up, self.dn, self.up_rise, self.dn_rise, self.reset_at = saved
            edges, count = self._fb_edges(frequency, active_from, release)

            # Delay fb by the detector's offset, carrying late edges into the next cycle
            fb_core = self.carry + [t + p.pfd_offset_s for t in edges]
            carry = [t - period for t in fb_core if t >= period]
            fb_core = [max(t, 0.0) for t in fb_core if t < period]
            pieces, comparisons, resets = self._detector(fb_core, reference=not cleared)

            z, total = self._integrate(pieces, up_current, down_current, leak)
            if pumping and self.excess:
                z, total = self._kick(z, total, comparisons, resets)
            mean_control = math.fsum(map(float.__mul__, self.read_control, total)) / period
            mean = self.frequency(band, mean_control) if oscillating else 0.0
            converged = abs(mean - frequency) * period < 1e-4
            frequency = mean
            if converged:
                break

        # Advance fb's count by the oscillator's cycles
        self.carry = carry
        self.last, self.last_frequency = (band, frequency) if oscillating else (None, 0.0)
        self.count = count if self.dividers_running else 0.0
        self.z = z

        # Clamp vctrl at the pump's compliance
        vctrl = self.vctrl
        low, high = p.compliance
        if not low <= vctrl <= high:
            x = self.state()
            x[VCTRL] = min(max(vctrl, low), high)
            self.set_state(x)
            vctrl = self.vctrl

        # Carry the detector's open pulses into the next cycle
        self.up_rise -= period
        self.dn_rise -= period
        if self.reset_at is not None:
            self.reset_at -= period
        self.time += period

        # Report the comparison of this cycle's reference edge
        fb_running = self.dividers_running and oscillating
        if comparisons:
            core = comparisons[0]
        elif self.up:
            core = self.up_rise
        elif self.dn:
            core = -self.dn_rise
        else:
            core = math.nan
        pwin = not fb_running or not abs(core) <= p.pwin_s
        error = core + p.pfd_offset_s if fb_running and pumping else math.nan
        window_low, window_high = p.window
        return Outputs(fb_edges=tuple(edges), pwin=pwin, error_s=error, vctrl=vctrl,
                       out_of_window=not window_low <= vctrl <= window_high)


def excess_charge(parameters):
    """Charge of one comparison beyond the pump's mid-rail currents, against the error at the core.

    The curve is measured at the pins, so the core error is shifted by the detector's offset.
    Past the ends of the sweep the excess holds its end value, since the pump's own current then
    carries the slope.
    """
    if not parameters.charge_curve:
        return None
    up = float(np.interp(parameters.preset_v, parameters.pump_v, parameters.pump_up))
    down = float(np.interp(parameters.preset_v, parameters.pump_v, parameters.pump_dn))
    errors, charges = [], []
    for error, charge in parameters.charge_curve:
        core = error - parameters.pfd_offset_s
        ideal = -down * core if core > 0 else -up * core
        errors.append(core)
        charges.append(charge - ideal)
    return errors, charges


def interpolate_clamped(x, xs, ys):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    return interpolate(x, xs, ys)


def lock_voltage(parameters, band, temp_c, low=None, high=None):
    """vctrl at which the band runs at fref * divide, by bisection over the pump's compliance."""
    low, high = parameters.compliance if low is None else (low, high)
    target = parameters.ftarget
    if not parameters.frequency(band, low, temp_c) <= target <= parameters.frequency(band, high, temp_c):
        raise ParameterError(f"band {band} cannot reach {target / 1e9:.3f} GHz at {temp_c:g} C")
    for _ in range(60):
        middle = (low + high) / 2
        if parameters.frequency(band, middle, temp_c) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def locked_plant(parameters, band, temp_c, volts, lead_s=0.0):
    """A plant running in band with every filter node at volts and fb leading the next reference edge by lead_s."""
    plant = Plant(parameters, temp_c)
    plant.preset_to(volts)
    frequency = plant.frequency(band, volts)
    plant.osc_was_on = True
    plant.osc_on_at = -1.0
    plant.dividers_running = True
    plant.dividers_enabled = True
    plant.last, plant.last_frequency = band, frequency

    # Place fb's last edge lead_s before the first reference edge, as the detector sees it
    core_lead = lead_s - parameters.pfd_offset_s
    if core_lead > 0:
        plant.dn, plant.dn_rise = True, -core_lead
        plant.count = frequency * core_lead

        # Put in the part of the down pulse that ran before the reference edge
        # The first cycle integrates only from its reference edge on.
        charge = -plant.pump(volts)[1] * core_lead
        plant.z = [state + drive * charge for state, drive in zip(plant.z, plant.drive)]
    else:
        plant.count = parameters.divide + frequency * core_lead
    return plant
