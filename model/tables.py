"""Block measurements for the model."""

import re
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from gopril.run import BenchError, fill, ngspice
from model.parameters import BANDS, TEMPS, BandTable, Parameters
from model.port import PortFit

RUNS_AT_ONCE = 2
LINE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# The band search holds the filter in preset, so a bare port serves it until the port is measured
# at the searched band's lock point
SEARCH_PORT = PortFit(cp=0.0, cs=0.0, rs=0.0, gain=1.0, tau=0.0)


def cpu_seconds():
    """CPU time of this process and of every child that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_values(log, name):
    """Every `name = numbers` line of a log, as lists of floats, in order."""
    found = []
    for line in Path(log).read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != name:
            continue
        words = match.group(2).split()
        if not words or not all(NUMBER.match(word) for word in words):
            raise BenchError(f"{Path(log).name}: garbled line {line.strip()!r}")
        found.append([float(word) for word in words])
    return found


def one_value(log, name):
    found = read_values(log, name)
    if len(found) != 1 or len(found[0]) != 1:
        raise BenchError(f"{Path(log).name}: expected one value of {name}, found {len(found)}")
    return found[0][0]


def header_at(corner, folder, temp):
    """A copy of the corner's header with its temperature set to temp."""
    text = Path(corner["header"]).read_text()
    changed, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    if count != 1:
        raise BenchError(f"the corner's header has {count} .temp lines, not one")
    path = Path(folder) / f"header_{temp:+g}.spice".replace("+", "p").replace("-", "m")
    path.write_text(changed)
    return path


