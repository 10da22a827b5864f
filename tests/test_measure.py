"""Tests of the loop measurements and the raw reader."""

import importlib.util
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gopril import measure, raw

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


def clock(edges, t, width=5 * NS, rise=50 * PS):
    """A 0 to 1 square wave with linear edges, rising at the given times."""
    v = np.zeros_like(t)
    for edge in edges:
        v = np.maximum(v, np.clip((t - edge) / rise + 0.5, 0, 1) * (t < edge + width))
    return v


# Crossings
def test_crossings_of_a_sine_fall_on_known_times():
    t = np.linspace(0, 10 * NS, 20001)
    v = np.sin(2 * np.pi * 1e9 * t)
    rising = measure.crossings(t, v, 0.0)
    falling = measure.crossings(t, v, 0.0, rising=False)
    assert len(rising) == 9
    assert rising[:3] == pytest.approx([1 * NS, 2 * NS, 3 * NS], abs=0.1 * PS)
    assert falling[:3] == pytest.approx([0.5 * NS, 1.5 * NS, 2.5 * NS], abs=0.1 * PS)


def test_crossings_interpolate_between_samples():
    edges = measure.crossings([0, 1, 2], [0, 0.2, 1.0], 0.6)
    assert edges == pytest.approx([1.5])


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 2]),
    ([0, 1, 2], [0, np.nan, 1]),
])
def test_crossings_refuse_a_garbled_waveform(t, v):
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5)


# Phase error
def test_phase_error_is_negative_when_fb_lags():
    ref = np.arange(5) * 10 * NS
    errors, _ = measure.phase_errors(ref, ref + 30 * PS, 10 * NS)
    assert errors == pytest.approx(np.full(5, -30 * PS))


def test_phase_error_swapped_inputs_change_sign():
    ref = np.arange(5) * 10 * NS
    errors, _ = measure.phase_errors(ref + 30 * PS, ref, 10 * NS)
    assert errors == pytest.approx(np.full(5, 30 * PS))


def test_phase_error_pairs_the_nearest_fb_edge():
    ref = np.array([10, 20, 30]) * NS
    fb = np.array([0.3, 10.2, 19.9, 30.1]) * NS
    errors, paired = measure.phase_errors(ref, fb, 10 * NS)
    assert errors == pytest.approx(np.array([-0.2, 0.1, -0.1]) * NS)
    assert paired == pytest.approx(np.array([10.2, 19.9, 30.1]) * NS)


@pytest.mark.parametrize("ref, fb", [([], [1.0]), ([1.0], []), ([10 * NS], [4 * NS])])
def test_phase_error_refuses_missing_or_lost_edges(ref, fb):
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, fb, 10 * NS)


# Worst error
@pytest.mark.parametrize("errors", [[-30, 10], [10, -30], [5, -30, 29.9]])
def test_worst_takes_the_largest_magnitude_in_any_order(errors):
    assert measure.worst(np.array(errors) * PS) == pytest.approx(30 * PS)


def test_worst_refuses_no_errors():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# Cycle count
def test_cycle_count_of_a_divide_by_32():
    oscillator = np.arange(0, 40 * NS, 10 * NS / 32) + 1 * PS
    fb = np.array([10, 20, 30]) * NS
    assert list(measure.cycle_counts(oscillator, fb)) == [32, 32]


def test_cycle_count_sees_a_divide_by_16():
    oscillator = np.arange(0, 40 * NS, 10 * NS / 16) + 1 * PS
    fb = np.array([10, 20, 30]) * NS
    assert list(measure.cycle_counts(oscillator, fb)) == [16, 16]


def test_cycle_count_refuses_a_short_oscillator_record():
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(np.arange(0, 15 * NS, NS), np.array([10, 20]) * NS)


# Correction
def test_correction_measures_the_charge_of_an_up_pulse():
    t = np.linspace(0, 20 * NS, 2001)
    charge_in = 1e-12 * np.clip((t - 10 * NS) / (100 * PS), 0, 1)   # 1 pC from 10 ns
    c1, c2 = 30e-12, 3e-12
    vfilt = 0.9 + charge_in / (c1 + c2)
    vctrl = vfilt.copy()
    charges = measure.corrections(t, [vctrl, vfilt], [c2, c1], [8 * NS, 12 * NS], [9 * NS, 13 * NS])
    assert charges == pytest.approx([1e-12], rel=1e-6)


TANK = 3.2e9
C1, C2, CROW = 34e-12, 0.9e-12, 2.1e-12


