"""Tests of the loop measurements and the raw reader."""

import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gopril import measure, raw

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
    charges = measure.corrections(t, vctrl, vfilt, c2, c1, [10 * NS], [10.05 * NS], 1 * NS, 2 * NS)
    assert charges == pytest.approx([1e-12], rel=1e-6)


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
