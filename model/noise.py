"""Phase noise and jitter estimate."""

import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gopril import measure as waveform
from gopril import raw
from gopril.run import ROOT, BenchError, fill, ngspice

FREF = 100e6
DIVIDE = 32
CARRIER = FREF * DIVIDE
BAND = (10e3, 50e6)

# Differential inductance of the coil in spice/vco.spice (two 0.667 nH halves, k = 0.5)
COIL_HENRY = 2.0e-9

# Sources whose current reaches the tank through the tail. Their flicker is slow against every
# settling time of the core, so it takes the static pushing of a current into the tail node.
TAIL = ("xvco.xmtail", "xvco.xmref", "xbiasref", "xbiasvb")
# Other sources that reach both halves of the core, through the gate and cascode bias. Their
# current enters the tank through the pair's imbalance and changes sign with it over the cycle.
COMMON = ("xvco.xbsw", "xvco.xrb1", "xvco.xrb2", "xvco.xrb3")

KICKS = 14
PUSH = 100e-6                # current into the tail node for the pushing run, 2% of the tail
PUSH_STOP = 40e-9            # the pushing still creeps by about 10% between 20 and 40 ns
KICK_CHARGE = 10e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 7             # whole periods between kicks, plus a golden-ratio fraction
MAX_GAP = np.radians(60)     # widest stretch of the cycle that the kicks may leave out
SETTLE = 8e-9                # the oscillator's phase is steady within a few fs from here
POINTS = 24                  # bias points along the cycle for .noise
LABEL = "estimate from the impulse sensitivity function and .noise, schematic"


class NoiseError(ValueError):
    """Noise data that is missing, garbled or cannot give the figure asked for."""


# Impulse sensitivity function
def kick_times(start, period, count, spacing=KICK_SPACING):
    """Kick times whose phases step by the golden ratio, so that any count covers the cycle evenly."""
    step = (spacing + (np.sqrt(5) - 1) / 2) * period
    return start + step * np.arange(count)


def kick_source(times, charge, width):
    """PWL points of triangular current pulses, each of the given charge."""
    peak = 2 * charge / width
    points = ["0 0"]
    for start in times:
        points += [f"{start:.9e} 0", f"{start + width / 2:.9e} {peak:.6e}", f"{start + width:.9e} 0"]
    return " ".join(points)


def kicks(t, current, threshold=None):
    """Centroid time and charge of every current pulse in a waveform."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size < 3 or current.shape != t.shape or not np.all(np.isfinite(current)):
        raise NoiseError("the kick current is missing or garbled")
    if threshold is None:
        threshold = 0.05 * np.abs(current).max()
    if not threshold > 0:
        raise NoiseError("the kick current is zero throughout")
    on = np.abs(current) > threshold
    starts = np.nonzero(on[1:] & ~on[:-1])[0]
    stops = np.nonzero(on[:-1] & ~on[1:])[0] + 1
    if starts.size == 0 or stops.size != starts.size:
        raise NoiseError("the kick current holds no whole pulse")
    times, charges = [], []
    for first, last in zip(starts, stops):
        window = slice(first, last + 1)
        charge = np.trapezoid(current[window], t[window])
        times.append(np.trapezoid(current[window] * t[window], t[window]) / charge)
        charges.append(charge)
    return np.array(times), np.array(charges)


def phase_steps(edges, times, before=4, skip=1, after=4):
    """Kick phase (from the rising zero crossing) and the phase step that each kick caused.

    Straight lines through the crossings on either side of a kick, each extrapolated to the
    kick, give the step. A crossing that comes later after the kick is a phase lag, so
    dphi = -2 pi delta / T.
    """
    edges = np.asarray(edges, dtype=float)
    theta, dphi = [], []
    for time in np.asarray(times, dtype=float):
        index = np.searchsorted(edges, time)
        early = np.arange(index - before, index)
        late = np.arange(index + skip, index + skip + after)
        if early[0] < 0 or late[-1] >= edges.size:
            raise NoiseError(f"too few zero crossings around the kick at {time * 1e9:.3f} ns")
        line_before = np.polyfit(early, edges[early], 1)
        line_after = np.polyfit(late, edges[late], 1)
        period = line_before[0]
        where = index - 1 + (time - edges[index - 1]) / period
        delta = np.polyval(line_after, where) - np.polyval(line_before, where)
        theta.append(2 * np.pi * ((time - edges[index - 1]) / period % 1))
        dphi.append(-2 * np.pi * delta / period)
    return np.array(theta), np.array(dphi)


@dataclass(frozen=True)
class Isf:
    """Gamma(theta) = a0 + sum(a_n cos(n theta) + b_n sin(n theta))."""

    a: tuple
    b: tuple

    def __call__(self, theta):
        theta = np.asarray(theta, dtype=float)
        value = np.full_like(theta, self.a[0])
        for n in range(1, len(self.a)):
            value = value + self.a[n] * np.cos(n * theta) + self.b[n] * np.sin(n * theta)
        return value

    @property
    def dc(self):
        return self.a[0]

    @property
    def rms(self):
        return float(np.sqrt(self.a[0] ** 2 + sum(a * a + b * b for a, b in zip(self.a[1:], self.b[1:])) / 2))


def fit_isf(theta, gamma, harmonics=4):
    """Least-squares Fourier series through scattered ISF samples."""
    theta = np.asarray(theta, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if theta.shape != gamma.shape or theta.size < 2 * harmonics + 4:
        raise NoiseError(f"{theta.size} kicks cannot fit {harmonics} harmonics")
    if not np.all(np.isfinite(gamma)):
        raise NoiseError("an ISF sample is not finite")
    columns = [np.ones_like(theta)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * theta), np.sin(n * theta)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), gamma, rcond=None)
    a = (solution[0],) + tuple(solution[1::2])
    b = (0.0,) + tuple(solution[2::2])
    return Isf(tuple(float(x) for x in a), tuple(float(x) for x in b))


def tank_charge(frequency, amplitude, inductance=COIL_HENRY):
    """q_max = C V, with the tank's C from its frequency and coil."""
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * inductance)
    return capacitance * amplitude


