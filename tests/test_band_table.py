"""Tests of the band table's search, fill and curves"""

import subprocess

import numpy as np
import pytest

from gopril.run import BenchError
from model.parameters import BANDS
from model.tables import (dense_curve, fill_bands, points_from_log, search_commands, search_trials,
                          searched_from_log, shifted_curve, table_from_measured)

HENRY = 2e-9
FIXED = 0.972e-12
UNITS = (20e-15, 40e-15, 80e-15, 160e-15)


def varactor(volts):
    """A varactor whose capacitance falls smoothly with vctrl, 0.25 pF across the rails.

    Band 8 then runs from 3.05 to 3.38 GHz with 340 MHz/V at mid-rail, as the oscillator does at tt.
    """
    return 0.125e-12 * (1 - np.tanh(2.1 * (np.asarray(volts, dtype=float) - 0.9)))


def tank(code, volts):
    """Frequency of an LC tank whose bank switches one unit out a bit, rising with the code."""
    bank = sum(unit for bit, unit in enumerate(UNITS) if not (code >> bit) & 1)
    return 1 / (2 * np.pi * np.sqrt(HENRY * (FIXED + bank + varactor(volts))))


def test_search_tries_one_bit_at_a_time_from_the_top():
    print("bands 25 MHz apart from 3.0 GHz: band 8 is 3.2 GHz and kept, 9 counts 258")
    code, trials = search_trials(lambda band: 3.0e9 + band * 25e6)
    assert code == 8 and trials == [8, 12, 10, 9]
    code, trials = search_trials(lambda band: 3.4e9 - band * 25e6)
    assert code == 15 and trials == [8, 12, 14, 15]


def test_unmeasured_bands_follow_the_bank_from_the_trials_and_code_0():
    print("a tank with binary bank units, measured at the search's trials and code 0")
    middle = 0.9
    _, trials = search_trials(lambda band: tank(band, middle))
    measured = {band: tank(band, middle) for band in {0, *trials}}
    filled = fill_bands(measured)
    assert len(filled) == BANDS
    for band in range(BANDS):
        assert filled[band] == pytest.approx(tank(band, middle), rel=1e-9)

    # A step of a few MHz is twice a count, so the fill must beat it by far
    steps = np.diff([filled[band] for band in range(BANDS)])
    assert np.all(np.abs(steps) > 5e6)


@pytest.mark.parametrize("codes", [(8, 12, 10, 9), (0, 1, 2, 4), ()])
def test_bands_that_leave_a_bit_unfixed_fail(codes):
    with pytest.raises(BenchError):
        fill_bands({band: tank(band, 0.9) for band in codes})


def test_a_curve_through_seven_points_follows_the_varactor_to_the_rails():
    print("seven points from rail to rail, as the table measures them, against the tank's own curve")
    vdd = 1.8
    volts = [0.0, 0.45, 0.75, 0.9, 1.05, 1.35, 1.8]
    grid, hertz = dense_curve(volts, tank(8, volts), vdd)
    assert grid[0] == 0.0 and grid[-1] == pytest.approx(vdd)
    truth = tank(8, grid)
    window = (grid > 0.44) & (grid < 1.36)
    assert np.max(np.abs(hertz - truth)[window]) < 1e6
    assert np.max(np.abs(hertz - truth)) < 5e6

    # Kvco near mid-rail within 3%
    slope = np.gradient(hertz, grid)
    true_slope = np.gradient(truth, grid)
    near = (grid > 0.7) & (grid < 1.1)
    assert np.max(np.abs(slope[near] / true_slope[near] - 1)) < 0.03


@pytest.mark.parametrize("volts", [[0.0, 0.9, 1.8], [0.0, 0.9, 0.9, 1.35, 1.8], [1.8, 1.35, 0.9, 0.45]])
def test_a_short_or_unordered_curve_fails(volts):
    with pytest.raises(BenchError):
        dense_curve(volts, [3.2e9] * len(volts), 1.8)


def test_a_neighbour_curve_moved_in_inverse_square_matches_the_band():
    print("band 9's curve from band 8's and band 9's mid-rail value")
    grid = np.linspace(0, 1.8, 37)
    moved = shifted_curve(tank(8, grid), tank(8, 0.9), tank(9, 0.9))
    assert np.max(np.abs(moved - tank(9, grid))) < 1e3
    plain = tank(8, grid) + tank(9, 0.9) - tank(8, 0.9)
    assert np.max(np.abs(plain - tank(9, grid))) > 1e6


def test_the_table_gives_every_band_on_the_grid():
    print("one temperature: trials and code 0 at mid-rail, band 8's curve")
    vdd, middle = 1.8, 0.9
    volts = [0.0, 0.45, 0.75, 1.05, 1.35, 1.8]
    mid = {band: tank(band, middle) for band in (0, 8, 12, 10, 9)}
    curves = {8: sorted([(middle, mid[8])] + [(v, tank(8, v)) for v in volts])}
    table = table_from_measured({27.0: (mid, curves, 8)}, vdd)
    for band in (0, 3, 8, 9, 15):
        assert table.frequency(band, middle, 27.0) == pytest.approx(tank(band, middle), rel=1e-6)
        assert table.frequency(band, 1.2, 27.0) == pytest.approx(tank(band, 1.2), abs=1.5e6)
    assert table.frequency(8, 0.0, 27.0) == pytest.approx(tank(8, 0.0), abs=1e3)
    assert table.frequency(8, 1.8, 27.0) == pytest.approx(tank(8, 1.8), abs=1e3)


