#!/usr/bin/env python3
"""Gopril pump bench."""

import math
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pump_post  # noqa: E402
from gopril.run import BenchError, environment, fill, ngspice  # noqa: E402

FIRST_EDGE = 2e-9            # the clocks' first edge, tclk in the decks
FB_LEAD = 70e-12             # the fb driver's delay less the reference pad's
ERRORS = (-10e-12, 10e-12)   # source errors of the two comparisons at each start point
STARTS = (("low", -0.45), ("mid", 0.0), ("high", 0.45))
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
CIRCUIT = {name.upper(): ROOT / "benches" / "pump" / f"{name}.inc" for name in ("core", "static", "oscillator", "loads")}


def cpu_seconds():
    """CPU time of this process and of every ngspice run that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(folder, name, deck):
    """Run one deck in a folder of its own, and report its CPU time."""
    place = Path(folder) / name
    place.mkdir(exist_ok=True)
    before = cpu_seconds()
    log = ngspice(place, name, deck)
    print(f"{name} took {cpu_seconds() - before:.1f} s of CPU", flush=True)
    return log


def read_log(log):
    """Every `name = number` line that a deck echoed, as a dict. A failed measure fails the run."""
    text = Path(log).read_text(errors="replace")
    failed = [line.strip() for line in text.splitlines() if "failed!" in line or "no such vector" in line]
    if failed:
        raise BenchError(f"{Path(log).name}: {failed[0]}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{Path(log).name}: garbled line {line.strip()!r}")
        found[match.group(1)] = value
    return found


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def zero_charge(charge_a, error_a, charge_b, error_b):
    """Slope of the net charge against pin error, and the error of zero charge by the secant."""
    if error_b == error_a:
        raise BenchError("both comparisons read the same pin error")
    slope = (charge_b - charge_a) / (error_b - error_a)
    if slope <= 0:
        raise BenchError(f"the net charge falls as fb lags more ({slope:.4g} C/s)")
    return slope, error_a - charge_a / slope


def worst_offset(offsets):
    """The offset of largest size, as a size."""
    if not offsets:
        raise BenchError("no offsets to compare")
    return max(abs(value) for value in offsets)


def compare(folder, corner, name, start, zero):
    """Two comparisons from one start point, and the third at the zero-charge point where asked."""
    vdd = float(corner["vdd"])
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], **CIRCUIT,
              "START": f"{vdd / 2 + start:.6f}", "VMID": f"{vdd / 2:.6f}", "VDD": f"{vdd:.6f}", "VCK": f"{vdd:.6f}",
              "ERROR_A": f"{ERRORS[0]:.6e}", "DELAY_B": f"{FIRST_EDGE + ERRORS[1] - FB_LEAD:.6e}",
              "ZERO": 1 if zero else 0}
    return read_log(run(folder, name, fill("pump/compare.sp", values))), folder / name


def main():
    try:
        corner = environment()
        folder = Path(corner["dir"])
        vdd = float(corner["vdd"])

        # Measure the static currents and the oscillator gain
        values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], **CIRCUIT,
                  "VLOW": f"{vdd / 2 - 0.1:.6f}", "VHIGH": f"{vdd / 2 + 0.1:.6f}"}
        figures = read_log(run(folder, "static", fill("pump/static.sp", values)))
        figures |= read_log(run(folder, "oscillator", fill("pump/oscillator.sp", values)))
        names = ["r_filter_ohm", "icp_up_lo_ua", "icp_up_ua", "icp_up_hi_ua", "icp_dn_lo_ua", "icp_dn_ua",
                 "icp_dn_hi_ua", "icp_r_v", "kvco_mhz_v", "osc_swing_v"]
        need(figures, names, "the static and oscillator decks")
        for name in names:
            print(f"{name} = {figures[name]:.6g}", flush=True)

        # Find the zero-charge error at the window's low end, mid-rail and high end
        offsets = {}
        for name, start in STARTS:
            found, place = compare(folder, corner, name, start, name == "mid")
            charge_a, error_a, charge_b, error_b = need(found, ["charge_a", "phase_a", "charge_b", "phase_b"], name)
            slope, zero = zero_charge(charge_a, error_a, charge_b, error_b)
            print(f"start {vdd / 2 + start:.2f} V: charge {charge_a:.6g} {charge_b:.6g} C "
                  f"at {error_a:.6g} {error_b:.6g} s", flush=True)
            offsets[name] = zero
            if name == "mid":
                charge_c, error_c, pfd_mw, cp_mw = need(found, ["charge_c", "phase_c", "pfd_mw", "cp_mw"], name)
                offsets[name] = error_c - charge_c / slope
                print(f"mid-rail check: charge {charge_c:.6g} C at {error_c:.6g} s")
                print(f"pfd_mw = {pfd_mw:.6g}")
                print(f"cp_mw = {cp_mw:.6g}", flush=True)
                ripple = place / "spur.txt"
        for name, _ in STARTS:
            print(f"offset_{name}_ps = {offsets[name] * 1e12:.6g}")
        print(f"offset_ps = {worst_offset(list(offsets.values())) * 1e12:.6g}", flush=True)

        # Preset from 0 V
        run(folder, "preset", fill("pump/preset.sp", values))
        print(f"preset_target_v = {vdd / 2:.6g}")

        # Spur and preset settling from the waveforms
        for line in pump_post.report(figures["kvco_mhz_v"], vdd / 2, ripple, folder / "preset" / "preset.txt"):
            print(line)
    except (BenchError, pump_post.PostError, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
