"""Known answers for the error model's equations."""

import math

import numpy as np
import pytest

from model import ModelError, kickback, kit, latency, netlist, noise, offset, spice, taps, trip


# thresholds

def test_tap_sigma_of_equal_units():
    # 80 of 100 equal units below the tap: Vref s sqrt(80 * 20 / 100) / 100
    sigma = taps.tap_sigmas(1.0, [1.0] * 100, [0.01] * 100, [80])
    assert sigma[0] == pytest.approx(4e-4, rel=1e-9)


def test_tap_sigma_scales_with_reference_and_unit_sigma():
    one = taps.tap_sigmas(1.0, [1.0] * 100, [0.01] * 100, [65])[0]
    assert taps.tap_sigmas(2.0, [1.0] * 100, [0.01] * 100, [65])[0] == pytest.approx(2 * one)
    assert taps.tap_sigmas(1.0, [1.0] * 100, [0.02] * 100, [65])[0] == pytest.approx(2 * one)


def test_tap_errors_sign():
    values = [taps.programmed(code) for code in range(32)]
    values[3] += 0.002
    values[7] -= 0.001
    errors = taps.tap_errors(values)
    assert errors[3] == pytest.approx(0.002)
    assert errors[7] == pytest.approx(-0.001)


def test_taps_refuse_bad_input():
    with pytest.raises(ModelError):
        taps.tap_errors([0.65] * 31)
    with pytest.raises(ModelError):
        taps.tap_sigmas(1.0, [1.0] * 10, [0.01] * 9, [5])
    with pytest.raises(ModelError):
        taps.tap_sigmas(1.0, [1.0] * 10, [0.01] * 10, [10])


# offset

def test_offset_sum_is_root_sum_of_squares():
    contributions = [{"offset_per_sigma": 3e-3}, {"offset_per_sigma": -4e-3}]
    assert offset.sigma(contributions) == pytest.approx(5e-3)


def test_offset_refuses_empty_and_nan():
    with pytest.raises(ModelError):
        offset.sigma([])
    with pytest.raises(ModelError):
        offset.sigma([{"offset_per_sigma": float("nan")}])


def test_along_threshold_is_exact_for_a_parabola():
    points = [0.65, 0.80, 0.96]
    values = [2 * x * x - x + 1 for x in points]
    assert offset.along(points, values, 0.9) == pytest.approx(2 * 0.81 - 0.9 + 1)
    with pytest.raises(ModelError):
        offset.along([0.8, 0.8], [1, 2], 0.8)


def test_largest_picks_by_magnitude_in_either_order():
    items = [{"offset_per_sigma": 1e-3}, {"offset_per_sigma": -2e-3}]
    assert offset.largest(items, 1)[0]["offset_per_sigma"] == -2e-3
    assert offset.largest(items[::-1], 1)[0]["offset_per_sigma"] == -2e-3


# kit coefficients

def test_mos_sigma_follows_area():
    coefficients = {"vth": 0.0039, "beta": 0.005, "width": 0.0, "length": 0.0}
    threshold, beta = kit.mos_sigmas(coefficients, 4e-6, 1e-6)
    assert threshold == pytest.approx(0.0039 / 2)
    assert beta == pytest.approx(0.005 / 2)


def test_resistor_sigma_of_a_square():
    coefficients = {"sheet": 1.5, "width": 0.0, "length": 0.0}
    assert kit.resistor_sigma(coefficients, 4e-6, 4e-6) == pytest.approx(0.015 / 4)


