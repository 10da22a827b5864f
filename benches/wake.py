#!/usr/bin/env python3
"""Gopril wake bench."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pll  # noqa: E402
from gopril import measure, raw  # noqa: E402
from gopril.run import BenchError, environment, fill, ngspice  # noqa: E402
from model import port, tables  # noqa: E402

FREF = 100e6
FIRST_EDGE = 2e-9            # the reference source's first rising edge
RELEASE_EDGE = 4             # en_div rises after this edge, once the kicked tank has run 40 ns
CLOCK_TO_OUTPUT = 0.3e-9     # the logic's flip-flop delay after the reference edge, an estimate
ENABLE_EDGE = 0.1e-9         # en_div, en_cp and preset ramps at the flip-flops
WINDOW = 300e-9              # the excursion is taken over this time after the dividers' release
TAIL = 4e-9                  # run on past the window, so that its last comparison has a quiet window
QUIET_PERIODS = 8
GUARD = 0.3e-9
SMALL_ERROR = 50e-12         # errors below this give no useful charge per error
PROBES = ["time", "v(ref_in)", "v(fb)", "v(vctrl)", "v(vfilt)", "v(xana.vtune)", "v(xana.up)", "v(xana.dn)",
          "v(en_div)", "v(en_cp)", "v(preset)"]
SEEDED = {"outp", "outn", "vctrl", "vfilt", "xana.vtune"}   # the wake deck's own starting values


def timing():
    """Source times of the enables, as the logic drives them at wake."""
    edge = FIRST_EDGE + RELEASE_EDGE / FREF
    release = edge + CLOCK_TO_OUTPUT
    enable = release + 1 / FREF
    return {"TREF": f"{FIRST_EDGE:.6e}", "TDIV": f"{release:.6e}", "TDIV_END": f"{release + ENABLE_EDGE:.6e}",
            "TCP": f"{enable:.6e}", "TCP_END": f"{enable + ENABLE_EDGE:.6e}",
            "STOP": f"{release + WINDOW + TAIL:.6e}"}


def nodesets(data, seeded=SEEDED):
    """.nodeset lines from the last point of a run, for the nodes of the bench and of each block."""
    lines = []
    for name, values in data.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        # Leave out the kit devices' inner nodes, which lie deeper than a block
        if node.count(".") > 2 or node in seeded:
            continue
        values = np.asarray(values, dtype=float)
        value = values[-1] if values.size else np.nan
        if not np.isfinite(value):
            raise BenchError(f"the standby run left {node} at {value}")
        lines.append(f".nodeset v({node})={value:.6f}")
    if not lines:
        raise BenchError("the standby run gave no node voltages")
    return "\n".join(lines)


def run_wake(folder, corner, code):
    vdd = float(corner["vdd"])
    levels = {f"B{bit}": level * vdd for bit, level in enumerate(pll.bits(code))}
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], "TOP": ROOT / "spice" / "gopril_analog.spice",
              **levels}

    # Settle the standby state with the pump's sources running
    ngspice(folder, "standby", fill("wake/standby.sp", {**values, "RAW": "standby.raw"}))
    start = nodesets(raw.read(folder / "standby.raw"))

    # Run the wake from that state
    values.update({"STEP": f"{pll.TRANSISTOR_STEP:.4e}", "RAW": "wake.raw", "NODESET": start, **timing()})
    ngspice(folder, "wake", fill("wake/first_cycles.sp", values))
    return raw.read(folder / "wake.raw", PROBES)


def clear_figures(data, vdd, release):
    """Reference edges seen with en_div low, and the highest that up and dn rose meanwhile."""
    t = data["time"]
    ref = measure.crossings(t, data["v(ref_in)"], vdd / 2)
    held = ref[ref < release]
    if held.size < 3:
        raise BenchError(f"only {held.size} reference edges before the dividers' release")
    up, _ = measure.excursion(t, data["v(xana.up)"], 0.0, held[0], release)
    down, _ = measure.excursion(t, data["v(xana.dn)"], 0.0, held[0], release)
    return held.size, up, down


def comparisons(data, vdd, release):
    """Reference edges from the first after the release, each with its fb edge and error."""
    t = data["time"]
    ref = measure.crossings(t, data["v(ref_in)"], vdd / 2)
    fb = measure.crossings(t, data["v(fb)"], vdd / 2)
    fb = fb[fb > release]
    if fb.size < 3:
        raise BenchError(f"fb rose {fb.size} times after the dividers' release")
    ref = ref[(ref > release) & (ref < t[-1] - 1 / (2 * FREF))]
    errors, paired = measure.phase_errors(ref, fb, 1 / FREF)
    return ref, errors, paired


def filter_capacitances(corner, folder, code, volts):
    """vfilt, vctrl and the varactor row with the port's low-frequency capacitance, at the corner."""
    values = tables.filter_values(corner, folder)
    fit = port.measure(corner, folder, code, volts)
    return [values["c1"], values["c2"], values["c3"] + fit.cp + fit.cs]