def run_deck(folder, name, template, values):
    """Run one deck in a folder of its own."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    return ngspice(place, name, fill(template, values))


# Band table
# The table's points are counted from 4.5 ns, while the tank's amplitude and bias nodes still settle,
# so one long run a temperature measures how far that count lies from the settled tank's.
DRIFT_CODE = 8
DRIFT_STOP = 50e-9
DRIFT_FROM = 40e-9
DRIFT_PERIODS = 28

# Curve points, from mid-rail, besides mid-rail itself and the two rails
# The plant clamps vctrl at the rails, not at the window, so the curve is measured out to them.
CURVE_OFFSETS = (-0.45, -0.15, 0.15, 0.45)
GRID_POINTS = 91
# The twelfth rise from 4.5 ns comes before this down to 2.67 GHz
POINT_STOP = 9e-9
# The search keeps a bit while its count is this or less
SEARCH_LIMIT = 257


def drift_commands(vdd):
    """Control lines that count one band early, as the table does, and again once settled."""
    lines = ["reset"]
    lines += [f"alter vb{bit} dc = {((DRIFT_CODE >> bit) & 1) * vdd:.4f}" for bit in range(4)]
    lines += [f"alter vtune dc = {vdd / 2:.5f}",
              f"tran 5p {DRIFT_STOP:.3e} 0 5p",
              "let vd = v(outp) - v(outn)",
              "meas tran tfirst when vd=0 rise=1 from=4.5n",
              "meas tran tlast when vd=0 rise=12 from=4.5n",
              "meas tran tsettled when vd=0 rise=1 from={:.3e}".format(DRIFT_FROM),
              "meas tran tend when vd=0 rise={} from={:.3e}".format(DRIFT_PERIODS + 1, DRIFT_FROM),
              "let early = 11/(tlast - tfirst)*1e-9",
              f"let settled = {DRIFT_PERIODS}/(tend - tsettled)*1e-9",
              "echo band_early = $&early",
              "echo band_settled = $&settled"]
    return "\n".join(lines)


def drift_from_log(log):
    """The early and the settled frequency of a drift run, in Hz."""
    early, settled = one_value(log, "band_early") * 1e9, one_value(log, "band_settled") * 1e9
    if not (1e9 < early < 10e9 and 1e9 < settled < 10e9):
        raise BenchError(f"{Path(log).name}: a frequency outside 1 to 10 GHz")
    return early, settled


def point_lines(levels, volts):
    """Control lines that count one point from its own operating point into the vector fghz."""
    lines = ["reset"]
    lines += [f"alter vb{bit} dc = {level}" for bit, level in enumerate(levels)]
    lines += [f"alter vtune dc = {volts:.5f}",
              f"tran 5p {POINT_STOP:.2e} 0 5p",
              "let vd = v(outp) - v(outn)",
              "meas tran tfirst when vd=0 rise=1 from=4.5n",
              "meas tran tlast when vd=0 rise=12 from=4.5n",
              "let fghz = 11/(tlast - tfirst)*1e-9"]
    return lines


def band_commands(points, vdd):
    """Control lines that measure the frequency at each (code, vctrl) from its own operating point."""
    lines = []
    for index, (code, volts) in enumerate(points):
        lines.append(f"* point {index}: band {code}, vctrl {volts:.4f} V")
        lines += point_lines([f"{((code >> bit) & 1) * vdd:.4f}" for bit in range(4)], volts)
        lines += ["echo band_point = $&fghz", "destroy all"]
    return "\n".join(lines)


def search_commands(vdd, volts, full, fref=100e6, divide=32):
    """Control lines for one temperature: the drift run, the search, code 0 and the searched band's curve.

    The search runs in ngspice on the drift-corrected counts, so that its trials share the drift run's
    deck. Every point after the drift run is echoed as band_at = code, vctrl, GHz. Bands in full
    other than the searched one get their curve too.
    """
    middle = vdd / 2
    scale = 256 / (divide * fref) * 1e9
    searched = [f"(floor($code/{1 << bit}) - 2*floor($code/{2 << bit}))*{vdd:.4f}" for bit in range(4)]
    searched_levels = [f"$&lv{bit}" for bit in range(4)]
    lines = [drift_commands(vdd),
             "let shift = settled - early",
             'set shift = "$&shift"',
             f"let counted = floor(settled*{scale:.6g})",
             f"echo band_count = {DRIFT_CODE} $&counted",
             "set code = 0",
             f"if counted <= {SEARCH_LIMIT}",
             f"  set code = {DRIFT_CODE}",
             "end",
             "destroy all",
             "* the other three trials",
             "foreach bit 4 2 1",
             "  let trial = $code + $bit",
             '  set trial = "$&trial"']
    trial_levels = [f"(floor($trial/{1 << bit}) - 2*floor($trial/{2 << bit}))*{vdd:.4f}" for bit in range(4)]
    lines += [f"  let lv{bit} = {level}" for bit, level in enumerate(trial_levels)]
    lines += ["  " + line for line in point_lines(searched_levels, middle)]
    lines += [f"  echo band_at = $trial {middle:.5f} $&fghz",
              f"  let counted = floor((fghz + $shift)*{scale:.6g})",
              "  echo band_count = $trial $&counted",
              f"  if counted <= {SEARCH_LIMIT}",
              "    set code = $trial",
              "  end",
              "  destroy all",
              "end",
              "* code 0"]
    lines += point_lines(["0"] * 4, middle)
    lines += [f"echo band_at = 0 {middle:.5f} $&fghz", "destroy all", "* the searched band's curve"]
    for v in volts:
        lines += [f"let lv{bit} = {level}" for bit, level in enumerate(searched)]
        lines += point_lines(searched_levels, v)
        lines += [f"echo band_at = $code {v:.5f} $&fghz", "destroy all"]
    for band in sorted(set(full)):
        lines.append(f"if $code <> {band}")
        for v in [middle, *volts] if band != 0 else volts:
            lines += ["  " + line for line in point_lines([f"{((band >> bit) & 1) * vdd:.4f}" for bit in range(4)], v)]
            lines += [f"  echo band_at = {band} {v:.5f} $&fghz", "  destroy all"]
        lines.append("end")
    return "\n".join(lines)


def searched_from_log(log, vdd, volts, full, fref=100e6, divide=32):
    """The drift run's counts, every band_at point in Hz before the drift correction, and the searched code.

    The search is replayed on the points, and a log whose search or points disagree with it fails.
    """
    early, settled = drift_from_log(log)
    drift = settled - early
    rows = read_values(log, "band_at")
    if not rows or any(len(row) != 3 for row in rows):
        raise BenchError(f"{Path(log).name}: band_at lines are missing or garbled")
    wanted = [vdd / 2, *volts]
    found = {}
    for code, at, ghz in rows:
        nearest = min(wanted, key=lambda v: abs(v - at))
        if code != int(code) or not 0 <= code < BANDS or abs(nearest - at) > 1e-4 or not 1 < ghz < 10:
            raise BenchError(f"{Path(log).name}: band_at {code:g} {at:g} {ghz:g} is garbled")
        found[(int(code), nearest)] = ghz * 1e9
    mid = {DRIFT_CODE: settled} | {code: hertz + drift for (code, v), hertz in found.items() if v == wanted[0]}

    # Replay the search on ngspice's counts, each checked against the frequency's own
    # A count within a thousandth of a whole number can round either way between the two.
    counts = read_values(log, "band_count")
    if len(counts) != 4 or any(len(row) != 2 for row in counts):
        raise BenchError(f"{Path(log).name}: {len(counts)} band_count lines, not four")
    code, trials = 0, []
    for bit, (band, counted) in zip((3, 2, 1, 0), counts):
        trial = code | (1 << bit)
        if band != trial or trial not in mid:
            raise BenchError(f"{Path(log).name}: trial {band:g} where the search tries band {trial}")
        exact = mid[trial] * 256 / (divide * fref)
        if int(exact) != counted and abs(exact - round(exact)) > 1e-3:
            raise BenchError(f"{Path(log).name}: band {trial} counts {counted:g} in ngspice and {exact:.4f} here")
        trials.append(trial)
        if counted <= SEARCH_LIMIT:
            code = trial
    curved = sorted({code, *full})
    missing = [(band, v) for band in curved for v in volts if (band, v) not in found] + \
        [(0, wanted[0])] * (0 not in mid)
    if missing:
        raise BenchError(f"{Path(log).name}: points {missing} of band {code}'s search are missing")
    return early, settled, found, code, trials


def points_from_log(log, points):
    """Frequencies in Hz of the band_point lines, one for each point asked for."""
    found = read_values(log, "band_point")
    if len(found) != len(points) or any(len(row) != 1 for row in found):
        raise BenchError(f"{Path(log).name}: {len(found)} frequencies for {len(points)} points")
    hertz = [row[0] * 1e9 for row in found]
    if not all(1e9 < value < 10e9 for value in hertz):
        raise BenchError(f"{Path(log).name}: a frequency outside 1 to 10 GHz")
    return dict(zip(points, hertz))


def deck_name(stage, temp):
    return f"{stage}_{temp:+.0f}".replace("+", "p").replace("-", "m")


def search_trials(frequency, fref=100e6, divide=32, limit=SEARCH_LIMIT):
    """The band search's trials, keeping a bit while the count is limit or less.

    frequency(code) gives the band's mid-rail frequency. Returns the kept code and the trial codes.
    """
    code, trials = 0, []
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        trials.append(trial)
        if int(frequency(trial) * 256 / (divide * fref)) <= limit:
            code = trial
    return code, trials


def search_code(mid_rail, fref=100e6, divide=32):
    """The band search on mid-rail frequencies, keeping a bit while the count is 257 or less."""
    return search_trials(lambda code: mid_rail[code], fref, divide)[0]


def fill_bands(measured):
    """Mid-rail frequencies of all bands from some of them, with 1/f^2 linear in the four bits.

    The bank adds to the tank's capacitance, so 1/f^2 is a constant plus one term a bit. Measured
    bands keep their own values. The search's trials and code 0 always fix all five terms.
    """
    codes = sorted(measured)
    rows = np.array([[1.0] + [(code >> bit) & 1 for bit in range(4)] for code in codes])
    if np.linalg.matrix_rank(rows) < 5:
        raise BenchError(f"bands {codes} do not fix every bit's share of the tank")
    inverse = np.array([1 / measured[code] ** 2 for code in codes])
    terms, *_ = np.linalg.lstsq(rows, inverse, rcond=None)
    filled = {}
    for code in range(BANDS):
        if code in measured:
            filled[code] = float(measured[code])
        else:
            row = np.array([1.0] + [(code >> bit) & 1 for bit in range(4)])
            filled[code] = float(1 / np.sqrt(row @ terms))
    return filled


def dense_curve(volts, hertz, vdd, points=GRID_POINTS):
    """A measured curve on an even grid from rail to rail, by a cubic spline through its points."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.size < 4 or np.any(np.diff(volts) <= 0):
        raise BenchError(f"a band curve needs four or more rising vctrl points, not {volts.size}")
    grid = np.linspace(0.0, vdd, points)
    return grid, CubicSpline(volts, hertz)(grid)


