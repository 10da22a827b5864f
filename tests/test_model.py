"""Tests of the model's plant, sequence and block measurements."""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gopril.run import BenchError
from model import sequence
from model.parameters import BANDS, TEMPS, BandTable, ParameterError, Parameters, table_from_points
from model.plant import Controls, Plant, lock_voltage, locked_plant
from model.port import PortFit
from model.step import step_errors
from model.tables import drift_from_log, filter_from_log, one_value, pump_from_log, read_values, search_code

CASES = Path(__file__).parent / "cases" / "model"
NS = 1e-9
PS = 1e-12


def linear_table(f_mid=3.2e9, kvco=200e6, step=25e6, drift=0.0, middle=0.9):
    """Every band a straight line of slope kvco, bands step apart, band 8 at f_mid at 27 C."""
    points = {}
    for band in range(BANDS):
        for temp in TEMPS:
            centre = f_mid + (band - 8) * step + drift * (temp - 27.0)
            points[(band, temp)] = [(v, centre + kvco * (v - middle)) for v in (-1.0, middle, 3.0)]
    return table_from_points(points)


def linear_parameters(r=3.2e3, c1=80e-12, icp=200e-6, kvco=200e6):
    """A loop that is second order within a fraction of a percent: tiny C2, C3 and port, and the
    pump's currents without the detector's charge curve."""
    return replace(Parameters.typical(), band_table=linear_table(kvco=kvco), pump_v=(-5.0, 5.0),
                   pump_up=(icp, icp), pump_dn=(icp, icp), compliance=(-5.0, 5.0), r=r, c1=c1, c2=1e-16,
                   r3=1.0, c3=1e-17, port=PortFit(cp=0.0, cs=0.0, rs=0.0, gain=1.0, tau=0.0),
                   pfd_offset_s=0.0, charge_curve=()).check()


# Band table
def test_band_table_interpolates_in_vctrl_and_temperature():
    table = linear_table(drift=-0.25e6)
    print("band 8 at 0.9 V and -6.5 C, halfway from -40 to 27 C")
    assert table.frequency(8, 0.9, 27.0) == pytest.approx(3.2e9)
    assert table.frequency(8, 1.0, 27.0) == pytest.approx(3.22e9)
    assert table.frequency(8, 0.9, -6.5) == pytest.approx(3.2e9 + 0.25e6 * 33.5)
    assert table.frequency(9, 0.9, 125.0) == pytest.approx(3.225e9 - 0.25e6 * 98)


def test_a_single_point_takes_the_shape_of_its_neighbour():
    points = {(band, temp): [(0.9, 3.0e9 + band * 25e6)] for band in range(BANDS) for temp in TEMPS}
    points[(8, 27.0)] = [(0.45, 3.1e9), (0.9, 3.2e9), (1.35, 3.26e9)]
    points[(8, -40.0)] = [(0.45, 3.1e9), (0.9, 3.2e9), (1.35, 3.26e9)]
    points[(8, 125.0)] = [(0.45, 3.1e9), (0.9, 3.2e9), (1.35, 3.26e9)]
    table = table_from_points(points)
    assert table.frequency(9, 0.9, 27.0) == pytest.approx(3.225e9)
    assert table.frequency(9, 1.35, 27.0) == pytest.approx(3.225e9 + 60e6)
    assert table.frequency(7, 0.45, 27.0) == pytest.approx(3.175e9 - 100e6)


def test_a_missing_band_or_a_bad_frequency_fails():
    points = {(band, temp): [(0.9, 3.2e9)] for band in range(BANDS) for temp in TEMPS}
    del points[(5, 125.0)]
    with pytest.raises(ParameterError, match="band 5"):
        table_from_points(points)
    points[(5, 125.0)] = [(0.9, float("nan"))]
    with pytest.raises(ParameterError, match="bad value"):
        table_from_points(points)


def test_parameters_without_pump_currents_fail():
    with pytest.raises(ParameterError, match="pump"):
        replace(Parameters.typical(), pump_v=(), pump_up=(), pump_dn=()).check()