def largest_gap(theta):
    """Widest stretch of the cycle, in radians, that holds none of the phases."""
    ordered = np.sort(np.mod(theta, 2 * np.pi))
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 2 * np.pi))))


def kicked_isf(edges, t, current, charge, q_max, harmonics=4, tolerance=0.05):
    """Gamma = q_max dphi / dq at each kick's phase, from the kicks in one current waveform.

    Every kick's charge is read from the waveform and must lie within tolerance of the charge
    that the deck was given, so that a wrong pulse cannot pass as a weaker oscillator.
    """
    times, charges = kicks(t, current)
    if np.any(np.abs(charges / charge - 1) > tolerance):
        worst = charges[np.argmax(np.abs(charges / charge - 1))]
        raise NoiseError(f"a kick carried {worst * 1e15:.2f} fC where {charge * 1e15:.2f} fC was set")
    theta, dphi = phase_steps(edges, times)
    gap = largest_gap(theta)
    if gap > MAX_GAP:
        raise NoiseError(f"the kicks leave {np.degrees(gap):.0f} degrees of the cycle unsampled")
    gamma = q_max * dphi / charges
    return fit_isf(theta, gamma, harmonics), theta, gamma


def isf_from_kicks(t, vd, current, charge, start):
    """ISF from one kicked transient, with the frequency, amplitude and q_max before the first kick."""
    t, vd = waveform._trace(t, vd)
    edges = waveform.crossings(t, vd, 0.0)
    quiet = edges[(edges > start - 4e-9) & (edges < start)]
    if quiet.size < 4:
        raise NoiseError("the oscillator gave too few cycles before the first kick")
    frequency = (quiet.size - 1) / (quiet[-1] - quiet[0])
    window = (t > quiet[0]) & (t < quiet[-1])
    amplitude = (vd[window].max() - vd[window].min()) / 2
    q_max = tank_charge(frequency, amplitude)
    isf, theta, gamma = kicked_isf(edges, t, current, charge, q_max)
    return isf, theta, gamma, frequency, amplitude, q_max


# Device noise along the cycle
def flicker_vectors(spectrum):
    """{device: amplitude density} of the flicker parts of one .noise spectrum."""
    result = {}
    for name, values in spectrum.items():
        if not name.endswith("1overf"):
            continue
        device = name[:-len("1overf")].rstrip("._")
        for prefix in ("onoise.m.", "onoise_r.", "onoise."):
            if device.startswith(prefix):
                device = device[len(prefix):]
                break
        else:
            device = device.removeprefix("onoise_")
        result[device] = values
    return result