def shifted_curve(hertz, donor_middle, middle):
    """A band's curve from a neighbour's, moved in 1/f^2 so that it passes through its own mid-rail value.

    The bank's capacitance adds to the varactors', so a band's shape follows its neighbour's
    better this way than by a shift in frequency.
    """
    hertz = np.asarray(hertz, dtype=float)
    return 1 / np.sqrt(1 / hertz ** 2 + 1 / middle ** 2 - 1 / donor_middle ** 2)


def measure_temperature(corner, folder, temp, full=()):
    """Drift, the search's trials, code 0 and the searched band's curve at one temperature.

    Returns the settled mid-rail frequency of each measured band, the curve points of each band in
    full and of the searched band, and the searched code.
    """
    vdd = float(corner["vdd"])
    middle = vdd / 2
    header = header_at(corner, folder, temp)
    volts = [0.0, *(middle + offset for offset in CURVE_OFFSETS), vdd]

    # Run the drift run, the search, code 0 and the curves in one deck
    values = {"HEADER": header, "NETLIST": corner["netlist"], "POINTS": search_commands(vdd, volts, full)}
    log = run_deck(folder, deck_name("band_search", temp), "model/band.sp", values)
    early, settled, found, code, trials = searched_from_log(log, vdd, volts, full)
    drift = settled - early
    print(f"band {DRIFT_CODE} at mid-rail and {temp:g} C: {early / 1e9:.6f} GHz counted from 4.5 ns, "
          f"{settled / 1e9:.6f} GHz from {DRIFT_FROM * 1e9:.0f} ns", flush=True)
    found = {point: value + drift for point, value in found.items()}
    mid = {DRIFT_CODE: settled} | {band: value for (band, v), value in found.items() if v == middle}

    # Take the trials of a count one higher too
    # The plant's counter reads the frequency's whole count or one more, by the phase at the gate, so
    # its search can leave this one's path at any bit.
    def trial(band):
        if band not in mid:
            points = [(band, middle)]
            mid[band] = points_from_log(run_deck(folder, deck_name(f"band_trial{band:02d}", temp), "model/band.sp",
                                                 {"HEADER": header, "NETLIST": corner["netlist"],
                                                  "POINTS": band_commands(points, vdd)}), points)[points[0]] + drift
        return mid[band]

    _, more = search_trials(trial, limit=SEARCH_LIMIT - 1)
    print(f"search at {temp:g} C: trials {trials}, band {code}, trials one count higher {more}", flush=True)
    curves = {band: sorted([(middle, mid[band])] + [(v, found[(band, v)]) for v in volts])
              for band in sorted({code, *full})}
    return mid, curves, code