def judge(data, vdd, capacitances):
    """Print the clear, each cycle's charge, the up source's recovery and the excursion, and return the last three."""
    t = data["time"]

    # Find the enables' edges
    release = measure.crossings(t, data["v(en_div)"], vdd / 2)
    enable = measure.crossings(t, data["v(en_cp)"], vdd / 2)
    if release.size != 1 or enable.size != 1:
        raise BenchError(f"en_div rose {release.size} and en_cp {enable.size} times, not once each")
    release, enable = release[0], enable[0]

    # Check the detector's clear while the dividers are held
    held, up, down = clear_figures(data, vdd, release)
    print(f"{held} reference edges with en_div low: up reached {up:.3f} V and dn {down:.3f} V")
    print(f"clear_up_v = {up:.4f}")
    print(f"clear_dn_v = {down:.4f}")

    # Pair the comparisons after the release
    ref, errors, paired = comparisons(data, vdd, release)
    up_rises = measure.crossings(t, data["v(xana.up)"], vdd / 2)
    early = np.count_nonzero((up_rises > release) & (up_rises < ref[0] - pll.CORE_MATCH))
    print(f"early_pulses = {early}")
    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"restart_latency_ns = {(paired[0] - release) * 1e9:.3f}")

    # Measure the charge of each cycle
    tank = pll.DIVIDE / np.median(np.diff(paired))
    starts, stops = measure.quiet_windows(ref, paired, tank, QUIET_PERIODS, GUARD)
    voltages = [data["v(vfilt)"], data["v(vctrl)"], data["v(xana.vtune)"]]
    charges = measure.corrections(t, voltages, capacitances, starts, stops)
    preset = measure.averages(t, data["v(vctrl)"], starts[:1], stops[:1])[0]
    quiet = measure.averages(t, data["v(vctrl)"], starts, stops)
    print(f"preset_v = {preset:.4f}")
    print(f"tank_ghz = {tank / 1e9:.5f}")

    # Report each cycle
    gains = np.full(charges.size, np.nan)
    for index, charge in enumerate(charges):
        if abs(errors[index]) >= SMALL_ERROR:
            gains[index] = -charge / errors[index]
        text = f"{gains[index] * 1e6:7.1f} uA" if np.isfinite(gains[index]) else "      -"
        print(f"cycle {index}: {(ref[index] - release) * 1e9:7.2f} ns after release, "
              f"error {errors[index] * 1e12:8.2f} ps, charge {charge * 1e15:8.2f} fC, "
              f"charge per error {text}, vctrl {quiet[index] - preset:+.4f} V from preset")

    # Judge the up source's recovery
    # The pump is enabled during the first comparison, so that cycle's charge is partial.
    recovered = measure.first_opposed(errors[:-1], charges, SMALL_ERROR)
    after = int(np.searchsorted(ref, enable))
    if recovered >= charges.size:
        print("the pump's charge still had the wrong sign in the window's last cycle")
    else:
        print(f"the charge opposes every error of {SMALL_ERROR * 1e12:.0f} ps or more from cycle {recovered}, "
              f"{(ref[recovered] - enable) * 1e9:.1f} ns after en_cp's rise")
    print(f"recovery_cycles = {max(recovered - after, 0)}")

    # Measure the excursion
    excursion, when = measure.excursion(t, data["v(vctrl)"], preset, release, release + WINDOW)
    settled = quiet[stops <= release + WINDOW] - preset
    print(f"largest excursion {excursion * 1e3:+.1f} mV at {(when - release) * 1e9:.2f} ns after release, "
          f"{np.abs(settled).max() * 1e3:.1f} mV in the quiet windows")
    print(f"excursion_mv = {abs(excursion) * 1e3:.2f}")
    return {"excursion": excursion, "recovery_cycles": max(recovered - after, 0), "charges": charges}


def main():
    try:
        corner = environment()
        folder = Path(corner["dir"])
        vdd = float(corner["vdd"])

        # Choose the band as the search would
        code, table = pll.choose_band(folder, corner)
        offset = table[code] - pll.FTARGET
        print(f"band_code = {code}")
        print(f"band_offset_mhz = {offset / 1e6:.3f}")
        print(f"the loop must pull the oscillator {-offset / 1e6:+.1f} MHz from its preset, "
              f"toward a lock point {'below' if offset > 0 else 'above'} mid-rail", flush=True)

        # Measure the filter and the port, then run the wake
        (folder / "filter").mkdir(exist_ok=True)
        capacitances = filter_capacitances(corner, folder / "filter", code, vdd / 2)
        data = run_wake(folder, corner, code)
        print("capacitances of vfilt, vctrl and the varactor row: "
              + ", ".join(f"{value * 1e12:.3f} pF" for value in capacitances))
        judge(data, vdd, capacitances)
    except (BenchError, raw.RawError, measure.MeasureError, OSError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {tables.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