def belongs(device, prefixes):
    return any(device == prefix or device.startswith(prefix + ".") for prefix in prefixes)


def tail_sources(spectrum):
    """Flicker density of the tail's current, A^2/Hz, from a .noise of the held tail node."""
    parts = {device: values for device, values in flicker_vectors(spectrum).items() if belongs(device, TAIL)}
    if not parts:
        raise NoiseError("the tail spectrum holds no flicker of the tail's devices")
    return spectrum["frequency"], sum(values ** 2 for values in parts.values())


def oscillator_sources(spectra, imbalance):
    """White density at the carrier, and each device's signed flicker amplitude, at every point.

    spectra holds one .noise spectrum a point, in A/sqrt(Hz) of differential tank current, whose
    last frequency is the carrier. A common source takes the sign of the pair's imbalance.
    """
    if len(spectra) != len(imbalance) or not spectra:
        raise NoiseError("each bias point needs its spectrum and its imbalance")
    frequency = spectra[0]["frequency"]
    white = []
    flicker = {}
    for index, spectrum in enumerate(spectra):
        if "onoise_spectrum" not in spectrum or not np.array_equal(spectrum["frequency"], frequency):
            raise NoiseError(f"bias point {index}: the spectrum is missing or on another grid")
        density = spectrum["onoise_spectrum"]
        if np.any(density <= 0):
            raise NoiseError(f"bias point {index}: a noise density is not positive")
        white.append(density[-1] ** 2)
        parts = flicker_vectors(spectrum)
        if not parts:
            raise NoiseError(f"bias point {index}: the spectrum holds no flicker contributions")
        sign = np.sign(imbalance[index]) or 1.0
        for device, values in parts.items():
            if belongs(device, TAIL):
                continue
            signed = values * (sign if belongs(device, COMMON) else 1.0)
            flicker.setdefault(device, np.zeros((len(spectra), frequency.size)))[index] = signed
    return np.array(white), frequency, flicker


def loglog(frequency, grid, values):
    """Interpolation on log-log axes, extended at both ends along the end slopes."""
    frequency = np.asarray(frequency, dtype=float)
    x, y = np.log(grid), np.log(np.maximum(values, 1e-300))
    x_new = np.log(frequency)
    inside = np.interp(x_new, x, y)
    low = y[0] + (y[1] - y[0]) / (x[1] - x[0]) * (x_new - x[0])
    high = y[-1] + (y[-1] - y[-2]) / (x[-1] - x[-2]) * (x_new - x[-1])
    return np.exp(np.where(x_new < x[0], low, np.where(x_new > x[-1], high, inside)))


def white_phase_noise(offset, isf, theta, white, q_max):
    """L(df) = mean(Gamma^2 i_n^2/df) / (2 q_max^2 dw^2), the cyclostationary white part."""
    offset = np.asarray(offset, dtype=float)
    effective = np.mean(isf(theta) ** 2 * white)
    return effective / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)


def flicker_phase_noise(offset, isf, theta, grid, flicker, q_max):
    """L(df) = sum over devices of (mean(Gamma i_n))^2 / (2 q_max^2 dw^2), the upconverted flicker."""
    offset = np.atleast_1d(np.asarray(offset, dtype=float))
    gamma = isf(theta)
    total = np.zeros_like(offset)
    for amplitude in flicker.values():
        magnitude = np.abs(amplitude)
        sign = np.sign(amplitude)
        at_offset = np.array([loglog(offset, grid, row) for row in magnitude])
        effective = np.mean(gamma[:, None] * sign[:, :1] * at_offset, axis=0)
        total += effective ** 2
    return total / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)


def pushing_gamma(q_max, pushing):
    """Gamma_dc of a slow current from the static pushing df/dI.

    A slow current i moves the phase as dphi/dt = Gamma_dc i / q_max, so Gamma_dc = 2 pi q_max df/dI.
    """
    return 2 * np.pi * q_max * pushing


def tail_phase_noise(offset, gamma_dc, grid, density, q_max):
    """L(df) = Gamma_dc^2 i_tail^2/df / (2 q_max^2 dw^2), the tail's upconverted flicker."""
    offset = np.atleast_1d(np.asarray(offset, dtype=float))
    return gamma_dc ** 2 * loglog(offset, grid, density) / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)


# Loop transfers
def vco_transfer(open_loop, frequency):
    """Output phase over oscillator phase: 1 / (1 + G)."""
    return 1 / (1 + open_loop(frequency))