def table_from_measured(measured, vdd):
    """The band table from each temperature's mid-rail values and curves.

    Every band is given on the same rail-to-rail grid: a band with its own curve from a spline
    through it, any other from the nearest band with a curve, moved to its own mid-rail value.
    """
    middle = vdd / 2
    curves = {}
    for temp, (mid, measured_curves, _) in measured.items():
        filled = fill_bands(mid)
        shapes = {band: dense_curve(*zip(*pairs), vdd) for band, pairs in measured_curves.items()}
        for band in range(BANDS):
            donor = min(shapes, key=lambda other: (abs(other - band), other))
            grid, hertz = shapes[donor]
            if band != donor:
                donor_middle = float(np.interp(middle, grid, hertz))
                hertz = shifted_curve(hertz, donor_middle, filled[band])
            curves[(band, float(temp))] = (tuple(map(float, grid)), tuple(map(float, hertz)))
    return BandTable(curves, tuple(float(temp) for temp in sorted(measured)))


def band_table(corner, folder, temps=TEMPS, full=()):
    """The band table at each temperature, the searched bands, and the points measured for it.

    Each temperature's runs go on one after another, two temperatures at a time. full names bands
    that get their own curve besides the searched one.
    """
    vdd = float(corner["vdd"])
    temps = sorted(float(temp) for temp in temps)
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {temp: pool.submit(measure_temperature, corner, folder, temp, tuple(full)) for temp in temps}
        measured = {temp: future.result() for temp, future in futures.items()}
    table = table_from_measured(measured, vdd)
    reach = sorted({code for _, _, code in measured.values()})
    record = {f"{temp:g}": {"mid_rail_hz": {str(band): value for band, value in sorted(mid.items())},
                            "curves_hz": {str(band): pairs for band, pairs in sorted(curves.items())},
                            "searched": code}
              for temp, (mid, curves, code) in measured.items()}
    return table, reach, record


