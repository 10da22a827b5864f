"""Tests of the crossing runs' table."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "crossings"


def load():
    spec = importlib.util.spec_from_file_location("crossings_table", ROOT / "scripts" / "crossings_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_rows_keep_their_verdict_figure_and_temperature():
    print("reading two crossing logs")
    rows, benches = load().read(CASES)
    assert benches["pump_offset"] == "pump" and benches["pwin_low"] == "pfd"
    assert rows["pump_offset"]["ss_cold"][:2] == ("missed", "35.771 ps")
    assert rows["spur"]["ss_cold"][:3] == ("met", "-78.23 dBc", "at most -40")
    assert rows["spur_mismatch"]["ss_cold"][0] == "not measured"
    assert "temp=125" in rows["pwin_high"]["ff_hot_low"][3]


def test_table_marks_misses_and_corners_not_run(tmp_path):
    module = load()
    output = tmp_path / "crossings.rst"
    module.main.__globals__["sys"].argv = ["crossings_table.py", str(CASES), str(output)]
    module.main()
    text = output.read_text()
    assert "35.771 ps, missed" in text
    assert "238.195 ps at 125 C" in text
    assert "not measured, 1 of 8 runs gave no value" in text
    assert "not run" in text


def test_a_log_without_rows_fails(tmp_path):
    (tmp_path / "vco.ss_cold.log").write_text("vco ss_cold: ngspice failed\n")
    with pytest.raises(SystemExit):
        load().read(tmp_path)
    with pytest.raises(SystemExit):
        load().read(tmp_path / "empty")