def input_transfer(open_loop, frequency, divide=DIVIDE):
    """Output phase over phase at the detector's input: N G / (1 + G)."""
    gain = open_loop(frequency)
    return divide * gain / (1 + gain)


def windowed_psd(frequency, grid, density, duty, fref=FREF, harmonics=1000):
    """Noise passed by the pump's on window: S(f) = sum_k (duty sinc(k duty))^2 S_i(|f - k fref|).

    The window's mean passes low-frequency noise with duty^2, and its harmonics fold the
    broadband noise down, which adds up to duty times a white floor.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    total = np.zeros_like(frequency)
    for k in range(-harmonics, harmonics + 1):
        weight = (duty * np.sinc(k * duty)) ** 2
        total += weight * loglog(np.abs(frequency - k * fref) + 1.0, grid, density)
    return total


def pump_input_psd(density, gain):
    """Pump current noise as detector-input phase: i_n^2 (2 pi / Kpd)^2, Kpd the loop's pump gain in A."""
    return np.asarray(density) * (2 * np.pi / gain) ** 2


def tuning_psd(frequency, density, kvco):
    """Open-loop oscillator phase from voltage noise at the varactors: (Kvco / f)^2 v_n^2."""
    return (kvco / np.asarray(frequency)) ** 2 * np.asarray(density)


def edge_input_psd(frequency, variance, flicker, fref=FREF):
    """Edge timing noise as detector-input phase: (2 pi fref)^2 (2 sigma_t^2 / fref + S_t(f))."""
    return (2 * np.pi * fref) ** 2 * (2 * variance / fref + np.asarray(flicker))