# Pump
def pump_currents(corner, folder, points=37):
    """Up and down currents against vctrl, from DC runs with up or dn held on."""
    vdd = float(corner["vdd"])
    step = vdd / (points - 1)
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], "VDD": f"{vdd:.6f}", "STEP": f"{step:.8f}"}
    return pump_from_log(run_deck(folder, "pump_dc", "model/pump.sp", values), vdd, step)


def pump_from_log(log, vdd, step):
    rows = np.array(read_values(log, "pump_point"))
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 3:
        raise BenchError(f"{Path(log).name}: {len(rows)} pump points of three values")
    volts, up, down = rows.T
    if abs(volts[0]) > 1e-6 or volts[-1] < vdd - step / 2 or np.any(np.abs(np.diff(volts) - step) > step / 100):
        raise BenchError(f"{Path(log).name}: the pump points do not run from 0 to {vdd:g} V in {step:g} V steps")
    if np.interp(vdd / 2, volts, up) < 20e-6 or np.interp(vdd / 2, volts, down) < 20e-6:
        raise BenchError(f"{Path(log).name}: the pump gives under 20 uA at mid-rail, or its sign is wrong")
    return tuple(map(float, volts)), tuple(map(float, np.maximum(up, 0.0))), tuple(map(float, np.maximum(down, 0.0)))


# Filter
FILTER_BOUNDS = {"r": (100, 1e6), "r3": (10, 1e6), "c1": (1e-12, 1e-9), "c2": (1e-14, 1e-10), "c3": (1e-15, 1e-10)}


def filter_values(corner, folder, frequency=1e5):
    """R, C1, C2, R3 and C3 of the filter, each with its parasitics, from one OP and one AC point."""
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], "FREQ": f"{frequency:g}"}
    return filter_from_log(run_deck(folder, "filter", "model/filter.sp", values), frequency)


def filter_from_log(log, frequency):
    omega = 2 * np.pi * frequency
    result = {"r": 1 / one_value(log, "filter_ir"), "r3": 1 / one_value(log, "filter_ir3"),
              "c1": -one_value(log, "filter_y1") / omega, "c2": -one_value(log, "filter_y2") / omega,
              "c3": -one_value(log, "filter_y3") / omega}
    for name, (low, high) in FILTER_BOUNDS.items():
        if not low < result[name] < high:
            raise BenchError(f"{Path(log).name}: {name} = {result[name]:.4g} is outside {low:g} to {high:g}")
    return result