def staircase(t, steps, charges, ripple_row, ripple_pump=0.0, phase=0.3):
    """Filter nodes after charges put in at the steps, with the tank's second harmonic on top.

    Each step lands on the pump's node and the row first and then relaxes into C1, which moves
    no charge.
    """
    total = C1 + C2 + CROW
    base = 0.9 + np.zeros_like(t)
    relax = np.zeros_like(t)
    for step, charge in zip(steps, charges):
        on = np.clip((t - step) / (100 * PS), 0, 1)
        base += charge / total * on
        relax += 0.8 * charge / (C2 + CROW) * on * np.exp(-np.maximum(t - step, 0) / (9 * NS))
    harmonic = np.sin(2 * np.pi * 2 * TANK * t + phase)
    vctrl = base + relax + ripple_pump / 2 * harmonic
    vtune = base + relax + ripple_row / 2 * harmonic
    vfilt = base - (C2 + CROW) / C1 * relax
    return vctrl, vfilt, vtune


def test_correction_averages_out_the_tank_ripple():
    t = np.arange(0, 42 * NS, 5 * PS)
    steps = np.array([10, 20, 30]) * NS
    charges = np.array([3, -1, 2]) * 1e-15
    vctrl, vfilt, vtune = staircase(t, steps, charges, 0.15, 1e-3)

    # Windows of eight tank periods ending at uneven times before each edge
    stops = np.array([9.7, 19.65, 29.75, 39.7]) * NS
    starts = stops - 8 / TANK
    measured = measure.corrections(t, [vfilt, vctrl, vtune], [C1, C2, CROW], starts, stops)
    assert measured == pytest.approx(charges, abs=0.02e-15)

    # An instantaneous sample is fooled by the ripple
    def point(when):
        return C1 * measure.sample(t, vfilt, when) + C2 * measure.sample(t, vctrl, when) \
            + CROW * measure.sample(t, vtune, when)
    assert np.abs(np.diff(point(stops)) - charges).max() > 5e-15


def test_correction_keeps_the_sign_of_a_down_pulse():
    t = np.arange(0, 22 * NS, 5 * PS)
    vctrl, vfilt, vtune = staircase(t, [10 * NS], [-4e-15], 0.15)
    stops = np.array([9.7, 19.7]) * NS
    measured = measure.corrections(t, [vfilt, vctrl, vtune], [C1, C2, CROW], stops - 8 / TANK, stops)
    assert measured == pytest.approx([-4e-15], abs=0.02e-15)


@pytest.mark.parametrize("voltages, capacitances, starts, stops", [
    ([], [], [1 * NS, 5 * NS], [2 * NS, 6 * NS]),
    (["a"], [1e-12, 1e-12], [1 * NS, 5 * NS], [2 * NS, 6 * NS]),
    (["a"], [-1e-12], [1 * NS, 5 * NS], [2 * NS, 6 * NS]),
    (["a"], [1e-12], [1 * NS], [2 * NS]),
    (["a"], [1e-12], [1 * NS, 5 * NS], [2 * NS]),
    (["a"], [1e-12], [1 * NS, 9 * NS], [2 * NS, 11 * NS]),
    (["a"], [1e-12], [-1 * NS, 5 * NS], [2 * NS, 6 * NS]),
    (["a"], [1e-12], [1 * NS, 5 * NS], [2 * NS, 4 * NS]),
    (["short"], [1e-12], [1 * NS, 5 * NS], [2 * NS, 6 * NS]),
    (["nan"], [1e-12], [1 * NS, 5 * NS], [2 * NS, 6 * NS]),
])
def test_correction_refuses_bad_windows_and_waveforms(voltages, capacitances, starts, stops):
    t = np.linspace(0, 10 * NS, 101)
    waves = {"a": np.ones_like(t), "short": np.ones(50), "nan": np.where(t > 3 * NS, np.nan, 1.0)}
    with pytest.raises(measure.MeasureError):
        measure.corrections(t, [waves[name] for name in voltages], capacitances, starts, stops)


# Average
def test_average_of_a_ramp_and_whole_sine_periods():
    t = np.arange(0, 10 * NS, 5 * PS)
    v = 1 + 0.1 * t / NS + 0.3 * np.sin(2 * np.pi * 2 * TANK * t)
    means = measure.averages(t, v, [2 * NS, 5 * NS], [2 * NS + 4 / TANK, 5 * NS + 2 / TANK])
    assert means == pytest.approx([1 + 0.1 * (2 + 2 / TANK / NS), 1 + 0.1 * (5 + 1 / TANK / NS)], abs=1e-5)


# Ripple
@pytest.mark.parametrize("amplitude", [0.4e-3, 75e-3])
def test_ripple_of_a_known_harmonic_on_a_ramp(amplitude):
    t = np.arange(0, 12 * NS, 5 * PS)
    v = 0.9 + 20e-3 * t / NS + amplitude * np.sin(2 * np.pi * 2 * TANK * t + 1.0) \
        + 5e-3 * np.sin(2 * np.pi * TANK * t)
    measured = measure.ripple(t, v, 3.1 * NS, 16, TANK, 2)
    assert measured == pytest.approx(2 * amplitude, rel=0.01)