def jitter(frequency, psd, band=BAND, carrier=CARRIER):
    """RMS jitter in seconds from a single-sided phase PSD in rad^2/Hz, integrated over the band."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2:
        raise NoiseError("a phase noise needs its frequencies")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise NoiseError("a phase noise density is negative or not finite")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise NoiseError("the phase noise does not cover the band")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    variance = np.trapezoid(psd[inside], frequency[inside])
    return float(np.sqrt(variance) / (2 * np.pi * carrier))


# Measurement
@dataclass
class NoiseInputs:
    """Everything that the estimate needs from one corner."""

    corner: str
    frequency: float
    amplitude: float
    q_max: float
    isf: Isf
    kick_theta: np.ndarray
    kick_gamma: np.ndarray
    pushing: float
    gamma_tail: float
    tail_frequency: np.ndarray
    tail_density: np.ndarray
    theta: np.ndarray
    white: np.ndarray
    flicker_frequency: np.ndarray
    flicker: dict
    pump_frequency: np.ndarray
    pump_density: np.ndarray
    pump_duty: float
    filter_frequency: np.ndarray
    filter_density: np.ndarray
    edge_variance: float
    edge_frequency: np.ndarray
    edge_flicker: np.ndarray
    edges: dict = field(default_factory=dict)
    cpu_s: float = 0.0
    cpu_steps: dict = field(default_factory=dict)


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _levels(band, vdd):
    if not 0 <= band <= 15:
        raise BenchError(f"band {band} is not a 4-bit code")
    return {f"B{bit}": ((band >> bit) & 1) * vdd for bit in range(4)}


def _read(path, names=()):
    try:
        return raw.read(path, list(names))
    except raw.RawError as error:
        raise NoiseError(str(error)) from None


def measure_isf(corner, folder, band, vctrl, frequency=CARRIER):
    """One transient with charge kicks: the ISF and the node voltages along an unkicked cycle.

    The kicks are spaced by the given frequency's period, so that their phases step evenly.
    """
    vdd = float(corner["vdd"])
    period = 1 / frequency
    times = kick_times(SETTLE, period, KICKS)
    stop = times[-1] + (KICK_SPACING + 2) * period
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], "VCTRL": f"{vctrl:.6f}",
              "KICKS": kick_source(times, KICK_CHARGE, KICK_WIDTH),
              "TAIL": "0 0",
              "STEP": "1.5p", "STOP": f"{stop:.6e}", "RAW": "noise_kick.raw", **_levels(band, vdd)}
    ngspice(folder, "noise_kick", fill("model/noise_kick.sp", values))
    nodes = ["v(outp)", "v(outn)", "v(xvco.gp)", "v(xvco.gn)", "v(xvco.mp)", "v(xvco.mn)", "v(xvco.s)"]
    data = _read(Path(folder) / "noise_kick.raw", ["time", "i(vkick)"] + nodes)
    t = data["time"]
    vd = data["v(outp)"] - data["v(outn)"]
    isf, theta, gamma, frequency, amplitude, q_max = isf_from_kicks(t, vd, data["i(vkick)"], KICK_CHARGE, times[0])

    # Take the bias points from the last whole cycle before the first kick
    edges = waveform.crossings(t, vd, 0.0)
    edges = edges[edges < times[0] - 2 * KICK_WIDTH]
    first, last = edges[-2], edges[-1]
    points = first + (last - first) * np.arange(POINTS) / POINTS
    held = {name: waveform.sample(t, data[name], points) for name in nodes}
    return isf, theta, gamma, frequency, amplitude, q_max, held


def measure_pushing(corner, folder, band, vctrl):
    """Free-running frequency, and df/dI of a steady current into the tail node, from two short
    runs that differ only by it."""
    vdd = float(corner["vdd"])
    frequencies = []
    for index, current in enumerate((0.0, PUSH)):
        name = f"noise_push_{index}"
        values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], "VCTRL": f"{vctrl:.6f}",
                  "KICKS": "0 0", "TAIL": f"0 {current:.6e}", "STEP": "6p", "STOP": f"{PUSH_STOP:.4e}",
                  "RAW": f"{name}.raw", **_levels(band, vdd)}
        ngspice(folder, name, fill("model/noise_kick.sp", values))
        data = _read(Path(folder) / f"{name}.raw", ["time", "v(outp)", "v(outn)"])
        edges = waveform.crossings(data["time"], data["v(outp)"] - data["v(outn)"], 0.0)
        edges = edges[edges > PUSH_STOP - 8e-9]
        if edges.size < 10:
            raise NoiseError(f"{name}: the oscillator gave {edges.size} cycles in its last 8 ns")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
    return frequencies[0], (frequencies[1] - frequencies[0]) / PUSH


def measure_oscillator(corner, folder, band, vctrl, frequency, held):
    """.noise of the oscillator with its tank and core held at each bias point."""
    vdd = float(corner["vdd"])
    sources = {"vholdp": "v(outp)", "vholdn": "v(outn)", "vgp": "v(xvco.gp)", "vgn": "v(xvco.gn)",
               "vmp": "v(xvco.mp)", "vmn": "v(xvco.mn)", "vs": "v(xvco.s)"}
    lines = []
    for point in range(POINTS):
        lines += [f"alter {source} dc = {held[node][point]:.6f}" for source, node in sources.items()]
        lines += [f"noise v(sense) vholdp dec 2 {frequency / 1e7:.6e} {frequency:.6e} 1",
                  f"setplot noise{2 * point + 1}", f"write noise_osc_{point:02d}.raw"]
    lines += [f"alter {source} dc = {held[node][0]:.6f}" for source, node in sources.items()]
    lines += ["alter ls = 1e-15", f"noise v(tsense) vs dec 2 {frequency / 1e7:.6e} {frequency:.6e} 1",
              f"setplot noise{2 * POINTS + 1}", "write noise_tail.raw"]
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], "VCTRL": f"{vctrl:.6f}",
              "POINTS": "\n".join(lines), **_levels(band, vdd)}
    ngspice(folder, "noise_oscillator", fill("model/noise_oscillator.sp", values))
    spectra = [_read(Path(folder) / f"noise_osc_{point:02d}.raw", ["frequency", "onoise_spectrum"])
               for point in range(POINTS)]
    for point, spectrum in enumerate(spectra):
        if not np.isclose(spectrum["frequency"][-1], frequency, rtol=1e-6):
            raise NoiseError(f"bias point {point}: the spectrum does not end at the carrier")
    imbalance = held["v(xvco.gp)"] - held["v(xvco.gn)"]
    tail = _read(Path(folder) / "noise_tail.raw", ["frequency", "onoise_spectrum"])
    return (*oscillator_sources(spectra, imbalance), *tail_sources(tail))


def measure_pump(corner, folder, vctrl):
    """Pump current noise with both sources on, and the filter's voltage noise at the varactor row."""
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], "VCTRL": f"{vctrl:.6f}",
              "RAW_PUMP": "noise_pump.raw", "RAW_FILTER": "noise_filter.raw"}
    ngspice(folder, "noise_pump", fill("model/noise_pump.sp", values))
    pump = _read(Path(folder) / "noise_pump.raw", ["frequency", "onoise_spectrum"])
    lpf = _read(Path(folder) / "noise_filter.raw", ["frequency", "onoise_spectrum"])
    for name, data in (("pump", pump), ("filter", lpf)):
        if np.any(data["onoise_spectrum"] <= 0):
            raise NoiseError(f"the {name} noise density is not positive")
    return pump["frequency"], pump["onoise_spectrum"] ** 2, lpf["frequency"], lpf["onoise_spectrum"] ** 2