# Start times
def oscillator_start(corner, folder):
    """Time from en to 90% of the tank's amplitude, without a kick, at mid-rail in band 8."""
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"]}
    log = run_deck(folder, "start_osc", "model/start_osc.sp", values)
    start = one_value(log, "start_ns") * 1e-9
    if not 0 < start < 60e-9:
        raise BenchError(f"start_osc: start {start * 1e9:.3g} ns is outside 0 to 60 ns")
    return start


def bias_start(corner, folder):
    """Time from en until every bias output stays within 2% of its final value."""
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"]}
    log = run_deck(folder, "start_bias", "model/start_bias.sp", values)
    start = one_value(log, "start_us") * 1e-6
    if not 0 < start < 2e-6:
        raise BenchError(f"start_bias: start {start * 1e6:.3g} us is outside 0 to 2 us")
    return start


# Divider restart
RELEASE_AT = 3e-9
RESTART_PHASES = 4


def divider_restart(corner, folder, frequency=3.2e9):
    """Time from en_div's release to fb's first rising edge, and its spread over the tank's phase."""
    vdd = float(corner["vdd"])
    releases = [RELEASE_AT + k / (RESTART_PHASES * frequency) for k in range(RESTART_PHASES)]
    lines = []
    for index, release in enumerate(releases):
        lines += [f"alterparam trel = {release:.6e}",
                  "reset",
                  f"tran 10p {release + 13e-9:.6e} 0 10p",
                  f"meas tran tfb when v(fb)={vdd / 2:.4f} rise=1 from={release:.6e}",
                  f"let latency = tfb - {release + 50e-12:.6e}",
                  "echo restart_latency = $&latency",
                  "destroy all"]
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], "FIN": f"{frequency:.6e}",
              "POINTS": "\n".join(lines)}
    log = run_deck(folder, "restart", "model/restart.sp", values)
    found = read_values(log, "restart_latency")
    if len(found) != RESTART_PHASES:
        raise BenchError(f"restart: {len(found)} latencies for {RESTART_PHASES} releases")
    latencies = np.array([row[0] for row in found])
    if not np.all((latencies > 0) & (latencies < 15e-9)):
        raise BenchError("restart: a latency outside 0 to 15 ns")
    # The latency is a sawtooth in the tank's phase, so the samples cover all but one step of it
    spread = latencies.max() - latencies.min() + 1 / (RESTART_PHASES * frequency)
    return float(latencies.mean()), float(spread)


def measure_all(corner, folder, base=None):
    """Parameters of the model at the corner, with the CPU time that the measurements took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    base = base or Parameters(port=SEARCH_PORT)
    before = cpu_seconds()
    vdd = float(corner["vdd"])

    # Run the short decks two at a time
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        pump = pool.submit(pump_currents, corner, folder)
        lpf = pool.submit(filter_values, corner, folder)
        pump, lpf = pump.result(), lpf.result()
        oscillator = pool.submit(oscillator_start, corner, folder)
        bias = pool.submit(bias_start, corner, folder)
        oscillator, bias = oscillator.result(), bias.result()
        restart = divider_restart(corner, folder)
    table, reach, measured = band_table(corner, folder)

    volts, up, down = pump
    parameters = replace(
        base, vdd=vdd, window=(vdd / 2 - 0.45, vdd / 2 + 0.45), preset_v=vdd / 2,
        band_table=table, pump_v=volts, pump_up=up, pump_dn=down, compliance=(0.0, vdd),
        r=lpf["r"], c1=lpf["c1"], c2=lpf["c2"], r3=lpf["r3"], c3=lpf["c3"],
        osc_start_s=oscillator, bias_start_s=bias,
        restart_phase_s=restart[0], restart_spread_s=restart[1],
        sources={"corner": corner.get("corner"), "bands_in_reach": reach, "band_points": measured})
    return parameters.check(), cpu_seconds() - before