def test_ripple_ignores_a_relaxing_control_line():
    t = np.arange(0, 12 * NS, 5 * PS)
    v = 0.9 + 3e-3 * np.exp(-t / (9 * NS)) + 0.2e-3 * np.cos(2 * np.pi * 2 * TANK * t)
    assert measure.ripple(t, v, 2 * NS, 16, TANK, 2) == pytest.approx(0.4e-3, rel=0.02)


@pytest.mark.parametrize("start, periods, frequency, harmonic, step", [
    (3 * NS, 16, TANK, 2, 60 * PS),
    (8 * NS, 16, TANK, 2, 5 * PS),
    (-1 * NS, 16, TANK, 2, 5 * PS),
    (3 * NS, 15.5, TANK, 2, 5 * PS),
    (3 * NS, 2, TANK, 2, 5 * PS),
    (3 * NS, np.nan, TANK, 2, 5 * PS),
    (3 * NS, 16, 0.0, 2, 5 * PS),
    (3 * NS, 16, TANK, 1.5, 5 * PS),
    (np.nan, 16, TANK, 2, 5 * PS),
])
def test_ripple_refuses_a_bad_window_or_a_coarse_waveform(start, periods, frequency, harmonic, step):
    t = np.arange(0, 12 * NS, step)
    with pytest.raises(measure.MeasureError):
        measure.ripple(t, np.sin(2 * np.pi * 2 * TANK * t), start, periods, frequency, harmonic)