# stage: input node and edge, output node and edge, the copy's input source and output
STAGES = {
    "fb1": ("v(sb3)", False, "v(fa)", True, "vin1", "v(o1)"),
    "fb2": ("v(fa)", True, "v(fbb)", False, "vin2", "v(o2)"),
    "fb3": ("v(fbb)", False, "v(fb)", True, "vin3", "v(o3)"),
    "ref_receiver": ("v(ref_in)", True, "v(xpfd.ckr)", False, "vin4", "v(xrx.ckr)"),
    "fb_receiver": ("v(fb)", True, "v(xpfd.ckf)", False, "vin5", "v(xrx.ckf)"),
}
EDGE_STOP = 13.5e-9          # just past the second comparison and its pump pulses
COMPARISON = 12e-9           # the second reference edge, 10 ns after the first


def slope(t, v, level, rising, near):
    """dv/dt at the crossing of level nearest to the time near."""
    times = waveform.crossings(t, v, level, rising=rising)
    if times.size == 0:
        raise NoiseError("an edge is missing")
    when = times[np.argmin(np.abs(times - near))]
    step = 1e-12
    return abs(float(np.diff(waveform.sample(t, v, [when - step, when + step]))[0]) / (2 * step))


def pulse_width(t, v, level, near):
    """Length of the high pulse of v that starts nearest to near."""
    rises = waveform.crossings(t, v, level)
    falls = waveform.crossings(t, v, level, rising=False)
    if rises.size == 0:
        raise NoiseError("a pump pulse is missing")
    start = rises[np.argmin(np.abs(rises - near))]
    later = falls[falls > start]
    if later.size == 0:
        raise NoiseError("a pump pulse never ends")
    return float(later[0] - start)


def trip_points(data, vdd):
    """Input voltage at which each stage copy's output crosses mid-rail."""
    trips = {}
    for name, (_, _, _, _, source, output) in STAGES.items():
        sweep = data[source]
        values = data[output]
        index = np.nonzero(np.diff(np.sign(values - vdd / 2)))[0]
        if index.size != 1:
            raise NoiseError(f"{name}: the stage does not cross mid-rail exactly once in its sweep")
        i = index[0]
        trips[name] = float(sweep[i] + (vdd / 2 - values[i]) * (sweep[i + 1] - sweep[i]) / (values[i + 1] - values[i]))
    return trips


def edge_noise(spectrum, input_slope, output_slope):
    """White timing variance of one edge and its flicker timing PSD.

    The white part is the output noise without its flicker, integrated and divided by the output
    slope squared. The flicker part is referred to the input and divided by the input slope squared.
    """
    frequency = spectrum["frequency"]
    output = spectrum["onoise_spectrum"] ** 2
    flicker = sum(values ** 2 for values in flicker_vectors(spectrum).values())
    if np.isscalar(flicker) or np.any(output <= 0):
        raise NoiseError("an edge spectrum is garbled or holds no flicker contributions")
    white = np.clip(output - flicker, 0, None)
    variance = np.trapezoid(white, frequency) / output_slope ** 2
    gain = output / spectrum["inoise_spectrum"] ** 2
    return variance, frequency, flicker / gain / input_slope ** 2