# Plant
@pytest.mark.parametrize("band, volts", [(3, 0.5), (8, 0.9), (12, 1.3)])
def test_fb_counts_follow_the_band_table(band, volts):
    parameters = Parameters.typical()
    plant = locked_plant(parameters, band, 27.0, volts)
    controls = Controls(band=band, osc_on=True, dividers_on=True, pump_on=False, preset=False)
    count = sum(len(plant.cycle(controls).fb_edges) for _ in range(256))
    expected = parameters.frequency(band, volts, 27.0) / 32 * 256 / 100e6
    print(f"band {band} at {volts} V: {count} edges, {expected:.2f} expected")
    assert abs(count - expected) <= 1


def test_fb_starts_at_the_restart_phase_after_the_oscillator():
    parameters = replace(Parameters.typical(), restart_phase_s=6.2 * NS, osc_start_s=25 * NS)
    plant = Plant(parameters)
    edges = []
    for cycle in range(8):
        out = plant.cycle(Controls(band=8, osc_on=True, dividers_on=True, pump_on=False, preset=True))
        edges += [cycle * 10 * NS + edge for edge in out.fb_edges]
    assert edges[0] == pytest.approx(31.2 * NS, abs=1 * PS)
    assert np.diff(edges) == pytest.approx(32 / parameters.frequency(8, 0.9, 27.0), rel=1e-6)


def test_a_held_up_pulse_stops_at_the_rail_and_preset_brings_vctrl_back():
    parameters = Parameters.typical()
    plant = locked_plant(parameters, 8, 27.0, 0.9)
    pumping = Controls(band=8, osc_on=False, dividers_on=True, pump_on=True, preset=False)
    outputs = [plant.cycle(pumping) for _ in range(400)]
    print(f"vctrl after 400 cycles of up: {outputs[-1].vctrl:.3f} V")
    assert outputs[-1].out_of_window and outputs[-1].pwin
    assert 1.6 < outputs[-1].vctrl <= parameters.vdd + 1e-9
    assert math.isnan(outputs[-1].error_s)
    held = plant.cycle(Controls(band=8, osc_on=True, dividers_on=False, pump_on=False, preset=True))
    assert held.vctrl == pytest.approx(parameters.preset_v)
    assert not held.out_of_window


def test_the_detector_is_cleared_while_the_dividers_are_held():
    parameters = Parameters.typical()
    plant = locked_plant(parameters, 8, 27.0, 0.9)
    held = Controls(band=8, osc_on=True, dividers_on=False, pump_on=True, preset=False)
    outputs = [plant.cycle(held) for _ in range(50)]
    print(f"vctrl after 50 cycles with the dividers held: {outputs[-1].vctrl:.6f} V")
    assert outputs[-1].vctrl == pytest.approx(0.9, abs=1e-6)
    assert not plant.up and not plant.dn


@pytest.mark.parametrize("latency_ns", [10.3, 9.8])
def test_the_first_comparison_after_a_wake_is_fb_against_the_next_reference_edge(latency_ns):
    parameters = replace(Parameters.typical(), restart_phase_s=latency_ns * NS)
    loop = sequence.Loop(parameters, 27.0)
    loop.band, loop.band_valid, loop.bias_ready = 8, True, True
    loop.standby(4)
    loop.wake()
    out = loop.step(True, True, True, False)
    print(f"first error after a wake with {latency_ns} ns of latency: {out.error_s / PS:.1f} ps")
    assert out.error_s == pytest.approx((10.0 - latency_ns) * NS, abs=20 * PS)


