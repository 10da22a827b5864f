"""Tests of the control-port fit."""

import numpy as np
import pytest

from gopril.run import BenchError
from model import port
from model.port import PortFit

FREQUENCY = np.geomspace(1e5, 1e8, 61)
KNOWN = PortFit(cp=1.3e-12, cs=0.6e-12, rs=10e3, gain=0.99, tau=1.5e-9)


def sample(fit):
    s = 2j * np.pi * FREQUENCY
    return fit.admittance(s), fit.transfer(s)


def slice_transfer(c_var, c_couple=0.77e-12, r_feed=4e3):
    """A slice's plate held by its feed: (1 + s R Cm) / (1 + s R (Cm + Cv))."""
    s = 2j * np.pi * FREQUENCY
    return (1 + s * r_feed * c_couple) / (1 + s * r_feed * (c_couple + c_var))


def test_fit_returns_the_known_port():
    print("fitting a port with a known answer")
    admittance, transfer = sample(KNOWN)
    fit = port.fit_port(FREQUENCY, admittance, transfer)
    for name in ("cp", "cs", "rs", "gain", "tau"):
        assert getattr(fit, name) == pytest.approx(getattr(KNOWN, name), rel=1e-5), name


def test_fit_tells_the_parallel_and_series_capacitors_apart():
    swapped = PortFit(cp=0.6e-12, cs=1.3e-12, rs=10e3, gain=0.99, tau=1.5e-9)
    fit = port.fit_port(FREQUENCY, *sample(swapped))
    assert fit.cp == pytest.approx(0.6e-12, rel=1e-5)
    assert fit.cs == pytest.approx(1.3e-12, rel=1e-5)


def test_fit_catches_twice_the_lag():
    slow = PortFit(cp=1.3e-12, cs=0.6e-12, rs=10e3, gain=0.99, tau=3e-9)
    fit = port.fit_port(FREQUENCY, *sample(slow))
    assert fit.tau == pytest.approx(3e-9, rel=1e-5)


def test_fit_refuses_garbled_input():
    admittance, transfer = sample(KNOWN)
    with pytest.raises(ValueError):
        port.fit_port(FREQUENCY[:-1], admittance, transfer)
    broken = admittance.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        port.fit_port(FREQUENCY, broken, transfer)
    with pytest.raises(ValueError):
        port.fit_port(FREQUENCY[::-1], admittance, transfer)


def test_series_share_is_the_slice_over_its_coupling_capacitor():
    share = port.series_capacitance_share(FREQUENCY, slice_transfer(0.4e-12))
    assert share == pytest.approx(0.4 / (0.4 + 0.77), rel=1e-9)


def test_weights_follow_the_slice_that_moves_in_either_order():
    still, moving = 0.3e-12, (0.3e-12, 0.5e-12)
    below = [slice_transfer(moving[0]), slice_transfer(still), slice_transfer(still)]
    above = [slice_transfer(moving[1]), slice_transfer(still), slice_transfer(still)]
    centre = [slice_transfer(0.4e-12), slice_transfer(still), slice_transfer(still)]
    transfer, weights = port.weighted_transfer(FREQUENCY, below, centre, above)
    np.testing.assert_allclose(weights, [1, 0, 0], atol=1e-9)
    np.testing.assert_allclose(transfer, centre[0], rtol=1e-9)
    transfer, weights = port.weighted_transfer(FREQUENCY, above[::-1], centre[::-1], below[::-1])
    np.testing.assert_allclose(weights, [0, 0, 1], atol=1e-9)


def test_no_moving_slice_fails():
    flat = [slice_transfer(0.3e-12)] * 3
    with pytest.raises(BenchError):
        port.weighted_transfer(FREQUENCY, flat, flat, flat)


def write_point(path, admittance, transfers):
    columns = [FREQUENCY, admittance.real, admittance.imag]
    for transfer in transfers:
        columns += [transfer.real, transfer.imag]
    header = "frequency yre yim h1re h1im h2re h2im h3re h3im"
    np.savetxt(path, np.column_stack(columns), header=header, comments=" ")


def test_read_point_round_trip(tmp_path):
    admittance, _ = sample(KNOWN)
    transfers = [slice_transfer(c) for c in (0.2e-12, 0.4e-12, 0.6e-12)]
    write_point(tmp_path / "port_1.txt", admittance, transfers)
    frequency, read_admittance, read_transfers = port.read_point(tmp_path / "port_1.txt")
    np.testing.assert_allclose(frequency, FREQUENCY, rtol=1e-9)
    np.testing.assert_allclose(read_admittance, admittance, rtol=1e-9)
    np.testing.assert_allclose(read_transfers[2], transfers[2], rtol=1e-9)


def test_read_point_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(BenchError):
        port.read_point(tmp_path / "port_0.txt")
    (tmp_path / "port_0.txt").write_text(" frequency yre\n 1e5 oops\n")
    with pytest.raises(BenchError):
        port.read_point(tmp_path / "port_0.txt")


def test_read_tuning_fails_without_points(tmp_path):
    log = tmp_path / "tuning.log"
    log.write_text("tuning_point 0.9000 3.2e9\ntuning_point 1.0000 3.22e9\n")
    volts, hertz = port.read_tuning(log)
    np.testing.assert_allclose(volts, [0.9, 1.0])
    np.testing.assert_allclose(hertz, [3.2e9, 3.22e9])
    log.write_text("nothing here\n")
    with pytest.raises(BenchError):
        port.read_tuning(log)


def test_band_levels_refuse_a_wide_code():
    assert port.band_levels(7, 1.8) == {"B0": 1.8, "B1": 1.8, "B2": 1.8, "B3": 0.0}
    with pytest.raises(ValueError):
        port.band_levels(16, 1.8)