def measure_edges(corner, folder):
    """Timing noise of fb's driver and both receivers, and the pump's on time at lock."""
    vdd = float(corner["vdd"])
    folder = Path(folder)
    stages = ROOT / "benches" / "model" / "noise_stages.inc"

    # Sweep each stage copy alone, because every operating point of the whole edge deck needs
    # gmin stepping
    sweeps = [f"dc {stage[4]} {0.3 * vdd:.4f} {0.7 * vdd:.4f} {0.02 * vdd:.5f}\nwrite noise_trip_{name}.raw"
              for name, stage in STAGES.items()]
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], "STAGES": stages,
              "SWEEPS": "\n".join(sweeps)}
    ngspice(folder, "noise_trips", fill("model/noise_trips.sp", values))
    sweep = {}
    for name, stage in STAGES.items():
        data = _read(folder / f"noise_trip_{name}.raw", ["v(v-sweep)", stage[5]])
        sweep[stage[4]], sweep[stage[5]] = data["v(v-sweep)"], data[stage[5]]
    trips = trip_points(sweep, vdd)

    # Run the edges at lock, then .noise of each stage at its trip point
    lines = ["save all"] + [f"alter {STAGES[name][4]} dc = {trip:.6f}" for name, trip in trips.items()]
    for index, (name, stage) in enumerate(STAGES.items()):
        lines += [f"noise {stage[5]} {stage[4]} dec 10 1e3 1e11 1", f"setplot noise{2 * index + 1}",
                  f"write noise_stage_{name}.raw"]
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], "STAGES": stages, "STEP": "5p",
              "STOP": f"{EDGE_STOP:.4e}", "RAW_EDGES": "noise_edges.raw", "NOISE": "\n".join(lines)}
    ngspice(folder, "noise_edges", fill("model/noise_edges.sp", values))

    # Convert each stage's noise by its slopes
    nodes = {node for stage in STAGES.values() for node in (stage[0], stage[2])}
    data = _read(folder / "noise_edges.raw", ["time", "v(up)", "v(dn)", *sorted(nodes)])
    t = data["time"]
    variance, flicker, grid, results = 0.0, 0.0, None, {}
    for name, (node_in, rise_in, node_out, rise_out, _, _) in STAGES.items():
        spectrum = _read(folder / f"noise_stage_{name}.raw", ["frequency", "onoise_spectrum", "inoise_spectrum"])
        input_slope = slope(t, data[node_in], vdd / 2, rise_in, COMPARISON)
        output_slope = slope(t, data[node_out], vdd / 2, rise_out, COMPARISON)
        part, grid, part_flicker = edge_noise(spectrum, input_slope, output_slope)
        variance += part
        flicker = flicker + part_flicker
        results[name] = {"trip_v": trips[name], "input_v_per_ps": input_slope * 1e-12,
                         "output_v_per_ps": output_slope * 1e-12, "jitter_fs": float(np.sqrt(part)) * 1e15}
    widths = [pulse_width(t, data[node], vdd / 2, COMPARISON) for node in ("v(up)", "v(dn)")]
    duty = float(np.mean(widths)) * FREF
    return variance, grid, flicker, duty, results