def test_a_linear_loop_follows_the_second_order_step_response():
    parameters = linear_parameters()
    r, c1, gain = parameters.r, parameters.c1, 200e-6 * 200e6 / 32
    natural = math.sqrt(gain / c1)
    damping = gain * r / (2 * natural)
    damped = natural * math.sqrt(1 - damping ** 2)
    errors, undershoot = step_errors(parameters, step_s=0.5 * NS, cycles=300, band=8)
    t = np.arange(300) * 10 * NS
    closed = 0.5 * NS * np.exp(-damping * natural * t) * (np.cos(damped * t)
                                                         - damping * natural / damped * np.sin(damped * t))
    worst = np.max(np.abs(np.array(errors) - closed))
    print(f"damping {damping:.3f}, worst difference {worst / PS:.1f} ps, undershoot {undershoot / PS:.1f} ps")
    assert worst < 0.04 * 0.5 * NS
    assert undershoot == pytest.approx(closed.min(), rel=0.1)


def test_the_step_starts_with_fb_ahead_and_is_corrected_downwards():
    errors, undershoot = step_errors(Parameters.typical(), cycles=120)
    assert errors[0] == pytest.approx(0.5 * NS, abs=0.1 * PS)
    assert errors[5] < errors[0]
    assert -0.5 * NS < undershoot < 0
    assert abs(errors[-1]) < 20 * PS


@pytest.mark.parametrize("offset", [2e6, -1e6])
def test_a_start_off_lock_drifts_fb_by_the_offset(offset):
    print(f"step of zero from a start {offset / 1e6:+.0f} MHz off lock")
    parameters = linear_parameters()
    errors, _ = step_errors(parameters, step_s=0.0, cycles=3, band=8, offset_hz=offset)
    # fb gains offset / fref of a tank cycle each reference cycle before the pump answers
    drift = offset / 3.2e9 * 10 * NS
    assert errors[1] - errors[0] == pytest.approx(drift, rel=0.1)
    centred, _ = step_errors(parameters, step_s=0.0, cycles=3, band=8)
    assert max(abs(error) for error in centred) < 0.01 * PS


def test_lock_voltage_meets_the_target():
    parameters = Parameters.typical()
    volts = lock_voltage(parameters, 8, 27.0)
    assert parameters.frequency(8, volts, 27.0) == pytest.approx(3.2e9, abs=1e3)


# Sequence
def test_cold_start_locks_within_the_limit():
    loop, seconds = sequence.cold_start(Parameters.typical(), 27.0)
    print(f"band {loop.band:04b}, counts {loop.counts}, {seconds * 1e6:.2f} us")
    assert not loop.cal_fail and loop.band_valid
    assert abs(loop.counts[loop.band] - 256) <= 1
    assert 10.56e-6 < seconds < 20e-6


def test_a_band_table_slow_everywhere_ends_in_cal_fail():
    loop, seconds = sequence.cold_start(Parameters.slow_everywhere(), 27.0, limit_cycles=1000)
    print(f"counts {loop.counts}")
    assert loop.cal_fail and not loop.band_valid
    assert loop.band == 0b1111
    assert not any(loop.trace.lock)
    assert seconds == math.inf


def test_search_keeps_a_bit_at_257_and_drops_it_at_258():
    rail = {code: 3.0e9 if code < 8 else 3.5e9 for code in range(BANDS)}
    rail[8] = 257.5 * 12.5e6
    assert search_code(rail) == 8
    rail[8] = 258.2 * 12.5e6
    assert search_code(rail) == 7


def test_wake_relocks_and_is_slower_from_a_worse_phase():
    parameters = Parameters.typical()
    _, near = sequence.wake(parameters, 8, 27.0, 9.9 * NS)
    _, far = sequence.wake(parameters, 8, 27.0, 5.1 * NS)
    print(f"wake {near * 1e6:.2f} us from 9.9 ns, {far * 1e6:.2f} us from 5.1 ns")
    assert 0 < near < far < 3e-6
    worst = max(result["seconds"] for result in [{"seconds": near}, {"seconds": far}])
    assert worst == max(result["seconds"] for result in [{"seconds": far}, {"seconds": near}]) == far