def test_kit_file_without_a_coefficient_fails(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(".param other = 1\n")
    with pytest.raises(ModelError):
        kit.read_parameters(path, ["sg13g2_lv_nmos_delvto_mm"])
    with pytest.raises(ModelError):
        kit.read_parameters(tmp_path / "missing.lib", ["x"])


# noise

def test_white_noise_through_an_integrator():
    frequency = np.logspace(0, 13, 20001)
    density = np.full_like(frequency, 10e-9)
    window = 0.5e-9
    expected = 10e-9 / math.sqrt(2 * window)
    assert noise.integrated(frequency, density, window) == pytest.approx(expected, rel=0.01)
    assert noise.input_sigma(frequency, density, 4.0, window) == pytest.approx(expected / 4, rel=0.01)


def test_thermal_density_of_one_kilohm():
    assert noise.thermal_density(1000, 26.85) == pytest.approx(4.07e-9, rel=0.01)
    assert noise.resistor_makes_noise(4.07e-9, 1000, 26.85)
    assert not noise.resistor_makes_noise(0.0, 1000, 26.85)


def test_noise_refuses_bad_spectra():
    with pytest.raises(ModelError):
        noise.integrated([1e3], [1e-9], 1e-9)
    with pytest.raises(ModelError):
        noise.integrated([1e3, 1e2], [1e-9, 1e-9], 1e-9)
    with pytest.raises(ModelError):
        noise.input_sigma([1e3, 1e4], [1e-9, 1e-9], 0.0, 1e-9)


# kickback

def clock_wave(time, period=5e-9, vdd=1.2):
    """High in the first half of each period, as the bench clock."""
    return np.where((time % period) < period / 2, vdd, 0.0)


def test_decision_error_reads_the_differential_error():
    time = np.linspace(0, 40e-9, 40001)
    clock = clock_wave(time)
    rail = np.full_like(time, 0.801)
    # a steady 0.3 mV drop through the mux is the channel term, not a kick
    sense = rail - 0.0003 - 0.002 * (clock < 0.6)
    ref = np.full_like(time, 0.800) + 0.0005 * (clock < 0.6)
    error = kickback.decision_error(time, sense, ref, clock, 0.800, 0.6, 0.0, 0.5e-9, 5e-9)
    assert error == pytest.approx(-0.0025, abs=5e-5)


def test_decision_window_follows_the_clock_delay():
    time = np.linspace(0, 40e-9, 40001)
    clock = clock_wave(time)
    ref = np.full_like(time, 0.800)
    # the kick starts 0.2 ns after the clock pin falls, where the comparator's clock does
    late = ((time % 5e-9) >= 2.7e-9) & ((time % 5e-9) < 3.2e-9)
    sense = 0.801 - 0.002 * late
    error = kickback.decision_error(time, sense, ref, clock, 0.800, 0.6, 0.2e-9, 0.5e-9, 5e-9)
    assert error == pytest.approx(-0.002, abs=1e-4)
    early = kickback.decision_error(time, sense, ref, clock, 0.800, 0.6, 0.0, 0.5e-9, 5e-9)
    assert early == pytest.approx(-0.0012, abs=1e-4)


def test_peak_kick_takes_the_larger_either_way():
    time = np.linspace(0, 10e-9, 101)
    rail = np.zeros_like(time)
    sense = np.zeros_like(time)
    sense[40], sense[60] = 0.004, -0.006
    assert kickback.peak(time, sense, rail, 0) == pytest.approx(0.006)
    sense[40], sense[60] = -0.006, 0.004
    assert kickback.peak(time, sense, rail, 0) == pytest.approx(0.006)


def test_kick_line_and_its_refusals():
    slope, intercept = kickback.line([500, 1000, 2000], [1e-3, 2e-3, 4e-3])
    assert slope == pytest.approx(2e-6)
    assert intercept == pytest.approx(0, abs=1e-12)
    with pytest.raises(ModelError):
        kickback.line([1000, 1000], [1e-3, 2e-3])
    with pytest.raises(ModelError):
        kickback.decision_error(np.arange(3.0), np.zeros(3), np.zeros(3), np.ones(3),
                                0.8, 0.6, 0.0, 1e-9, 0)


# latency

def test_latency_fit_recovers_the_line():
    overdrives = [0.002, 0.005, 0.02]
    times = [0.5e-9 - 60e-12 * math.log(v) for v in overdrives]
    t0, tau = latency.fit(overdrives, times)
    assert t0 == pytest.approx(0.5e-9)
    assert tau == pytest.approx(60e-12)
    assert latency.undecided(t0, tau, latency.at(t0, tau, 1e-6)) == pytest.approx(1e-6)


def test_latency_fit_refuses_a_rising_latency():
    with pytest.raises(ModelError):
        latency.fit([0.002, 0.02], [0.5e-9, 0.6e-9])
    with pytest.raises(ModelError):
        latency.fit([0.0, 0.02], [0.5e-9, 0.4e-9])


def test_latencies_from_edges():
    time = np.linspace(0, 30e-9, 30001)
    clock = clock_wave(time)
    trip = np.zeros_like(time)
    # steps at 1 and 11 ns; evaluations start at 2.5 and 12.5 ns; trips rise 0.8 and 0.6 ns later
    trip[(time > 3.3e-9) & (time < 10e-9)] = 1.2
    trip[time > 13.1e-9] = 1.2
    result = latency.latencies(time, clock, trip, 0.6, [1e-9, 11e-9])
    assert result == pytest.approx([0.8e-9, 0.6e-9], abs=2e-12)
    with pytest.raises(ModelError):
        latency.latencies(time, clock, np.zeros_like(time), 0.6, [1e-9])


# trip curves

def test_probability_centre_and_sign():
    assert trip.probability(0.8, 0.8, 0.004) == pytest.approx(0.5)
    assert trip.probability(0.8 - 0.004, 0.8, 0.004) == pytest.approx(0.8413, abs=1e-4)
    assert trip.probability(0.8 + 0.004, 0.8, 0.004) == pytest.approx(0.1587, abs=1e-4)
    with pytest.raises(ModelError):
        trip.probability(0.8, 0.8, 0.0)


def test_window_and_worst():
    assert trip.window(-0.002, 0.0001, 0.004) == pytest.approx(0.0141)
    assert trip.total_sigma(0.003, 0.0, 0.004) == pytest.approx(0.005)
    cases = [{"window": 0.010}, {"window": 0.014}]
    assert trip.worst(cases)["window"] == 0.014
    assert trip.worst(cases[::-1])["window"] == 0.014
    with pytest.raises(ModelError):
        trip.worst([])


# runs and netlists

def test_parse_reads_figures_and_fails_on_errors():
    figures = spice.parse("gain = 4.5\nnoise\ngain = 5\n", expect=["gain"])
    assert figures["gain"] == [4.5, 5.0]
    with pytest.raises(ModelError):
        spice.parse("gain = 4.5\n", expect=["tap0"])
    with pytest.raises(ModelError):
        spice.parse("Error: no such vector\ngain = 4.5\n", expect=["gain"])
    with pytest.raises(ModelError):
        spice.parse("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(ModelError):
        spice.parse("gain = nan\n", expect=["gain"])


def test_corner_needs_every_setting(tmp_path):
    with pytest.raises(ModelError):
        spice.Corner({"SIGNOFF_CORNER": "typ"})


def test_netlist_devices_and_numbers():
    text = """* cells
.subckt ladder vref ref vss
xr1 vss low1 vss rppd w=1u l=3.62u b=0 $ unit
xr2 low1 ref vss rppd w=1u
+ l=3.62u
.ends ladder
"""
    devices = netlist.devices(text, "ladder", ("rppd",))
    assert [device.name for device in devices] == ["xr1", "xr2"]
    assert devices[1].parameters["l"] == pytest.approx(3.62e-6)
    assert netlist.number("1.02p") == pytest.approx(1.02e-12)
    with pytest.raises(ModelError):
        netlist.number("1.0x2")
    with pytest.raises(ModelError):
        netlist.devices(text, "mux4", ("rppd",))


# curves

def test_curve_is_centred_on_the_effective_threshold(tmp_path):
    from model import curves
    case = {"code": 15, "channel": 0, "threshold": 0.8004, "sigma": 0.0036}
    rail, probability = curves.curve(case)
    middle = len(rail) // 2
    assert rail[middle] == pytest.approx(0.8004)
    assert probability[middle] == pytest.approx(0.5)
    assert probability[0] > 0.99 and probability[-1] < 0.01


def test_curves_refuse_a_file_that_is_no_model_run(tmp_path):
    from model import curves
    path = tmp_path / "model.json"
    path.write_text('{"corner": "typ"}')
    with pytest.raises(ModelError):
        curves.load([path])
    path.write_text("{not json")
    with pytest.raises(ModelError):
        curves.load([path])
