"""Reference spur and preset settling from the pump bench's waveforms."""
import math
import os

FREF = 100e6
CYCLE = (31e-9, 41e-9)
SETTLE_BAND = 0.010


class PostError(RuntimeError):
    """A waveform that is missing, garbled or too short to measure."""


def fail(message):
    raise PostError(message)


def read_columns(path, count):
    if not os.path.isfile(path):
        fail("missing " + path)
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                fail("garbled line in " + path)
            try:
                values = [float(x) for x in fields]
            except ValueError:
                fail("garbled number in " + path)
            rows.append([values[0]] + values[1::2])
    if len(rows) < 10:
        fail("too few points in " + path)
    return rows


def fundamental(rows, start, stop, frequency):
    """Amplitude of the component at frequency over [start, stop], after removing the straight line between the ends."""
    points = [(t, v) for t, v in rows if start <= t <= stop]
    if len(points) < 10 or points[0][0] - start > 0.02 * (stop - start) or stop - points[-1][0] > 0.02 * (stop - start):
        fail("waveform does not cover the cycle")
    t0, v0 = points[0]
    t1, v1 = points[-1]
    slope = (v1 - v0) / (t1 - t0)
    omega = 2 * math.pi * frequency
    cosine = sine = 0.0
    for (ta, va), (tb, vb) in zip(points, points[1:]):
        ya = va - v0 - slope * (ta - t0)
        yb = vb - v0 - slope * (tb - t0)
        dt = tb - ta
        cosine += 0.5 * (ya * math.cos(omega * ta) + yb * math.cos(omega * tb)) * dt
        sine += 0.5 * (ya * math.sin(omega * ta) + yb * math.sin(omega * tb)) * dt
    span = t1 - t0
    return 2.0 / span * math.hypot(cosine, sine)


def settle_time(rows, target, band):
    """Last time at which any column lies outside target +- band, or None if it never settles."""
    last = rows[0][0]
    for row in rows:
        if any(abs(v - target) > band for v in row[1:]):
            last = row[0]
    if last >= rows[-1][0]:
        return None
    return last


def report(kvco_mhz_v, target, ripple_path, preset_path):
    """Figure lines for the spur and for the preset's settling to target."""
    lines = []

    # Spur from the ripple at the reference frequency
    ripple = read_columns(ripple_path, 1)
    amplitude = fundamental(ripple, CYCLE[0], CYCLE[1], FREF)
    lines.append("ripple_uv = %.4g" % (amplitude * 1e6))
    if amplitude <= 0:
        fail("no ripple found")
    lines.append("spur_dbc = %.2f" % (20 * math.log10(kvco_mhz_v * 1e6 * amplitude / (2 * FREF))))

    # Preset settling to mid-rail
    preset = read_columns(preset_path, 2)
    settled = settle_time(preset, target, SETTLE_BAND)
    if settled is None:
        lines.append("preset_settle_ns = %.1f" % (preset[-1][0] * 1e9))
        lines.append("preset_settled = 0")
    else:
        lines.append("preset_settle_ns = %.1f" % (settled * 1e9))
        lines.append("preset_settled = 1")
    lines.append("preset_vctrl_v = %.4f" % preset[-1][1])
    lines.append("preset_vfilt_v = %.4f" % preset[-1][2])
    return lines
