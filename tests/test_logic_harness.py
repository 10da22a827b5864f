"""Tests of the logic bench's trace helpers."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from harness import Harness, Sample, settled_error  # noqa: E402


def trace_of(**columns):
    """A harness holding a trace built from columns of equal length."""
    length = len(next(iter(columns.values())))
    defaults = dict(en_bias=1, en_osc=1, en_div=1, en_cp=1, preset=0, band=6, lock=0, lol=0, cal_fail=0,
                    band_valid=1, standby=0, count=-1, error_s=0.0, pwin=False, vctrl=0.9)
    harness = object.__new__(Harness)
    harness.trace = [Sample(cycle=k, **{**defaults, **{name: values[k] for name, values in columns.items()}})
                     for k in range(length)]
    return harness


def test_rises():
    harness = trace_of(lock=[0, 1, 1, 0, 1])
    assert harness.rises("lock") == [1, 4]
    assert harness.rises("lock", since=2) == [4]


def test_run_before():
    harness = trace_of(pwin=[True, False, False, False, True])
    assert harness.run_before(4, False) == 3
    assert harness.run_before(5, True) == 1
    assert harness.run_before(1, False) == 0


def test_bands():
    harness = trace_of(band=[8, 8, 12, 12, 10])
    assert harness.bands(0) == [(0, 8), (2, 12), (4, 10)]
    assert harness.bands(3, 5) == [(3, 12), (4, 10)]


def test_settled_error_takes_the_worst_and_nan_with_the_pump_off():
    harness = trace_of(error_s=[1e-12, -7e-12, 3e-12])
    assert settled_error(harness, 3) == 7e-12
    harness = trace_of(error_s=[1e-12, math.nan, 3e-12])
    assert math.isnan(settled_error(harness, 3))