def test_ripple_refuses_a_garbled_waveform():
    t = np.arange(0, 12 * NS, 5 * PS)
    v = np.where(t > 5 * NS, np.inf, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.ripple(t, v, 3 * NS, 16, TANK, 2)


# Slope
@pytest.mark.parametrize("rate", [-0.5, 0.25])
def test_slope_of_a_known_line_with_noise_that_fits_no_slope(rate):
    values = (3 + rate * np.arange(20) + 2 * np.tile([1, -1, -1, 1], 5)) * PS
    assert measure.slope(values) == pytest.approx(rate * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("values", [[], [1.0, 2.0], [1.0, np.nan, 2.0]])
def test_slope_refuses_too_few_or_garbled_values(values):
    with pytest.raises(measure.MeasureError):
        measure.slope(values)


# Edge matching
def test_nearest_matches_each_target_in_any_order():
    edges = np.array([1.02, 2.03, 2.9]) * NS
    assert measure.nearest(edges, np.array([2, 1, 3]) * NS, 0.2 * NS) == pytest.approx(edges[[1, 0, 2]])


@pytest.mark.parametrize("edges, targets", [([], [1 * NS]), ([1 * NS], []), ([1 * NS], [2 * NS])])
def test_nearest_refuses_missing_edges(edges, targets):
    with pytest.raises(measure.MeasureError):
        measure.nearest(edges, targets, 0.2 * NS)


def test_good_cycles_need_the_count_and_an_opposed_correction():
    errors = np.array([-50, -50, 50, 50, 2]) * PS
    counts = np.array([32, 31, 32, 32, 32])
    charges = np.array([1, 1, 1, -1, 1]) * 1e-15
    assert measure.good_cycles(errors, counts, charges, 32, 5 * PS) == 3


def test_good_cycles_refuse_unequal_lengths():
    with pytest.raises(measure.MeasureError):
        measure.good_cycles([1.0], [32, 32], [1.0], 32, 5 * PS)


# Raw files
def write_binary_raw(path, names, table):
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack("<" + "d" * len(names), *row) for row in table)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


def test_raw_reads_a_binary_plot(tmp_path):
    path = tmp_path / "a.raw"
    write_binary_raw(path, ["time", "v(a)"], [[0, 1], [1e-9, 2], [2e-9, 3]])
    data = raw.read(path, ["time", "v(a)"])
    assert data["v(a)"] == pytest.approx([1, 2, 3])
    assert data["time"][-1] == pytest.approx(2e-9)


def test_raw_refuses_a_cut_file(tmp_path):
    path = tmp_path / "a.raw"
    write_binary_raw(path, ["time", "v(a)"], [[0, 1], [1e-9, 2], [2e-9, 3]])
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_raw_refuses_a_missing_vector_and_a_missing_file(tmp_path):
    path = tmp_path / "a.raw"
    write_binary_raw(path, ["time", "v(a)"], [[0, 1], [1e-9, 2]])
    with pytest.raises(raw.RawError):
        raw.read(path, ["v(b)"])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


def test_raw_refuses_a_garbled_header(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_phase_error_of_an_ngspice_run(tmp_path):
    deck = tmp_path / "cases" / "ring_clock.sp"
    deck.parent.mkdir()
    shutil.copy(CASES / "ring_clock.sp", deck)
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    data = raw.read(tmp_path / "ring_clock.raw", ["time", "v(ref)", "v(fb)"])
    ref = measure.crossings(data["time"], data["v(ref)"], 0.9)
    fb = measure.crossings(data["time"], data["v(fb)"], 0.9)
    errors, _ = measure.phase_errors(ref, fb, 10 * NS)
    assert errors == pytest.approx(np.full(4, -40 * PS), abs=0.5 * PS)


# Loop bench figures
def load_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "pll.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def write_loop_raw(path, errors, core_offset, receivers_invert=True, leave_out=()):
    """A behavioural loop's raw file with known errors, corrections and ripple."""
    vdd = 1.8
    ref = 6 * NS + 10 * NS * np.arange(errors.size)
    fb = ref - errors
    t = np.arange(0, ref[-1] + 6 * NS, 5 * PS)
    steps = np.maximum(ref, fb) + 0.2 * NS
    charges = -np.where(errors >= 0, 1, -1) * (2 + 0.1 * np.arange(errors.size)) * 1e-15
    vctrl, vfilt, vtune = staircase(t, steps, charges, 0.15, 0.8e-3, phase=1.3)
    receiver = (lambda v: vdd * (1 - v)) if receivers_invert else (lambda v: vdd * v)
    vectors = {
        "time": t, "v(ref_in)": vdd * clock(ref, t), "v(fb)": vdd * clock(fb, t),
        "v(vctrl)": vctrl, "v(vfilt)": vfilt, "v(xana.vtune)": vtune,
        "v(xana.xpfd.ckr)": receiver(clock(ref + 10 * PS, t)),
        "v(xana.xpfd.ckf)": receiver(clock(fb + 10 * PS - core_offset, t)),
    }
    names = [name for name in vectors if name not in leave_out]
    write_binary_raw(path, names, np.column_stack([vectors[name] for name in names]))
    return charges


LINE = np.arange(-6, 20)


@pytest.mark.parametrize("errors, lock, core, rate", [
    ((12 - 0.5 * LINE) * PS, 12, 17.5, -0.5),     # pins worst first, core worst last
    ((2.5 + 0.5 * LINE) * PS, 12, 17.5, 0.5),     # pins worst last, core worst first
])
def test_loop_bench_figures_of_a_known_run(tmp_path, errors, lock, core, rate):
    print(f"loop figures for errors {errors[0] / PS:.1f} to {errors[-1] / PS:.1f} ps")
    bench = load_bench()
    charges = write_loop_raw(tmp_path / "loop.raw", errors, -20 * PS)
    figures, good, found = bench.judge(tmp_path / "loop.raw", 1.8, True, [C1, C2, CROW])
    assert figures["lock_error_ps"] == pytest.approx(lock, abs=0.05)
    assert figures["core_error_ps"] == pytest.approx(core, abs=0.05)
    assert figures["slope_ps_per_cycle"] == pytest.approx(rate, abs=0.01)
    assert figures["ripple_mv"] == pytest.approx(0.8, rel=0.01)
    assert figures["ripple_row_mv"] == pytest.approx(150, rel=0.01)
    assert good == 10
    assert found == pytest.approx(errors[:found.size], abs=0.05 * PS)

    # Cycle table, with the columns that the plot reads
    table = np.genfromtxt(tmp_path / "cycles.csv", delimiter=",", names=True)
    for name in ("t_ref_s", "error_s", "charge_c", "oscillator_cycles", "vctrl_v", "core_error_s"):
        assert name in table.dtype.names
    assert table["error_s"] == pytest.approx(errors, abs=0.05 * PS)
    assert table["core_error_s"] == pytest.approx(errors - 20 * PS, abs=0.05 * PS)
    assert np.isnan(table["charge_c"][-1])
    assert table["charge_c"][:-1] == pytest.approx(charges[:-1], abs=0.02e-15)


def test_loop_bench_refuses_a_run_without_the_core_nodes(tmp_path):
    bench = load_bench()
    write_loop_raw(tmp_path / "loop.raw", (12 - 0.5 * LINE) * PS, 0.0, leave_out=("v(xana.xpfd.ckf)",))
    with pytest.raises(raw.RawError):
        bench.judge(tmp_path / "loop.raw", 1.8, True, [C1, C2, CROW])


def test_loop_bench_refuses_receivers_that_do_not_invert(tmp_path):
    bench = load_bench()
    write_loop_raw(tmp_path / "loop.raw", (12 - 0.5 * LINE) * PS, 0.0, receivers_invert=False)
    with pytest.raises(measure.MeasureError):
        bench.judge(tmp_path / "loop.raw", 1.8, True, [C1, C2, CROW])


def test_loop_bench_refuses_a_short_run(tmp_path):
    bench = load_bench()
    write_loop_raw(tmp_path / "loop.raw", np.full(12, 3 * PS), 0.0)
    with pytest.raises(bench.BenchError):
        bench.judge(tmp_path / "loop.raw", 1.8, True, [C1, C2, CROW])


SHORT = np.arange(12)


@pytest.mark.parametrize("errors, lock, rate", [
    ((3 + 0.5 * SHORT) * PS, 8.5, 0.5),      # worst last
    ((8.5 - 0.5 * SHORT) * PS, 7.5, -0.5),   # worst first of the judged ten
])
def test_loop_bench_judges_ten_cycles_of_a_run_started_in_lock(tmp_path, errors, lock, rate):
    print(f"ten judged cycles for errors {errors[0] / PS:.1f} to {errors[-1] / PS:.1f} ps")
    bench = load_bench()
    write_loop_raw(tmp_path / "lock.raw", errors, 0.0)
    figures, good, _ = bench.judge(tmp_path / "lock.raw", 1.8, True, [C1, C2, CROW], "lock_cycles.csv", 10)
    assert figures["lock_error_ps"] == pytest.approx(lock, abs=0.05)
    assert figures["slope_ps_per_cycle"] == pytest.approx(rate, abs=0.01)
    assert good == 10
    assert (tmp_path / "lock_cycles.csv").exists()
    assert not (tmp_path / "cycles.csv").exists()


def test_loop_bench_refuses_too_few_cycles_for_ten_judged(tmp_path):
    bench = load_bench()
    write_loop_raw(tmp_path / "lock.raw", np.full(10, 3 * PS), 0.0)
    with pytest.raises(bench.BenchError):
        bench.judge(tmp_path / "lock.raw", 1.8, True, [C1, C2, CROW], "lock_cycles.csv", 10)


@pytest.mark.parametrize("errors", [(12 - 0.5 * LINE) * PS, (2.5 + 0.5 * LINE) * PS])
def test_settled_state_is_the_last_error_and_the_filter_over_its_quiet_window(tmp_path, errors):
    print(f"settled state after errors {errors[0] / PS:.1f} to {errors[-1] / PS:.1f} ps")
    bench = load_bench()
    write_loop_raw(tmp_path / "settling.raw", errors, 0.0)
    error, volts, first = bench.settled_state(tmp_path / "settling.raw", 1.8)
    assert error == pytest.approx(errors[-1], abs=0.05 * PS)
    assert first == pytest.approx(6 * NS, abs=1 * PS)

    # Mean of each node over the 8 tank periods, from fb's period, that end 0.3 ns before the last comparison
    ref = 6 * NS + 10 * NS * np.arange(errors.size)
    fb = ref - errors
    t = np.arange(0, ref[-1] + 6 * NS, 5 * PS)
    steps = np.maximum(ref, fb) + 0.2 * NS
    charges = -np.where(errors >= 0, 1, -1) * (2 + 0.1 * np.arange(errors.size)) * 1e-15
    stop = min(ref[-1], fb[-1]) - 0.3 * NS
    tank = 32 / np.median(np.diff(fb))
    window = np.linspace(stop - 8 / tank, stop, 20001)
    wanted = [np.mean(node) for node in staircase(window, steps, charges, 0.15, 0.8e-3, phase=1.3)]
    assert volts == pytest.approx(wanted, abs=1e-5)
    # vctrl and vfilt differ by far more than the tolerance, so a swap fails
    assert abs(volts[0] - volts[1]) > 1e-4


def test_settled_state_refuses_a_missing_node_or_a_short_run(tmp_path):
    bench = load_bench()
    write_loop_raw(tmp_path / "settling.raw", (12 - 0.5 * LINE) * PS, 0.0, leave_out=("v(vfilt)",))
    with pytest.raises(raw.RawError):
        bench.settled_state(tmp_path / "settling.raw", 1.8)
    write_loop_raw(tmp_path / "short.raw", np.full(1, 3 * PS), 0.0)
    with pytest.raises(bench.BenchError):
        bench.settled_state(tmp_path / "short.raw", 1.8)


@pytest.mark.parametrize("text, seconds", [
    ("Total analysis time (seconds) = 12.5\n", 12.5),
    ("Total analysis time (seconds) = 3.25\nTotal analysis time (seconds) = 1.5e+02\n", 150.0),
    ("Total analysis time (seconds) = 1.5e+02\nTotal analysis time (seconds) = 3.25\n", 3.25),
    ("no such line\n", None),
    ("Total analysis time (seconds) = \n", None),
])
def test_loop_run_cpu_is_the_last_analysis_time_of_its_log(tmp_path, monkeypatch, text, seconds):
    bench = load_bench()

    def fake(folder, name, deck):
        log = Path(folder) / f"{name}.log"
        log.write_text(text)
        return log

    monkeypatch.setattr(bench, "ngspice", fake)
    monkeypatch.setattr(bench, "fill", lambda template, values: "")
    if seconds is None:
        with pytest.raises(bench.BenchError):
            bench.simulate(tmp_path, "run", "loop/closed.sp", {})
    else:
        bench.simulate(tmp_path, "run", "loop/closed.sp", {})
        assert bench.spent[-1] == pytest.approx(seconds)


def test_start_in_lock_presets_each_filter_node_below_by_the_tank_step():
    bench = load_bench()
    assert bench.Start(0.9, 0.03, 0.91, 0.92).lines() == \
        ".ic v(vctrl)=0.870000 v(vfilt)=0.910000 v(xana.vtune)=0.890000"
    assert bench.Start(0.9, 0.03).lines() == ".ic v(vctrl)=0.870000 v(vfilt)=0.900000 v(xana.vtune)=0.870000"


# Step agreement
def test_step_agreement_is_the_largest_gap_in_percent_of_the_step():
    print("model against transistors on a 500 ps step")
    transistor = np.array([500, 300, 100, -50, -20, 0]) * PS
    model = np.array([500, 320, 80, -90, -20, 5]) * PS
    assert measure.step_agreement(transistor, model, 500 * PS) == pytest.approx(8.0)
    assert measure.step_agreement(model, transistor, -500 * PS) == pytest.approx(8.0)


def test_step_agreement_refuses_unequal_or_broken_responses():
    with pytest.raises(measure.MeasureError):
        measure.step_agreement(np.zeros(5), np.zeros(6), 500 * PS)
    with pytest.raises(measure.MeasureError):
        measure.step_agreement(np.array([1.0, np.nan]), np.zeros(2), 500 * PS)
    with pytest.raises(measure.MeasureError):
        measure.step_agreement(np.zeros(3), np.zeros(3), 0.0)


def test_undershoot_takes_the_peak_of_the_opposite_sign():
    print("undershoot of a ringing and of a monotone response")
    ringing = np.array([500, 200, -120, -310, -150, 40, 60, 10]) * PS
    assert measure.undershoot(ringing) == pytest.approx(-310 * PS)
    assert measure.undershoot(-ringing) == pytest.approx(310 * PS)
    assert measure.undershoot(np.array([500, 200, 50, 1]) * PS) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.undershoot(np.array([0.0, 1.0]))


# Band run settling
def test_window_frequencies_follow_a_frequency_step():
    print("3.2 GHz for 10 ns, then 3.3 GHz")
    first = np.arange(0, 10 * NS, 1 / 3.2e9)
    edges = np.concatenate((first, first[-1] + np.arange(1, 40) / 3.3e9))
    starts, frequencies = measure.window_frequencies(edges, 0.0, 2 * NS)
    assert starts == pytest.approx(np.arange(10) * 2 * NS)
    assert frequencies[:4] == pytest.approx(3.2e9, rel=1e-9)
    assert 3.2e9 < frequencies[4] < 3.3e9
    assert frequencies[5:] == pytest.approx(3.3e9, rel=1e-9)


@pytest.mark.parametrize("edges, width", [([1 * NS, 2 * NS], 1 * NS), ([1, 2, 2, 3], 1.0),
                                          ([0, 1, np.nan, 3], 1.0), ([0, 1, 2, 3], 0.0), ([0, 1, 2, 3], 5.0),
                                          ([0, 0.1, 0.2, 1.5, 2.1, 2.2, 2.3, 3.5], 1.0)])
def test_window_frequencies_refuse_short_or_garbled_edges(edges, width):
    with pytest.raises(measure.MeasureError):
        measure.window_frequencies(edges, 0.0, width)


def test_settling_time_is_the_last_exit_from_the_band_in_either_direction():
    print("an exponential settling toward 3.2 GHz from above and from below")
    times = np.arange(1, 151) * 2 * NS
    falling = 3.2e9 + 12e6 * np.exp(-times / (25 * NS))
    settled = measure.settling_time(times, falling, 0.1e6)
    # 12 MHz exp(-t/25 ns) falls to 0.1 MHz at 119.7 ns
    assert settled == pytest.approx(120 * NS)
    assert measure.settling_time(times, 2 * 3.2e9 - falling, 0.1e6) == pytest.approx(settled)
    assert measure.settling_time(times, np.full(150, 3.2e9), 0.1e6) == pytest.approx(2 * NS)
    assert measure.settling_time(times, falling, 0.2e6) < settled


@pytest.mark.parametrize("times, values, tolerance", [([1.0], [1.0], 0.1), ([1.0, 2.0], [1.0], 0.1),
                                                      ([1.0, 2.0], [1.0, np.nan], 0.1), ([1.0, 2.0], [1.0, 1.0], 0.0)])
def test_settling_time_refuses_garbled_records(times, values, tolerance):
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, values, tolerance)


def test_secant_lands_on_a_line_from_either_side():
    print("secant through 3.190 GHz at 0.90 V and 3.199 GHz at 0.93 V")
    volts, slope = measure.secant((0.90, 3.190e9), (0.93, 3.199e9), 3.2e9)
    assert slope == pytest.approx(300e6)
    assert volts == pytest.approx(0.90 + 10e6 / 300e6)
    assert measure.secant((0.93, 3.199e9), (0.90, 3.190e9), 3.2e9) == pytest.approx((volts, slope))


@pytest.mark.parametrize("first, second", [((0.9, 3.2e9), (0.9, 3.21e9)), ((0.9, 3.21e9), (0.95, 3.2e9)),
                                           ((0.9, np.nan), (0.95, 3.2e9))])
def test_secant_refuses_a_flat_falling_or_garbled_pair(first, second):
    with pytest.raises(measure.MeasureError):
        measure.secant(first, second, 3.2e9)


@pytest.mark.parametrize("amplitude", [27e-3, -4e-3])
def test_decay_recovers_amplitude_and_time_constant(amplitude):
    print(f"{amplitude * 1e3:+.0f} mV decaying in 23 ns")
    times = np.arange(10, 120, 2.5) * NS
    values = amplitude * np.exp(-times / (23 * NS))
    fitted, tau = measure.decay(times, values)
    assert fitted == pytest.approx(amplitude, rel=1e-6)
    assert tau == pytest.approx(23 * NS, rel=1e-6)
    assert measure.decay(times, values, 23 * NS)[0] == pytest.approx(amplitude, rel=1e-9)
    # A time constant twice too long misses the amplitude by far
    assert measure.decay(times, values, 46 * NS)[0] != pytest.approx(amplitude, rel=0.3)


@pytest.mark.parametrize("times, values, tau", [([1, 2], [1, 0.5], None), ([1, 2, 3], [1, -0.5, 0.2], None),
                                                ([1, 2, 3], [1, 2, 4], None), ([1, 2, 3], [1, np.nan, 0.2], None),
                                                ([1, 2, 3], [1, 0.5, 0.25], 0.0)])
def test_decay_refuses_growth_mixed_signs_or_garbled_values(times, values, tau):
    with pytest.raises(measure.MeasureError):
        measure.decay(times, values, tau)


# Band run of the loop bench
def tank_record(stop, drift_hz, gap_v, tau=24 * NS, step=10 * PS):
    """A tank settling to 3.2 GHz from drift_hz above, and vctrl above vfilt by gap_v decaying in tau."""
    t = np.arange(0, stop, step)
    frequency = 3.2e9 + drift_hz * np.exp(-t / tau)
    phase = 2 * np.pi * np.cumsum(frequency) * step
    swing = 0.6 * np.sin(phase)
    # A second harmonic on vctrl, which whole-period means take out
    vctrl = 0.92 + gap_v * np.exp(-t / tau) + 2e-3 * np.sin(2 * phase)
    return {"time": t, "v(outp)": 1.8 + swing, "v(outn)": 1.8 - swing, "v(vctrl)": vctrl,
            "v(vfilt)": np.full_like(t, 0.92)}


@pytest.mark.parametrize("drift, gap", [(10e6, 30e-3), (-4e6, -12e-3)])
def test_band_run_reads_settling_frequency_and_start_up_step(drift, gap):
    print(f"tank {drift / 1e6:+.0f} MHz off, vctrl {gap * 1e3:+.0f} mV off, both decaying in 24 ns")
    bench = load_bench()
    run = bench.settled_run(tank_record(150 * NS, drift, gap), 150 * NS)
    assert run.frequency == pytest.approx(3.2e9, abs=0.05e6)
    assert run.vctrl == pytest.approx(0.92 + gap * np.exp(-147.5 / 24), abs=0.02e-3)
    # The drift comes within 0.1 MHz of the last window's, which lies 2 ns from the end, and the
    # settling is read at the end of the first 2 ns window that stays inside
    last = abs(drift) * np.exp(-147 / 24)
    inside = 24 * NS * np.log(abs(drift) / (0.1e6 + last))
    assert inside - 1 * NS < run.settling < inside + 4 * NS
    assert run.residual == pytest.approx(gap, rel=0.02)
    assert run.tau == pytest.approx(24 * NS, rel=0.02)
    known = bench.settled_run(tank_record(40 * NS, drift, gap), 40 * NS, tau=24 * NS)
    assert known.residual == pytest.approx(gap, rel=0.02)
    assert known.frequency - 3.2e9 == pytest.approx(drift * np.exp(-37.5 / 24), rel=0.05)


def test_band_run_refuses_a_tank_that_stops():
    bench = load_bench()
    record = tank_record(40 * NS, 1e6, 10e-3)
    record["v(outp)"] = np.where(record["time"] > 20 * NS, 1.8, record["v(outp)"])
    record["v(outn)"] = np.where(record["time"] > 20 * NS, 1.8, record["v(outn)"])
    with pytest.raises((bench.BenchError, measure.MeasureError)):
        bench.settled_run(record, 40 * NS)


# fb rise time
def ramps(rises, period=10 * NS, step=1 * PS):
    """0 to 1.8 V pulses that rise linearly over each given time, one a period."""
    t = np.arange(0, period * len(rises), step)
    v = np.zeros_like(t)
    for index, rise in enumerate(rises):
        start = index * period + 2 * NS
        v += 1.8 * np.clip((t - start) / rise, 0, 1) * (t < start + 5 * NS)
    return t, v


@pytest.mark.parametrize("rises, after, wanted", [
    ([50 * PS] * 4, None, 40 * PS),
    ([50 * PS, 100 * PS, 200 * PS], None, 80 * PS),     # median, rising times
    ([200 * PS, 100 * PS, 50 * PS], None, 80 * PS),     # the same, falling
    ([500 * PS, 50 * PS, 50 * PS], 10 * NS, 40 * PS),   # a slow first edge left out
])
def test_rise_time_is_the_median_ten_to_ninety_time(rises, after, wanted):
    print(f"rise time of edges {[round(rise / PS) for rise in rises]} ps")
    t, v = ramps(rises)
    assert measure.rise_time(t, v, 0.18, 1.62, after) == pytest.approx(wanted, abs=0.5 * PS)


def test_rise_time_refuses_no_edges_bad_levels_or_a_garbled_waveform():
    t, v = ramps([50 * PS] * 3)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(t, np.zeros_like(t), 0.18, 1.62)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(t, v, 1.62, 0.18)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(t, v, 0.18, 1.62, 40 * NS)
    v[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.rise_time(t, v, 0.18, 1.62)


# Zero-charge error
@pytest.mark.parametrize("zero", [10 * PS, -4 * PS])
def test_zero_charge_error_from_cycles_either_side(zero):
    print(f"zero-charge error {zero / PS:+.0f} ps from a pump of 200 uA")
    errors = zero + np.array([2.0, -1.0, 0.5, 3.0]) * PS
    charges = -200e-6 * (errors - zero)
    assert measure.zero_charge_error(errors, charges, 200e-6) == pytest.approx(zero, abs=0.01 * PS)
    # A gain off by two or charges of the wrong sign land elsewhere
    assert measure.zero_charge_error(errors, charges, 100e-6) != pytest.approx(zero, abs=0.5 * PS)
    assert measure.zero_charge_error(errors, -charges, 200e-6) != pytest.approx(zero, abs=0.5 * PS)


@pytest.mark.parametrize("errors, charges, gain", [
    ([1e-12], [0.0], 1e-4),
    ([1e-12, 2e-12], [0.0], 1e-4),
    ([1e-12, np.nan], [0.0, 0.0], 1e-4),
    ([1e-12, 2e-12], [0.0, 0.0], 0.0),
    ([1e-12, 2e-12], [0.0, 0.0], -1e-4),
])
def test_zero_charge_error_refuses_short_garbled_or_gainless_records(errors, charges, gain):
    with pytest.raises(measure.MeasureError):
        measure.zero_charge_error(errors, charges, gain)


# Early count of the transistor deck's tank
@pytest.mark.parametrize("offset", [1.5e6, -0.8e6])
def test_early_frequency_counts_the_tank_and_vctrl_in_its_window(offset):
    print(f"tank {offset / 1e6:+.1f} MHz off 3.2 GHz, vctrl relaxing")
    bench = load_bench()
    record = tank_record(12 * NS, offset, 30e-3, tau=1.0, step=2 * PS)
    record["v(vctrl)"] = 0.92 + 10e-3 * record["time"] / NS
    frequency, vctrl = bench.early_frequency(record)
    assert frequency - 3.2e9 == pytest.approx(offset, abs=0.02e6)
    # The count runs over whole periods between 3 and 4.5 ns
    assert vctrl == pytest.approx(0.92 + 10e-3 * 3.75, abs=0.3e-3)


def test_early_frequency_refuses_a_tank_that_has_not_started():
    bench = load_bench()
    record = tank_record(12 * NS, 0.0, 0.0, step=2 * PS)
    record["v(outp)"] = np.where(record["time"] < 5 * NS, 1.8, record["v(outp)"])
    record["v(outn)"] = np.where(record["time"] < 5 * NS, 1.8, record["v(outn)"])
    with pytest.raises(bench.BenchError):
        bench.early_frequency(record)


def test_loop_bench_gives_the_zero_charge_error_of_the_judged_cycles(tmp_path):
    bench = load_bench()
    errors = (12 - 0.5 * LINE) * PS
    charges = write_loop_raw(tmp_path / "loop.raw", errors, 0.0)
    figures, _, _ = bench.judge(tmp_path / "loop.raw", 1.8, True, [C1, C2, CROW], gain=200e-6)
    last = slice(errors.size - 11, errors.size - 1)
    wanted = np.mean(errors[last] + charges[last] / 200e-6)
    assert figures["zero_charge_error_ps"] == pytest.approx(wanted / PS, abs=0.05)
    assert "zero_charge_error_ps" not in bench.judge(tmp_path / "loop.raw", 1.8, True, [C1, C2, CROW])[0]