def test_band_points_are_read_from_the_log(tmp_path):
    log = tmp_path / "band.log"
    log.write_text("band_point = 3.19617\nband_point = 3.21\n")
    found = points_from_log(log, [(8, 0.9), (9, 0.9)])
    assert found[(8, 0.9)] == pytest.approx(3.19617e9) and found[(9, 0.9)] == pytest.approx(3.21e9)


@pytest.mark.parametrize("text", ["band_point = 3.19617\n", "band_point = 3.19617\nband_point = 3.2x\n",
                                  "band_point = 3.19617\nband_point = 0.0\n", ""])
def test_a_short_or_garbled_band_log_fails(tmp_path, text):
    log = tmp_path / "band.log"
    log.write_text(text)
    with pytest.raises(BenchError):
        points_from_log(log, [(8, 0.9), (9, 0.9)])
    with pytest.raises((BenchError, FileNotFoundError)):
        points_from_log(tmp_path / "missing.log", [(8, 0.9)])


def test_a_count_one_higher_takes_the_other_path():
    print("band 8 counts 257: kept at the limit, dropped when the counter reads one more")
    frequencies = {band: 3.0e9 + band * 25e6 for band in range(BANDS)}
    frequencies[8] = 257.5 * 12.5e6
    code, trials = search_trials(frequencies.get)
    lower, other = search_trials(frequencies.get, limit=256)
    assert code == 8 and trials[:2] == [8, 12]
    assert lower == 7 and other == [8, 4, 6, 7]


# A stand-in for the band deck: a sine whose frequency follows the band levels and vctrl
STAND_IN = """Band search stand-in
vcore vdd 0 1.8
vtune tune 0 0.9
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
bosc outp 0 v = 0.5*sin(2*3.14159265358979*(3.003e9 + 25e6*(v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3))/1.8
+ + 200e6*(v(tune) - 0.9))*time)
rout outn 0 1k
.control
set num_threads=1
{commands}
.endc
.end
"""


def run_stand_in(tmp_path, commands):
    deck = tmp_path / "search.sp"
    deck.write_text(STAND_IN.format(commands=commands))
    log = tmp_path / "search.log"
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0
    return log


def test_the_search_runs_in_ngspice_as_in_python(tmp_path):
    print("a sine at 3.003 GHz plus 25 MHz a code and 200 MHz/V: the search keeps band 8")
    vdd = 1.8
    volts = [0.0, 0.45, 0.75, 1.05, 1.35, 1.8]
    log = run_stand_in(tmp_path, search_commands(vdd, volts, full=(7,)))
    early, settled, found, code, trials = searched_from_log(log, vdd, volts, (7,))
    assert settled == pytest.approx(3.203e9, abs=2e4) and early == pytest.approx(3.203e9, abs=2e4)
    assert code == 8 and trials == [8, 12, 10, 9]
    assert found[(0, 0.9)] == pytest.approx(3.003e9, abs=2e4)
    for v in volts:
        assert found[(8, v)] == pytest.approx(3.203e9 + 200e6 * (v - 0.9), abs=2e4)
        assert found[(7, v)] == pytest.approx(3.178e9 + 200e6 * (v - 0.9), abs=2e4)


COUNTS = ["8 256", "12 264", "10 260", "9 258"]
POINTS = ["12 0.9 3.303", "10 0.9 3.253", "9 0.9 3.228", "0 0.9 3.003", "8 0.0 3.023", "8 1.8 3.383"]


def band_at_log(tmp_path, rows, counts=COUNTS):
    log = tmp_path / "band.log"
    log.write_text("band_early = 3.203\nband_settled = 3.203\n" + "".join(f"band_count = {row}\n" for row in counts)
                   + "".join(f"band_at = {row}\n" for row in rows))
    return log


def test_a_search_log_without_a_trial_or_a_curve_point_fails(tmp_path):
    volts = [0.0, 1.8]
    assert searched_from_log(band_at_log(tmp_path, POINTS), 1.8, volts, ())[3] == 8
    for rows in (POINTS[1:], POINTS[:-1], POINTS[:-2] + ["9 0.0 3.04", "9 1.8 3.4"], POINTS + ["8 0.5 3.1"],
                 POINTS + ["8.5 0.9 3.2"], POINTS[:-1] + ["8 1.8 3.x"]):
        with pytest.raises(BenchError):
            searched_from_log(band_at_log(tmp_path, rows), 1.8, volts, ())


def test_a_search_log_whose_counts_disagree_fails(tmp_path):
    print("band 9 at 3.228 GHz counts 258.24: ngspice's 257 or a trial out of order must fail")
    for counts in (COUNTS[:3] + ["9 257"], COUNTS[:3], ["8 256", "4 250", "10 260", "9 258"]):
        with pytest.raises(BenchError):
            searched_from_log(band_at_log(tmp_path, POINTS, counts), 1.8, [0.0, 1.8], ())


def test_a_count_on_a_whole_number_follows_ngspice(tmp_path):
    print("band 9 at exactly 258 counts: ngspice's 257 keeps it, and band 9's curve is then the one measured")
    rows = ["12 0.9 3.303", "10 0.9 3.253", "9 0.9 3.225", "0 0.9 3.003", "9 0.0 3.045", "9 1.8 3.405"]
    log = band_at_log(tmp_path, rows, COUNTS[:3] + ["9 257"])
    assert searched_from_log(log, 1.8, [0.0, 1.8], ())[3] == 9
