"""Tests of the phase noise and jitter estimate."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from gopril import raw
from model import noise

PS = 1e-12
NS = 1e-9
FOSC = 3.2e9
AMPLITUDE = 1.2
KICK = 10e-15


def kicked_sine(gamma, charge_scale=1.0, step_scale=1.0, count=30):
    """A sine oscillator kicked by triangles of charge KICK, with the phase steps that gamma gives."""
    period = 1 / FOSC
    q_max = noise.tank_charge(FOSC, AMPLITUDE)
    times = noise.kick_times(5 * NS, period, count)
    t = np.arange(0, times[-1] + 12 * period, 0.5 * PS)

    # Build the kick current
    current = np.zeros_like(t)
    width = 10 * PS
    peak = 2 * KICK * charge_scale / width
    for start in times:
        current += peak * np.clip(1 - np.abs(t - start - width / 2) / (width / 2), 0, None)

    # Step the phase at each kick's centre
    phase = np.zeros_like(t)
    for start in times:
        centre = start + width / 2
        theta = 2 * np.pi * FOSC * centre + phase[np.searchsorted(t, centre)]
        phase += (t >= centre) * step_scale * gamma(theta % (2 * np.pi)) * KICK / q_max
    return t, AMPLITUDE * np.sin(2 * np.pi * FOSC * t + phase), current, times[0]


# Impulse sensitivity function
def test_a_sine_oscillator_has_gamma_rms_of_one_over_root_two():
    print("kicking a sine oscillator 30 times")
    t, vd, current, start = kicked_sine(np.cos)
    isf, theta, gamma, frequency, amplitude, _ = noise.isf_from_kicks(t, vd, current, KICK, start)
    assert frequency == pytest.approx(FOSC, rel=1e-4)
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-3)
    assert isf.rms == pytest.approx(1 / np.sqrt(2), rel=0.01)
    assert abs(isf.dc) < 0.01
    # a kick at the rising zero crossing advances the phase
    assert isf(np.array([0.0]))[0] == pytest.approx(1.0, abs=0.02)
    assert isf(np.array([np.pi]))[0] == pytest.approx(-1.0, abs=0.02)


def test_the_isf_keeps_its_offset_and_sign():
    t, vd, current, start = kicked_sine(lambda theta: 0.2 - np.sin(theta))
    isf, *_ = noise.isf_from_kicks(t, vd, current, KICK, start)
    assert isf.dc == pytest.approx(0.2, abs=0.01)
    assert isf(np.array([np.pi / 2]))[0] == pytest.approx(-0.8, abs=0.02)


def test_a_kick_of_twice_the_set_charge_is_refused():
    t, vd, current, start = kicked_sine(np.cos, charge_scale=2.0)
    with pytest.raises(noise.NoiseError, match="fC"):
        noise.isf_from_kicks(t, vd, current, KICK, start)


def test_twice_the_phase_step_reads_as_twice_gamma():
    t, vd, current, start = kicked_sine(np.cos, step_scale=2.0)
    isf, *_ = noise.isf_from_kicks(t, vd, current, KICK, start)
    assert isf.rms == pytest.approx(np.sqrt(2), rel=0.01)


def test_kicks_that_bunch_at_a_few_phases_are_refused():
    # kicks two thirds of a period apart land on three phases only
    period = 1 / FOSC
    q_max = noise.tank_charge(FOSC, AMPLITUDE)
    times = 5 * NS + (7 + 2 / 3) * period * np.arange(20)
    t = np.arange(0, times[-1] + 12 * period, 0.5 * PS)
    current = np.zeros_like(t)
    for start in times:
        current += 2e-3 * np.clip(1 - np.abs(t - start - 5 * PS) / (5 * PS), 0, None)
    edges = noise.waveform.crossings(t, AMPLITUDE * np.sin(2 * np.pi * FOSC * t), 0.0)
    with pytest.raises(noise.NoiseError, match="unsampled"):
        noise.kicked_isf(edges, t, current, KICK, q_max)


def test_evenly_spread_kicks_pass_the_gap_check_in_any_order():
    theta = np.radians([300.0, 10.0, 100.0, 190.0, 250.0, 50.0, 140.0, 230.0, 330.0, 80.0, 170.0, 280.0])
    assert np.degrees(noise.largest_gap(theta)) == pytest.approx(40.0)
    assert np.degrees(noise.largest_gap(theta[::-1])) == pytest.approx(40.0)
    assert np.degrees(noise.largest_gap(np.radians([350.0, 20.0, 200.0]))) == pytest.approx(180.0)
    assert noise.largest_gap(theta) < noise.MAX_GAP


def test_a_kick_without_its_current_is_refused():
    t, vd, current, start = kicked_sine(np.cos)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_kicks(t, vd, np.zeros_like(t), KICK, start)
    with pytest.raises(noise.NoiseError):
        noise.kicks(t, np.full_like(t, np.nan))


def test_too_few_kicks_cannot_fit_the_isf():
    with pytest.raises(noise.NoiseError):
        noise.fit_isf(np.linspace(0, 6, 5), np.cos(np.linspace(0, 6, 5)))


# Oscillator phase noise
def test_a_tank_alone_gives_the_classic_phase_noise():
    kt = 1.380649e-23 * 300
    quality, capacitance = 10.0, 1.2e-12
    omega = 2 * np.pi * FOSC
    parallel = quality / (omega * capacitance)
    q_max = capacitance * AMPLITUDE
    isf = noise.fit_isf(np.linspace(0, 2 * np.pi, 40, endpoint=False), np.cos(np.linspace(0, 2 * np.pi, 40, endpoint=False)))
    theta = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    white = np.full(12, 4 * kt / parallel)
    offset = 1e6
    expected = kt * omega / (quality * capacitance * AMPLITUDE ** 2 * (2 * np.pi * offset) ** 2)
    assert noise.white_phase_noise(offset, isf, theta, white, q_max) == pytest.approx(expected, rel=1e-3)


def test_white_noise_where_gamma_is_zero_adds_nothing():
    isf = noise.Isf((0.0, 1.0), (0.0, 0.0))
    theta = np.array([np.pi / 2, 3 * np.pi / 2, 0.0, np.pi])
    quiet = noise.white_phase_noise(1e6, isf, theta, np.array([1e-20, 1e-20, 0, 0]), 1e-12)
    loud = noise.white_phase_noise(1e6, isf, theta, np.array([0, 0, 1e-20, 1e-20]), 1e-12)
    assert quiet == pytest.approx(0, abs=1e-30)
    assert loud > 0


def test_flicker_upconverts_through_gamma_dc_and_a_common_source_through_its_sign():
    isf = noise.Isf((0.0, 1.0), (0.0, 0.0))
    theta = np.linspace(0, 2 * np.pi, 400, endpoint=False)
    grid = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    amplitude = 1e-9 / np.sqrt(grid)
    even = {"xvco.xm1p.m": np.tile(amplitude, (theta.size, 1))}
    signed = {"xvco.xrb2.rbody": np.sign(np.cos(theta))[:, None] * amplitude}
    q_max, offset = 1e-12, 1e5
    scale = 1e-18 / offset / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)
    assert noise.flicker_phase_noise(offset, isf, theta, grid, even, q_max)[0] == pytest.approx(0, abs=1e-6 * scale)
    assert noise.flicker_phase_noise(offset, isf, theta, grid, signed, q_max)[0] == pytest.approx(
        (2 / np.pi) ** 2 * scale, rel=1e-3)


def spectrum(white=1e-11, flicker=1e-9):
    frequency = np.array([3.2e2, 3.2e4, 3.2e6, 3.2e9])
    part = flicker / np.sqrt(frequency)
    return {"frequency": frequency, "onoise_spectrum": np.sqrt(white ** 2 + part ** 2),
            "onoise_r.xvco.xrb2.rbody_1overf": part,
            "onoise.m.xvco.xm1p.msky130_fd_pr__nfet_01v8.1overf": part / 2,
            "onoise.m.xvco.xmtail.msky130_fd_pr__nfet_01v8.1overf": part * 3,
            "onoise.m.xvco.xmref.msky130_fd_pr__nfet_01v8.1overf": part * 4}


def test_oscillator_sources_sign_common_devices_by_the_imbalance():
    white, grid, flicker = noise.oscillator_sources([spectrum(), spectrum()], np.array([0.3, -0.3]))
    assert white == pytest.approx([1e-22, 1e-22], rel=1e-6)
    bias = flicker["xvco.xrb2.rbody"]
    pair = flicker["xvco.xm1p.msky130_fd_pr__nfet_01v8"]
    assert np.all(bias[0] > 0) and np.all(bias[1] < 0)
    assert np.all(pair > 0)
    assert not any("xmtail" in device or "xmref" in device for device in flicker)


def test_the_tail_takes_only_its_own_devices():
    grid, density = noise.tail_sources(spectrum())
    part = 1e-9 / np.sqrt(grid)
    assert density == pytest.approx((9 + 16) * part ** 2)
    with pytest.raises(noise.NoiseError):
        noise.tail_sources({"frequency": grid, "onoise.m.xvco.xm1p.m.1overf": part})


def test_tail_flicker_upconverts_through_the_static_pushing():
    # 2 MHz/mA with q_max = 1.7 pC
    gamma = noise.pushing_gamma(1.7e-12, 2e9)
    assert gamma == pytest.approx(2 * np.pi * 3.4e-3)
    grid = np.array([1e3, 1e5, 1e7])
    density = 1e-16 * 1e3 / grid
    expected = gamma ** 2 * 1e-16 * 1e-3 / (2 * 1.7e-12 ** 2 * (2 * np.pi * 1e6) ** 2)
    assert noise.tail_phase_noise(1e6, gamma, grid, density, 1.7e-12)[0] == pytest.approx(expected, rel=1e-6)
    # the ISF's phase equation, dphi/dt = Gamma_dc i / q_max, gives back the pushing
    q_max, current = 1.7e-12, 1e-6
    drift = gamma * current / q_max / (2 * np.pi)
    assert drift == pytest.approx(2e9 * current)


@pytest.mark.parametrize("broken", [
    lambda s: s.pop("onoise_spectrum"),
    lambda s: s.__setitem__("onoise_spectrum", -s["onoise_spectrum"]),
    lambda s: [s.pop(name) for name in list(s) if name.endswith("1overf")],
    lambda s: s.__setitem__("frequency", s["frequency"] * 2),
])
def test_a_missing_or_garbled_oscillator_spectrum_fails(broken):
    bad = spectrum()
    broken(bad)
    with pytest.raises(noise.NoiseError):
        noise.oscillator_sources([spectrum(), bad], np.array([0.3, -0.3]))


def test_a_missing_or_cut_noise_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise._read(tmp_path / "absent.raw", ["frequency"])
    cut = tmp_path / "cut.raw"
    cut.write_bytes(b"Title: x\nPlotname: noise\nFlags: real\nNo. Variables: 2\nNo. Points: 4\n"
                    b"Variables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\nBinary:\n" + b"\0" * 20)
    with pytest.raises(noise.NoiseError):
        noise._read(cut, ["frequency", "onoise_spectrum"])
    assert issubclass(noise.NoiseError, ValueError) and not issubclass(raw.RawError, noise.NoiseError)


# Jitter
def test_a_white_floor_integrates_to_its_analytic_jitter():
    print("integrating a flat -120 dBc/Hz floor")
    frequency = np.logspace(4, np.log10(50e6), 3001)
    psd = np.full_like(frequency, 2e-12)
    expected = np.sqrt(2e-12 * (50e6 - 10e3)) / (2 * np.pi * 3.2e9)
    assert noise.jitter(frequency, psd) == pytest.approx(expected, rel=1e-9)


def test_an_oscillator_under_a_type_two_loop_integrates_to_its_known_jitter():
    print("shaping 1/f^2 oscillator noise by a second-order type-II loop")
    natural, damping, level = 1e6, 0.7, 1e-3
    omega = 2 * np.pi * natural

    def open_loop(frequency):
        s = 2j * np.pi * np.asarray(frequency)
        return (2 * damping * omega * s + omega ** 2) / s ** 2

    frequency = np.logspace(2, 10, 200001)
    psd = level / frequency ** 2 * np.abs(noise.vco_transfer(open_loop, frequency)) ** 2
    expected = np.sqrt(level * np.pi ** 2 / (2 * damping * omega)) / (2 * np.pi * 1e9)
    measured = noise.jitter(frequency, psd, band=(frequency[0], frequency[-1]), carrier=1e9)
    assert measured == pytest.approx(expected, rel=1e-3)


def test_the_input_transfer_is_n_in_band_and_falls_outside():
    def open_loop(frequency):
        return 1e12 / (2j * np.pi * np.asarray(frequency)) ** 2

    assert abs(noise.input_transfer(open_loop, np.array([1e3]), 32)[0]) == pytest.approx(32, rel=1e-3)
    assert abs(noise.input_transfer(open_loop, np.array([1e9]), 32)[0]) < 0.1


def test_jitter_refuses_a_short_or_negative_spectrum():
    with pytest.raises(noise.NoiseError):
        noise.jitter(np.array([1e5, 1e6]), np.array([1e-12, 1e-12]))
    with pytest.raises(noise.NoiseError):
        noise.jitter(np.array([1e3, 1e8]), np.array([1e-12, -1e-12]))
    with pytest.raises(noise.NoiseError):
        noise.jitter(np.array([1e3, 1e8]), np.array([1e-12, np.nan]))


def test_pump_and_edge_noise_refer_to_the_detector_input():
    assert noise.pump_input_psd(1e-22, 200e-6) == pytest.approx(1e-22 * (2 * np.pi / 200e-6) ** 2)
    sigma = 100e-15
    assert noise.edge_input_psd(1e6, sigma ** 2, 0.0) == pytest.approx((2 * np.pi * 1e8 * sigma) ** 2 * 2 / 1e8)
    assert noise.tuning_psd(1e6, 1e-16, 260e6) == pytest.approx((260.0) ** 2 * 1e-16)


def test_the_pump_window_passes_flicker_by_duty_squared_and_white_by_duty():
    print("windowing pump noise by a 1.2% on time")
    grid = np.logspace(0, 12, 121)
    white = noise.windowed_psd(np.array([1e5, 1e6]), grid, np.full_like(grid, 1e-21), 0.0125, harmonics=4000)
    assert white == pytest.approx([0.0125 * 1e-21] * 2, rel=0.01)
    flicker = 1e-18 * (1e3 / grid) ** 2
    slow = noise.windowed_psd(np.array([1e4]), grid, flicker, 0.0125)
    assert slow[0] == pytest.approx(0.0125 ** 2 * 1e-20, rel=0.01)


# Edges
def test_an_edge_spectrum_converts_by_its_slopes():
    frequency = np.logspace(3, 11, 81)
    flicker = 1e-6 / np.sqrt(frequency)
    output = np.sqrt(1e-16 + flicker ** 2)
    data = {"frequency": frequency, "onoise_spectrum": output, "inoise_spectrum": output / 4,
            "onoise.m.x1.m.1overf": flicker}
    variance, grid, timing = noise.edge_noise(data, 0.02 / PS, 0.04 / PS)
    assert variance == pytest.approx(1e-16 * (1e11 - 1e3) / (0.04 / PS) ** 2, rel=1e-3)
    assert timing == pytest.approx(flicker ** 2 / 16 / (0.02 / PS) ** 2)


def test_slopes_and_pulse_widths_of_known_edges():
    t = np.linspace(0, 1 * NS, 10001)
    v = np.clip((t - 0.2 * NS) / (40 * PS), 0, 1) * 1.8 - np.clip((t - 0.5 * NS) / (40 * PS), 0, 1) * 1.8
    assert noise.slope(t, v, 0.9, True, 0.2 * NS) == pytest.approx(1.8 / (40 * PS), rel=1e-3)
    assert noise.slope(t, v, 0.9, False, 0.5 * NS) == pytest.approx(1.8 / (40 * PS), rel=1e-3)
    assert noise.pulse_width(t, v, 0.9, 0.2 * NS) == pytest.approx(300 * PS, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.pulse_width(t, np.zeros_like(t), 0.9, 0.2 * NS)


def test_trip_points_need_exactly_one_crossing():
    sweep = np.linspace(0.5, 1.3, 81)
    data = {}
    for name, stage in noise.STAGES.items():
        data[stage[4]] = sweep
        data[stage[5]] = 1.8 / (1 + np.exp((sweep - 0.85) / 0.01))
    trips = noise.trip_points(data, 1.8)
    assert all(value == pytest.approx(0.85, abs=1e-3) for value in trips.values())
    data[noise.STAGES["fb2"][5]] = np.full_like(sweep, 1.8)
    with pytest.raises(noise.NoiseError):
        noise.trip_points(data, 1.8)


# ngspice
def test_kicks_into_an_ngspice_lc_oscillator_give_gamma_rms_of_one_over_root_two(tmp_path):
    print("kicking an LC oscillator in ngspice")
    period = 2 * np.pi * np.sqrt(2e-9 * 1.24e-12)
    times = noise.kick_times(4 * NS, period, 30)
    deck = (Path(__file__).parent / "cases" / "lc_kicks.sp").read_text()
    deck = deck.replace("@KICKS@", noise.kick_source(times, KICK, 10 * PS))
    deck = deck.replace("@STOP@", f"{times[-1] + 12 * period:.6e}")
    (tmp_path / "lc_kicks.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "lc_kicks.sp"], check=True, capture_output=True, cwd=tmp_path)
    data = raw.read(tmp_path / "lc_kicks.raw", ["time", "v(out)", "i(vkick)"])
    isf, theta, gamma, frequency, amplitude, _ = noise.isf_from_kicks(
        data["time"], data["v(out)"], data["i(vkick)"], KICK, times[0])
    assert frequency == pytest.approx(1 / period, rel=0.01)
    assert amplitude == pytest.approx(1.0, rel=0.05)
    assert isf.rms == pytest.approx(1 / np.sqrt(2), rel=0.01)
    assert abs(isf.dc) < 0.01
    assert isf(np.array([0.0]))[0] > 0.9


def test_the_tank_sense_reads_a_differential_resistor_whole_and_a_grounded_one_half(tmp_path):
    print("sensing resistor noise with the tank held")
    deck = (Path(__file__).parent / "cases" / "tank_sense.sp").read_text()
    (tmp_path / "tank_sense.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "tank_sense.sp"], check=True, capture_output=True, cwd=tmp_path)
    kt = 1.380649e-23 * 300.15
    across = raw.read(tmp_path / "across.raw", ["frequency", "onoise_spectrum"])
    grounded = raw.read(tmp_path / "grounded.raw", ["frequency", "onoise_spectrum"])
    assert across["onoise_spectrum"] ** 2 == pytest.approx(np.full(4, 4 * kt / 1e3), rel=1e-3)
    assert grounded["onoise_spectrum"] ** 2 == pytest.approx(np.full(4, kt / 1e3), rel=1e-3)


@pytest.mark.parametrize("gain", [200e-6, 370e-6])
def test_pump_noise_reaches_the_output_through_the_filter_alone(gain):
    print(f"pump noise at the output with a pump gain of {gain * 1e6:.0f} uA")
    from model import openloop
    loop = openloop.Loop(pump_gain=gain, kvco=300e6, r=8.5e3, c1=60e-12, c2=2.2e-12, fref=np.inf)
    frequency = np.geomspace(1e4, 5e7, 50)
    s = 2j * np.pi * frequency
    density = 1e-22
    output = noise.pump_input_psd(density, gain) * np.abs(
        noise.input_transfer(lambda f: openloop.open_loop(f, loop), frequency)) ** 2
    filtered = openloop.filter_impedance(s, loop.r, loop.c1, loop.c2) * 2 * np.pi * loop.kvco / s
    expected = density * np.abs(filtered / (1 + openloop.open_loop(frequency, loop))) ** 2
    np.testing.assert_allclose(output, expected, rtol=1e-9)