def test_a_drift_beyond_the_reach_reports_a_drop():
    # 165 C over 20000 cycles, so that the test runs in seconds
    rate = 165 / 20000 / 10e-9
    steady = replace(Parameters.typical(), band_table=linear_table(kvco=200e6, drift=-0.25e6))
    result = sequence.ramp(steady, -40.0, 125.0, rate)
    print(f"41 MHz of drift: {result}")
    assert result["drops"] == 0 and result["band_changes"] == 0
    drifting = replace(Parameters.typical(), band_table=linear_table(kvco=200e6, drift=-1.0e6))
    result = sequence.ramp(drifting, -40.0, 125.0, rate)
    print(f"165 MHz of drift: {result}")
    assert result["drops"] >= 1


@pytest.mark.parametrize("drift", [-0.25e6, -1.0e6])
def test_a_staircase_ramp_gives_the_figures_of_every_cycle(drift):
    # 165 C over 60000 cycles, so that the stairs skip most cycles and every cycle still runs in seconds
    rate = 165 / 60000 / 10e-9
    parameters = replace(Parameters.typical(), band_table=linear_table(kvco=200e6, drift=drift))
    every = sequence.ramp(parameters, -40.0, 125.0, rate, stair_c=0)
    stairs = sequence.ramp(parameters, -40.0, 125.0, rate, stair_c=1.0, settle=100)
    print(f"{drift / 1e6:+.2f} MHz/C, every cycle: {every}")
    print(f"{drift / 1e6:+.2f} MHz/C, stairs: {stairs}")
    assert every["cycles_run"] == 60000 and stairs["cycles_run"] < 60000 / 2
    for name in ("band_changes", "lol", "band"):
        assert stairs[name] == every[name], name
    assert (stairs["drops"] >= 1) == (every["drops"] >= 1) == (drift < -0.5e6)

    # The relock after a band change takes its own path, which can leave the window once more or not,
    # so only a steady ramp compares the counts and vctrl
    if every["drops"] == 0:
        assert stairs["drops"] == stairs["window_exits"] == every["window_exits"] == 0
        assert stairs["vctrl_low"] == pytest.approx(every["vctrl_low"], abs=1e-3)
        assert stairs["vctrl_high"] == pytest.approx(every["vctrl_high"], abs=1e-3)


@pytest.mark.parametrize("search_on_lol", [False, True])
def test_lock_returns_after_lol_while_lol_stays_set(search_on_lol):
    loop = sequence.Loop(Parameters.typical(), 27.0, search_on_lol=search_on_lol, record=False)
    loop.cold_start()
    assert loop.track(2000) is not None
    band = loop.band
    loop.loss_of_lock()
    assert not loop.lock and loop.lol
    assert loop.track(2000) is not None
    print(f"search on lol {search_on_lol}: band {band:04b} then {loop.band:04b}, lol {loop.lol}")
    assert loop.lock and loop.lol and loop.lol_events == 1 and loop.band == band


