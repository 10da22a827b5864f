"""Tests of the filter sizing from the measured design points"""

import json
from pathlib import Path

import pytest

from model import loop_design
from model.openloop import Loop, crossover, phase_margin
from model.port import PortFit

CASES = Path(__file__).parent / "cases" / "loop_design"
PORT = PortFit(cp=1.5e-12, cs=0.0, rs=1.0, gain=1.0, tau=0.0)
PLAIN = {"r": 8.5e3, "c1": 60e-12, "c2": 0.7e-12, "r3": 0.0, "c3": 0.0}
BUILT = {"r": 8.3e3, "c1": 53e-12, "c2": 0.75e-12, "r3": 2.05e3, "c3": 0.11e-12}


def plain_loop(design, gain):
    return Loop(pump_gain=gain, kvco=300e6, r=design["r"], c1=design["c1"], c2=design["c2"], port=PORT)


def point_record(corner="tt", temp=27.0, gain=200e-6, scale=1.0, kvco=300e6):
    """A design-point file as the port_design bench writes it, with the filter at scale times BUILT."""
    port = {"cp": 1.5e-12, "cs": 0.4e-12, "rs": 20e3, "gain": 0.99, "tau": 1.2e-9}
    return {"header": {"bench": "port_design", "corner": corner, "commit": "known answer"},
            "corner": corner, "temp_c": temp, "pump_gain_a": gain, "pfd_delay_s": 275e-12,
            "filter": {name: value * scale for name, value in BUILT.items()}, "band": 8,
            "points": [{"name": "lock", "vctrl": 0.92, "kvco": kvco, "port": port}]}


def write_records(folder, records):
    paths = []
    for index, record in enumerate(records):
        path = folder / f"points_{index}.json"
        path.write_text(json.dumps(record))
        paths.append(path)
    return paths


@pytest.mark.parametrize("ratio", [1.85, 0.8])
def test_rescaled_filter_keeps_the_loop_for_a_scaled_gain(ratio):
    print(f"rescaling the filter for {ratio} times the gain")
    design = loop_design.rescaled(PLAIN, ratio, 1.5e-12)
    before, after = plain_loop(PLAIN, 200e-6), plain_loop(design, ratio * 200e-6)
    assert design["r"] == pytest.approx(8.5e3 / ratio) and design["c1"] == pytest.approx(60e-12 * ratio)
    assert crossover(after) == pytest.approx(crossover(before), rel=1e-6)
    assert phase_margin(after) == pytest.approx(phase_margin(before), abs=1e-4)
    assert crossover(plain_loop(PLAIN, ratio * 200e-6)) != pytest.approx(crossover(before), rel=0.05)


def test_rescale_without_room_for_c2_fails():
    with pytest.raises(ValueError):
        loop_design.rescaled(PLAIN, 0.5, 1.5e-12)
    with pytest.raises(ValueError):
        loop_design.rescaled(PLAIN, -1.0, 1.5e-12)


def test_each_file_scales_the_filter_by_its_own_measured_values(tmp_path):
    print("a corner whose filter reads 1.2 times the tt file's: the design is scaled by 1.2")
    paths = write_records(tmp_path, [point_record(), point_record("ss", 125.0, 180e-6, 1.2)])
    records = loop_design.load_points(paths)
    slow = next(record for record in records if record["corner"] == "ss")
    assert slow["scale"]["r"] == pytest.approx(1.2) and slow["scale"]["c1"] == pytest.approx(1.2)
    _, _, kvco, fit = slow["points"][0]
    loop = loop_design.loop_at(slow, kvco, fit, PLAIN)
    assert loop.r == pytest.approx(1.2 * PLAIN["r"]) and loop.c1 == pytest.approx(1.2 * PLAIN["c1"])
    assert loop.pump_gain == pytest.approx(180e-6) and loop.delay == pytest.approx(275e-12)
    assert loop.kvco == pytest.approx(300e6) and loop.port.cs == pytest.approx(0.4e-12)


def test_gain_ratio_against_the_current_that_follows_the_resistor(tmp_path):
    print("gains 1.8 times the current at each corner, whose resistor reads 1.0, 1.129 and 0.86")
    scales = {"tt": 1.0, "ss": 1.129, "ff": 0.86}
    records = [point_record(corner, 27.0, 1.8 * loop_design.ICP / scale, scale) for corner, scale in scales.items()]
    loaded = loop_design.load_points(write_records(tmp_path, records))
    assert loop_design.gain_ratio(loaded) == pytest.approx(1.8, rel=1e-9)
    records[1]["pump_gain_a"] *= 8
    loaded = loop_design.load_points(write_records(tmp_path, records))
    assert loop_design.gain_ratio(loaded) == pytest.approx(3.6, rel=1e-9)


def test_a_higher_measured_gain_widens_the_loop(tmp_path):
    low = loop_design.load_points(write_records(tmp_path, [point_record(gain=200e-6)]))
    high = loop_design.load_points(write_records(tmp_path, [point_record(gain=400e-6)]))
    _, low_fc, _ = loop_design.evaluate(loop_design.FILTER, low)
    _, high_fc, _ = loop_design.evaluate(loop_design.FILTER, high)
    assert 1.5 < high_fc / low_fc < 2.5


@pytest.mark.parametrize("change", ["no_reference", "twice", "garbled", "negative_gain", "no_points", "missing"])
def test_missing_or_garbled_design_points_fail(tmp_path, change):
    records = [point_record(), point_record("ss", 125.0)]
    if change == "no_reference":
        records = records[1:]
    elif change == "twice":
        records[1] = point_record()
    elif change == "garbled":
        del records[1]["filter"]["c1"]
    elif change == "negative_gain":
        records[1]["pump_gain_a"] = -200e-6
    elif change == "no_points":
        records[1]["points"] = []
    paths = write_records(tmp_path, records)
    if change == "missing":
        paths.append(tmp_path / "missing.json")
    with pytest.raises(loop_design.DesignError):
        loop_design.load_points(paths)
    with pytest.raises(loop_design.DesignError):
        loop_design.load_points([])


def test_the_built_filter_holds_the_margin_at_the_measured_design_points():
    print("design points of port_design runs at tt, ss at 125 C and ff at -40 C, kept as case files")
    records = loop_design.load_points(sorted(CASES.glob("*.json")))
    assert {(record["corner"], record["temp"]) for record in records} == {("tt", 27.0), ("ss", 125.0), ("ff", -40.0)}
    assert all(record["header"]["bench"] == "port_design" for record in records)
    margin, low, high = loop_design.evaluate(loop_design.FILTER, records)
    assert margin > 50 and 1.5e6 < low < high < 3e6

    # A gain 1.8 times the measured one, as the pump's changeover once gave, breaks the loop
    for record in records:
        record["gain"] *= 1.8
    margin, low, high = loop_design.evaluate(loop_design.FILTER, records)
    assert margin < 50 and high > 3e6