def measure(corner, folder, band, vctrl):
    """Run the noise decks at one corner and gather what the estimate needs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Run each deck and note its CPU
    cpu = {"start": _children_cpu()}
    free_running, pushing = measure_pushing(corner, folder, band, vctrl)
    cpu["pushing"] = _children_cpu()
    isf, kick_theta, kick_gamma, frequency, amplitude, q_max, held = measure_isf(
        corner, folder, band, vctrl, free_running)
    cpu["kick"] = _children_cpu()
    white, flicker_frequency, flicker, tail_frequency, tail_density = measure_oscillator(
        corner, folder, band, vctrl, frequency, held)
    cpu["oscillator"] = _children_cpu()
    pump_frequency, pump_density, filter_frequency, filter_density = measure_pump(corner, folder, vctrl)
    cpu["pump"] = _children_cpu()
    edge_variance, edge_frequency, edge_flicker, duty, slopes = measure_edges(corner, folder)
    cpu["edges"] = _children_cpu()
    marks = list(cpu.values())
    steps = {name: later - earlier for name, earlier, later in zip(list(cpu)[1:], marks, marks[1:])}
    return NoiseInputs(
        corner=corner["corner"], frequency=frequency, amplitude=amplitude, q_max=q_max, isf=isf,
        kick_theta=kick_theta, kick_gamma=kick_gamma, pushing=pushing,
        gamma_tail=pushing_gamma(q_max, pushing), tail_frequency=tail_frequency,
        tail_density=tail_density, theta=2 * np.pi * np.arange(POINTS) / POINTS,
        white=white, flicker_frequency=flicker_frequency, flicker=flicker,
        pump_frequency=pump_frequency, pump_density=pump_density, pump_duty=duty,
        filter_frequency=filter_frequency, filter_density=filter_density,
        edge_variance=edge_variance, edge_frequency=edge_frequency, edge_flicker=edge_flicker,
        edges=slopes, cpu_s=marks[-1] - marks[0], cpu_steps=steps)


# Estimate
def oscillator_phase_noise(inputs, offset):
    """Free-running L(df) of the oscillator: white, flicker of the core, flicker of the tail, per Hz."""
    return (white_phase_noise(offset, inputs.isf, inputs.theta, inputs.white, inputs.q_max)
            + flicker_phase_noise(offset, inputs.isf, inputs.theta, inputs.flicker_frequency, inputs.flicker,
                                  inputs.q_max)
            + tail_phase_noise(offset, inputs.gamma_tail, inputs.tail_frequency, inputs.tail_density, inputs.q_max))


def estimate(inputs, open_loop, pump_gain, kvco, divide=DIVIDE, fref=FREF, folder=None, points=2000):
    """Output phase noise by source and the integrated jitter, from a callable open-loop gain G(f).

    kvco is the oscillator's gain in Hz/V from the varactor row, and pump_gain the slope of the
    pump's charge against error at the zero-charge point in A, the same gain that G(f) holds, so
    that the pump's own noise reaches the output through the filter alone.
    """
    carrier = fref * divide
    grid = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), points)
    free = 2 * oscillator_phase_noise(inputs, grid)
    closed = np.abs(vco_transfer(open_loop, grid)) ** 2
    forward = np.abs(input_transfer(open_loop, grid, divide)) ** 2
    pump = windowed_psd(grid, inputs.pump_frequency, inputs.pump_density, inputs.pump_duty, fref)
    tuning = loglog(grid, inputs.filter_frequency, inputs.filter_density)
    edge_flicker = loglog(grid, inputs.edge_frequency, inputs.edge_flicker)
    sources = {
        "oscillator": free * closed,
        "pump": pump_input_psd(pump, pump_gain) * forward,
        "filter": tuning_psd(grid, tuning, kvco) * closed,
        "edges": edge_input_psd(grid, inputs.edge_variance, edge_flicker, fref) * forward,
    }
    total = sum(sources.values())
    by_source = {name: jitter(grid, psd, carrier=carrier) * 1e12 for name, psd in sources.items()}
    result = {
        "jitter_ps": jitter(grid, total, carrier=carrier) * 1e12,
        "jitter_by_source_ps": by_source,
        "vco_pn_1mhz_dbc": float(10 * np.log10(oscillator_phase_noise(inputs, np.array([1e6]))[0])),
        "vco_pn_1mhz_white_dbc": float(10 * np.log10(white_phase_noise(
            1e6, inputs.isf, inputs.theta, inputs.white, inputs.q_max))),
        "vco_pn_1mhz_flicker_dbc": float(10 * np.log10(flicker_phase_noise(
            1e6, inputs.isf, inputs.theta, inputs.flicker_frequency, inputs.flicker, inputs.q_max)[0])),
        "vco_pn_1mhz_tail_dbc": float(10 * np.log10(tail_phase_noise(
            1e6, inputs.gamma_tail, inputs.tail_frequency, inputs.tail_density, inputs.q_max)[0])),
        "frequency": grid,
        "phase_noise_dbc": {name: 10 * np.log10(psd / 2) for name, psd in sources.items()},
        "total_dbc": 10 * np.log10(total / 2),
        "gamma_rms": inputs.isf.rms,
        "gamma_dc": inputs.isf.dc,
        "gamma_tail_dc": inputs.gamma_tail,
        "pushing_mhz_per_ma": inputs.pushing * 1e-9,
    }
    if folder is not None:
        write_csv(Path(folder) / "phase_noise.csv", result, inputs.corner)
    return result


def write_csv(path, result, corner):
    """Phase noise by source in dBc/Hz, one frequency a row, with a comment naming its source."""
    names = list(result["phase_noise_dbc"])
    with open(path, "w") as handle:
        handle.write(f"# Gopril phase noise at {corner}, {LABEL}\n")
        handle.write("frequency_hz," + ",".join(names) + ",total\n")
        for index, frequency in enumerate(result["frequency"]):
            row = [result["phase_noise_dbc"][name][index] for name in names] + [result["total_dbc"][index]]
            handle.write(f"{frequency:.6e}," + ",".join(f"{value:.3f}" for value in row) + "\n")