@pytest.mark.parametrize("start, stop", [(-40.0, 125.0), (125.0, -40.0)])
def test_a_ramp_moves_the_temperature_a_step_a_cycle_and_stops_at_its_end(start, stop):
    plant = Plant(Parameters.typical(), temp_c=start)
    cycles = plant.ramp(stop, 10e3)
    print(f"{start:g} to {stop:g} C: {cycles} cycles")
    assert cycles == 1_650_000
    controls = Controls(band=8, osc_on=False, dividers_on=False, pump_on=False, preset=True)
    plant.cycle(controls)
    assert plant.temp_c == pytest.approx(start + math.copysign(1e-4, stop - start), abs=1e-9)
    plant.skip(cycles // 2 - 1)
    assert plant.temp_c == pytest.approx((start + stop) / 2, abs=1e-9)
    assert plant.time == pytest.approx(cycles // 2 * 10 * NS)
    plant.skip(cycles)
    plant.cycle(controls)
    assert plant.temp_c == stop


def test_a_bad_ramp_or_skip_fails():
    plant = Plant(Parameters.typical())
    with pytest.raises(ParameterError):
        plant.ramp(125.0, 0.0)
    with pytest.raises(ParameterError):
        plant.ramp(125.0, -10e3)
    with pytest.raises(ParameterError):
        plant.skip(-1)


@pytest.mark.parametrize("drift", [-1.0e6, 0.5e6])
def test_the_band_table_follows_the_ramp(drift):
    # 10 C at 10 C/ms is 100000 cycles, so fb's frequency moves by 10 times the drift
    parameters = replace(Parameters.typical(), band_table=linear_table(kvco=200e6, drift=drift))
    plant = locked_plant(parameters, 8, 27.0, 0.9)
    controls = Controls(band=8, osc_on=True, dividers_on=True, pump_on=False, preset=False)
    plant.ramp(37.0, 10e3)
    plant.skip(99_999)
    plant.cycle(controls)
    assert plant.temp_c == 37.0
    moved = plant.last_frequency - 3.2e9
    print(f"{drift / 1e6:+.1f} MHz/C over 10 C: {moved / 1e6:+.3f} MHz")
    assert moved == pytest.approx(10 * drift, rel=1e-3)


def test_a_staircase_skips_only_stairs_that_start_locked():
    assert list(sequence.staircase(10, 4, 1, lambda: True)) == [(3, 1), (3, 1), (1, 1)]
    assert list(sequence.staircase(10, 4, 1, lambda: False)) == [(0, 4), (0, 4), (0, 2)]
    assert list(sequence.staircase(10, 0, 1, lambda: True)) == [(0, 10)]
    answers = iter([True, False, True])
    assert list(sequence.staircase(12, 4, 2, lambda: next(answers))) == [(2, 2), (0, 4), (2, 2)]
    assert sequence.stair_cycles(1_650_000, -165.0, 2.5) == 25_000
    assert sequence.stair_cycles(1_650_000, 165.0, 0.0) == 0


def test_a_ramp_from_a_given_band_keeps_it():
    rate = 165 / 20000 / 10e-9
    parameters = replace(Parameters.typical(), band_table=linear_table(kvco=200e6, drift=-0.25e6))
    searched = sequence.ramp(parameters, -40.0, 125.0, rate)
    given = sequence.ramp(parameters, -40.0, 125.0, rate, band=searched["band"] - 1)
    print(f"searched: {searched}")
    print(f"given: {given}")
    assert given["band"] == searched["band"] - 1 and given["band_changes"] == 0
    assert given["vctrl_end"] > searched["vctrl_end"] + 0.05
    assert given["temp_c"] == searched["temp_c"] == 125.0


def test_the_first_drop_comes_where_the_lock_point_leaves_the_window():
    # The straight bands put the lock point at the window's top where the drift has used up
    # kvco times the distance from the lock point at -40 C
    rate = 165 / 20000 / 10e-9
    parameters = replace(Parameters.typical(), band_table=linear_table(kvco=200e6, drift=-1.0e6))
    result = sequence.ramp(parameters, -40.0, 125.0, rate)
    band = result["band"]
    start = 0.9 + (3.2e9 - (3.2e9 + (band - 8) * 25e6 - 1.0e6 * (-40.0 - 27.0))) / 200e6
    expected = -40.0 + (parameters.window[1] - start) * 200e6 / 1.0e6
    print(f"band {band}, lock point {start:.4f} V at -40 C, first drop at {result['first_drop_c']} C, "
          f"expected {expected:.2f} C")
    assert result["first_drop_c"] == pytest.approx(expected, abs=2.0)
    steady = replace(Parameters.typical(), band_table=linear_table(kvco=200e6, drift=-0.25e6))
    assert sequence.ramp(steady, -40.0, 125.0, rate)["first_drop_c"] is None


# Measurement logs
def test_filter_values_are_read_from_the_log():
    values = filter_from_log(CASES / "filter_good.log", 1e5)
    assert values["r"] == pytest.approx(10e3, rel=1e-5)
    assert values["r3"] == pytest.approx(3e3, rel=1e-5)
    assert values["c1"] == pytest.approx(34e-12, rel=1e-5)
    assert values["c2"] == pytest.approx(0.9e-12, rel=1e-5)
    assert values["c3"] == pytest.approx(0.5e-12, rel=1e-5)


@pytest.mark.parametrize("name", ["filter_garbled.log", "filter_missing.log", "no_such_file.log"])
def test_a_garbled_or_missing_filter_log_fails(name):
    with pytest.raises((BenchError, FileNotFoundError)):
        filter_from_log(CASES / name, 1e5)


def test_band_drift_is_read_from_the_log(tmp_path):
    print("band 8 counted at 3.19617 GHz early and 3.19434 GHz settled")
    log = tmp_path / "drift.log"
    log.write_text("Circuit: Gopril model band table\nband_early = 3.19617\nband_settled = 3.19434\n")
    early, settled = drift_from_log(log)
    assert settled - early == pytest.approx(-1.83e6, abs=1e3)


@pytest.mark.parametrize("text", ["band_early = 3.19617\n", "band_early = 3.19617\nband_settled = 3.1x\n",
                                  "band_early = 3.19617\nband_settled = 0.0\n",
                                  "band_early = 3.19617\nband_settled = 3.19\nband_settled = 3.19\n"])
def test_a_garbled_or_missing_band_drift_fails(tmp_path, text):
    log = tmp_path / "drift.log"
    log.write_text(text)
    with pytest.raises(BenchError):
        drift_from_log(log)


def test_pump_currents_are_read_from_the_log():
    volts, up, down = pump_from_log(CASES / "pump_good.log", 1.8, 0.45)
    assert volts == pytest.approx((0, 0.45, 0.9, 1.35, 1.8))
    assert up[2] == pytest.approx(200e-6) and down[2] == pytest.approx(210e-6)


@pytest.mark.parametrize("name", ["pump_reversed.log", "pump_short.log", "pump_early.log"])
def test_a_reversed_or_short_pump_log_fails(name):
    with pytest.raises(BenchError):
        pump_from_log(CASES / name, 1.8, 0.45)


def test_a_value_given_twice_fails(tmp_path):
    log = tmp_path / "twice.log"
    log.write_text("start_ns = 20.1\nstart_ns = 20.2\n")
    with pytest.raises(BenchError, match="one value"):
        one_value(log, "start_ns")
    assert read_values(log, "start_ns") == [[20.1], [20.2]]


def test_a_table_of_one_temperature_holds_at_every_temperature():
    print("one-temperature band table in the plant")
    base = Parameters.typical()
    curves = {key: value for key, value in base.band_table.curves.items() if key[1] == 27.0}
    single = replace(base, band_table=BandTable(curves, (27.0,)))
    plant = Plant(single, temp_c=27.0)
    assert single.frequency(8, 0.9, 125.0) == pytest.approx(base.frequency(8, 0.9, 27.0))
    assert plant.frequency(8, 0.9) == pytest.approx(base.frequency(8, 0.9, 27.0))
    plant.temp_c = -40.0
    assert plant.frequency(8, 0.9) == pytest.approx(base.frequency(8, 0.9, 27.0))


def test_a_count_at_the_limit_gives_two_searchable_bands():
    # Band 8 counts 257.5 at mid-rail: kept when the counter reads 257, dropped when it reads 258
    def parameters_with(band_8):
        frequencies = {band: 3.0e9 + band * 25e6 for band in range(BANDS)}
        frequencies[8] = band_8
        points = {(band, temp): [(0.0, hertz), (1.8, hertz)] for band, hertz in frequencies.items() for temp in TEMPS}
        return replace(Parameters.typical(), band_table=table_from_points(points))

    both = sequence.searchable_bands(parameters_with(257.5 * 12.5e6), 27.0)
    one = sequence.searchable_bands(parameters_with(256.5 * 12.5e6), 27.0)
    print(f"band 8 at 257.5 counts: {both}; at 256.5 counts: {one}")
    assert both == [7, 8]
    assert one == [8]
