"""Tests of the logic bench's band tables and expected search outcomes."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import tables  # noqa: E402
from model.parameters import Parameters  # noqa: E402


def ladder(first, step=1.9):
    return [first + step * band for band in range(16)]


def test_search_picks_the_highest_band_at_257_or_less():
    # band 6 reads 256.4 and band 7 reads 258.3, both beyond one count of the threshold
    assert tables.search_outcomes(ladder(245.0)) == {(6, False, False)}


def test_search_near_the_threshold_allows_both_readings():
    counts = ladder(245.0)
    counts[7] = 257.5
    assert tables.search_outcomes(counts) == {(6, False, False), (7, False, False)}


def test_slow_table_ends_on_1111_with_cal_fail():
    assert tables.search_outcomes(ladder(200.0)) == {(15, False, True)}


def test_fast_table_counts_0000():
    assert tables.search_outcomes(ladder(270.0)) == {(0, True, True)}
    assert tables.search_outcomes(ladder(258.2)) == {(0, True, False)}


def test_shift_and_step():
    base = Parameters.typical()
    moved = tables.shifted(base.band_table, 25e6)
    assert abs(moved.frequency(5, 0.9, 27.0) - base.band_table.frequency(5, 0.9, 27.0) - 25e6) < 1.0
    step = tables.stepped(base.band_table, moved)
    assert abs(step.frequency(5, 0.9, 28.0) - moved.frequency(5, 0.9, 27.0)) < 1.0
    assert abs(step.frequency(5, 0.9, 27.0) - base.band_table.frequency(5, 0.9, 27.0)) < 1.0


def test_counts_are_frequency_over_12_5_mhz():
    base = Parameters.typical()
    counts = tables.counts(base)
    assert abs(counts[3] - base.band_table.frequency(3, base.preset_v, 27.0) / 12.5e6) < 1e-9
