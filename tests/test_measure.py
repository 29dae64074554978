import math

import numpy as np
import pytest

from ishex import measure

FREQUENCY = 1e3


def uneven_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


def test_period_mean_over_whole_periods():
    time = uneven_time(2.7e-3, 20000)
    signal = 0.3 + np.sin(2 * math.pi * FREQUENCY * time + 0.4) + 0.2 * np.sin(4 * math.pi * FREQUENCY * time)
    assert measure.period_mean(time, signal, 0.0, 2.7e-3, FREQUENCY) == pytest.approx(0.3, abs=2e-5)
    assert measure.period_mean(time, signal, 0.35e-3, 2.7e-3, FREQUENCY) == pytest.approx(0.3, abs=2e-5)


def test_period_mean_rejects_bad_windows():
    time = np.linspace(0, 1e-3, 101)
    signal = np.sin(2 * math.pi * FREQUENCY * time)
    with pytest.raises(ValueError):
        measure.period_mean(time, signal, 0.0, 0.9e-3, FREQUENCY)
    with pytest.raises(ValueError):
        measure.period_mean(time, signal, -1e-4, 1e-3, FREQUENCY)
    with pytest.raises(ValueError):
        measure.period_mean(time[::-1], signal, 0.0, 1e-3, FREQUENCY)
    with pytest.raises(ValueError):
        measure.period_mean(time, np.where(time > 5e-4, np.nan, signal), 0.0, 1e-3, FREQUENCY)


def test_fourier_amplitude_and_phase():
    time = uneven_time(3e-3, 3000)
    omega = 2 * math.pi * FREQUENCY
    signal = 0.5 + 0.2 * np.cos(omega * time + 0.7) + 0.05 * np.cos(3 * omega * time - 1.0)
    first = measure.fourier(time, signal, FREQUENCY, 0.0, 3e-3)
    third = measure.fourier(time, signal, FREQUENCY, 0.0, 3e-3, harmonic=3)
    assert abs(first) == pytest.approx(0.2, rel=1e-4)
    assert np.angle(first) == pytest.approx(0.7, abs=1e-4)
    assert abs(third) == pytest.approx(0.05, rel=1e-3)
    assert np.angle(third) == pytest.approx(-1.0, abs=1e-3)
    assert measure.fourier(time, signal, FREQUENCY, 0.0, 3e-3, harmonic=0) == pytest.approx(0.5, abs=1e-6)


def test_thd_of_known_harmonics():
    time = np.linspace(0, 5e-3, 5001)
    omega = 2 * math.pi * FREQUENCY
    signal = np.sin(omega * time) + 0.01 * np.sin(2 * omega * time) + 0.02 * np.sin(3 * omega * time + 1)
    assert measure.thd_percent(time, signal, FREQUENCY, 0.0, 5e-3, 5) == pytest.approx(math.sqrt(5), rel=1e-3)
    with pytest.raises(ValueError):
        measure.thd_percent(time, 0 * signal, FREQUENCY, 0.0, 5e-3)


def test_level_at_thd_interpolates_log_log():
    levels = [10, 14, 20, 28]
    thds = [0.5, 0.8, 1.6, 3.0]
    expected = math.exp(math.log(14) + math.log(1 / 0.8) / math.log(2) * math.log(20 / 14))
    crossing = measure.level_at_thd(levels, thds)
    assert crossing.flag == "interpolated"
    assert crossing.value == pytest.approx(expected, rel=1e-9)
    assert crossing.value == pytest.approx(15.70, abs=0.01)
    assert measure.level_at_thd(levels[::-1], thds[::-1]) == crossing


def test_level_at_thd_outside_the_points_is_a_bound():
    assert measure.level_at_thd([10, 14], [1.5, 3.0]) == measure.Crossing(10.0, "upper_bound")
    assert measure.level_at_thd([10, 14], [0.2, 0.4]) == measure.Crossing(14.0, "lower_bound")


def test_level_at_thd_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.level_at_thd([10, 14], [0.5])
    with pytest.raises(ValueError):
        measure.level_at_thd([10, 14], [0.0, 2.0])
    with pytest.raises(ValueError):
        measure.level_at_thd([10, 10], [0.5, 2.0])
    with pytest.raises(ValueError):
        measure.level_at_thd([], [])


def band_pass(frequency, gain=100.0, high_pass=1.0, low_pass=1e3):
    s = 2j * math.pi * frequency
    return gain * (s / (2 * math.pi * high_pass)) / ((1 + s / (2 * math.pi * high_pass)) * (1 + s / (2 * math.pi * low_pass)))


def test_corners_and_midband_gain():
    frequency = np.logspace(-2, 6, 801)
    response = band_pass(frequency)
    low, high = measure.corners(frequency, response)
    assert low == pytest.approx(1.0, rel=3e-3)
    assert high == pytest.approx(1e3, rel=3e-3)
    assert measure.midband_gain_db(frequency, response) == pytest.approx(40.0, abs=0.01)
    assert measure.midband_gain_db(frequency, response, at=31.6) == pytest.approx(40.0, abs=0.01)


def test_corners_need_both_in_the_sweep():
    frequency = np.logspace(1, 6, 501)
    with pytest.raises(ValueError):
        measure.corners(frequency, band_pass(frequency))
    with pytest.raises(ValueError):
        measure.midband_gain_db(frequency, band_pass(frequency), at=1e7)


def two_pole(frequency, dc_gain=1e4, first=10.0, second=1e5):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def two_pole_margin(dc_gain=1e4, first=10.0, second=1e5):
    # |T| = 1 solved as a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - dc_gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 8, 1601)
    margin, unity = measure.phase_margin(frequency, two_pole(frequency))
    expected_margin, expected_unity = two_pole_margin()
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert 40 < margin < 60


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(0, 3, 100)
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, two_pole(frequency))


def test_double_injection_recovers_the_loop_gain():
    frequency = np.logspace(0, 8, 1601)
    omega = 2 * math.pi * frequency
    amplifier = two_pole(frequency)
    input_impedance = 1 / (1 / 1e6 + 1j * omega * 1e-12)
    output_impedance = 2e3 + 0 * omega

    # voltage run: series source from the output side to the input side
    v_out, v_in = [], []
    for gain, z_in, z_out in zip(amplifier, input_impedance, output_impedance):
        matrix = np.array([[1 / z_out, gain / z_out, 1], [0, 1 / z_in, -1], [-1, 1, 0]], dtype=complex)
        first, second, _ = np.linalg.solve(matrix, np.array([0, 0, 1], dtype=complex))
        v_out.append(first)
        v_in.append(second)

    # current run: unit current into the joined node
    node = 1 / (1 / input_impedance + (1 + amplifier) / output_impedance)
    i_in = node / input_impedance
    i_out = -(1 + amplifier) * node / output_impedance

    loop = measure.loop_gain_double_injection(v_in, v_out, i_in, i_out)
    expected = amplifier * input_impedance / (input_impedance + output_impedance)
    assert np.allclose(loop, expected, rtol=1e-9)
    assert not np.allclose(-np.array(v_out) / np.array(v_in), expected, rtol=1e-2)

    margin, _ = measure.phase_margin(frequency, loop)
    assert 0 < margin < 90
    with pytest.raises(ValueError):
        measure.loop_gain_double_injection(v_in, v_out, i_in[:-1], i_out)


def test_settling_time_takes_the_slowest_waveform():
    time = np.linspace(0, 50e-6, 50001)
    fast = 1 - np.exp(-time / 1e-6)
    slow = 2 * np.exp(-time / 3e-6)
    expected = 3e-6 * math.log(100)
    finals = [1.0, 0.0]
    assert measure.settling_time(time, [fast, slow], 0.02, 0.0, finals) == pytest.approx(expected, rel=1e-3)
    assert measure.settling_time(time, [slow, fast], 0.02, 0.0, finals[::-1]) == pytest.approx(expected, rel=1e-3)
    assert measure.settling_time(time, [fast], 0.01, 0.0, [1.0]) == pytest.approx(1e-6 * math.log(100), rel=1e-3)


def test_settling_time_fails_when_unsettled():
    time = np.linspace(0, 5e-6, 501)
    slow = np.exp(-time / 3e-6)
    with pytest.raises(ValueError):
        measure.settling_time(time, [slow], 0.01, 0.0, [0.0])
    with pytest.raises(ValueError):
        measure.settling_time(time, [], 0.01, 0.0)


def test_step_height_at_a_fixed_delay():
    time = np.linspace(0, 10e-3, 10001)
    edge = 4e-3
    signal = np.where(time < edge, 0.2, 0.3 - 0.01 * (time - edge) / 1e-3)
    assert measure.step_height(time, signal, edge, 2e-3, 0.5e-3) == pytest.approx(0.08, abs=1e-9)
    assert measure.step_height(time, -signal, edge, 2e-3, 0.5e-3) == pytest.approx(-0.08, abs=1e-9)
    assert measure.edge_time(time, signal, 0.25) == pytest.approx(edge, abs=1e-6)
    with pytest.raises(ValueError):
        measure.step_height(time, signal, edge, 7e-3, 0.5e-3)
    with pytest.raises(ValueError):
        measure.edge_time(time, signal, 0.5)


def test_worst_in_both_orders():
    assert measure.worst({"tt": 1.0, "ss_cold": 3.0}) == ("ss_cold", 3.0)
    assert measure.worst({"ss_cold": 3.0, "tt": 1.0}) == ("ss_cold", 3.0)
    assert measure.worst({"tt": 1.0, "ss_cold": 3.0}, highest=False) == ("tt", 1.0)
    assert measure.worst({"ss_cold": 3.0, "tt": 1.0}, highest=False) == ("tt", 1.0)
    with pytest.raises(ValueError):
        measure.worst({})
    with pytest.raises(ValueError):
        measure.worst({"tt": math.nan, "ff_hot": 1.0})


def test_peak_deviation_takes_either_sign():
    time = np.linspace(0, 1e-3, 1001)
    signal = 0.5 + 0.02 * np.sin(2 * np.pi * 1e3 * time) - 0.01 * np.sin(4 * np.pi * 1e3 * time)
    peak = measure.peak_deviation(time, signal, 0, 1e-3, 0.5)
    expected = np.max(np.abs(signal - 0.5))
    assert peak == pytest.approx(expected, rel=1e-9)
    assert measure.peak_deviation(time, 1 - signal, 0, 1e-3, 0.5) == pytest.approx(expected, rel=1e-9)


def test_peak_deviation_reads_only_its_window():
    time = np.linspace(0, 2e-3, 2001)
    signal = np.where(time < 1e-3, 0.6, 0.51)
    assert measure.peak_deviation(time, signal, 1.2e-3, 2e-3, 0.5) == pytest.approx(0.01)
    assert measure.peak_deviation(time, signal, 0, 2e-3, 0.5) == pytest.approx(0.1)


def test_peak_deviation_rejects_bad_input():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(ValueError):
        measure.peak_deviation(time, np.ones(10), 0, 1e-3, 0.5)
    with pytest.raises(ValueError):
        measure.peak_deviation(time, np.ones(11), 0, 2e-3, 0.5)
    with pytest.raises(ValueError):
        measure.peak_deviation(time, np.ones(11), 0, 1e-3, float("nan"))


def test_rfi_shift_adds_magnitudes():
    assert measure.rfi_shift(-3.0, 0.0) == pytest.approx(3.0)
    assert measure.rfi_shift(2.2, -0.3) == pytest.approx(2.5)
    assert measure.rfi_shift(-0.3, 2.2) == pytest.approx(2.5)


def test_rfi_shift_rejects_missing_parts():
    with pytest.raises(ValueError):
        measure.rfi_shift(float("nan"), 0.1)
    with pytest.raises(ValueError):
        measure.rfi_shift(0.1, None)


def test_noise_shares_keep_whole_devices_largest_first():
    totals = {
        "inoise_total": 5.0,
        "inoise_total.m.xa.m1": 3.0,
        "inoise_total.m.xa.m1.id": 2.0,
        "inoise_total.m.xa.m1.1overf": 2.2,
        "inoise_total.m.xb.m2": 4.0,
        "inoise_total.m.xb.m2.id": 4.0,
    }
    shares = measure.noise_shares(totals)
    assert [device for device, _, _ in shares] == ["m.xb.m2", "m.xa.m1"]
    assert shares[0][2] == pytest.approx(0.64)
    assert shares[1][2] == pytest.approx(0.36)
    reordered = dict(reversed(list(totals.items())))
    assert measure.noise_shares(reordered) == shares


def test_noise_shares_reject_missing_or_bad_totals():
    with pytest.raises(ValueError):
        measure.noise_shares({"inoise_total.m.x1": 1.0})
    with pytest.raises(ValueError):
        measure.noise_shares({"inoise_total": 0.0, "inoise_total.m.x1": 1.0})
    with pytest.raises(ValueError):
        measure.noise_shares({"inoise_total": 1.0})


def test_zero_crossing_interpolates_in_either_direction():
    rising = [(-0.1, -2.0), (0.0, -1.0), (0.1, 3.0)]
    assert measure.zero_crossing(rising).value == pytest.approx(0.025)
    falling = [(x, -y) for x, y in rising]
    assert measure.zero_crossing(list(reversed(falling))).value == pytest.approx(0.025)
    assert measure.zero_crossing(rising).flag == "interpolated"


def test_zero_crossing_outside_the_points_is_flagged():
    assert measure.zero_crossing([(0.0, 1.0), (0.1, 2.0)]) == (0.0, "below")
    assert measure.zero_crossing([(0.0, -2.0), (0.1, -1.0)]) == (0.1, "above")


def test_zero_crossing_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.zero_crossing([(0.0, 1.0)])
    with pytest.raises(ValueError):
        measure.zero_crossing([(0.0, 1.0), (0.0, -1.0)])
    with pytest.raises(ValueError):
        measure.zero_crossing([(0.0, 1.0), (0.1, -1.0), (0.2, 1.0)])
    with pytest.raises(ValueError):
        measure.zero_crossing([(0.0, float("nan")), (0.1, -1.0)])


def test_range_at_thd_extrapolates_only_below_the_lowest_level():
    below = measure.Crossing(10.0, "upper_bound")
    assert measure.range_at_thd(below, 4.0) == pytest.approx(5.0)
    assert measure.range_at_thd(measure.Crossing(12.3, "interpolated"), 0.5) == pytest.approx(12.3)
    assert measure.range_at_thd(measure.Crossing(28.0, "lower_bound"), 0.1) == pytest.approx(28.0)


def test_range_at_thd_rejects_inconsistent_input():
    with pytest.raises(ValueError):
        measure.range_at_thd(measure.Crossing(10.0, "upper_bound"), 0.5)
    with pytest.raises(ValueError):
        measure.range_at_thd(measure.Crossing(10.0, "upper_bound"), float("nan"))
    with pytest.raises(ValueError):
        measure.range_at_thd(measure.Crossing(10.0, "guess"), 2.0)


def test_test_mode_error_of_matched_and_mismatched_paths():
    test_gain, electrode_gain, error = measure.test_mode_error(-0.097, 0.097, -0.0985, 1e-3)
    assert test_gain == pytest.approx(-97.0)
    assert electrode_gain == pytest.approx(-98.5)
    assert error == pytest.approx(100 * 1.5 / 98.5)
    _, _, swapped = measure.test_mode_error(0.097, -0.097, -0.097, 1e-3)
    assert swapped == pytest.approx(200.0)


def test_test_mode_error_rejects_broken_steps():
    with pytest.raises(ValueError):
        measure.test_mode_error(0.1, 0.1, 0.1, 1e-3)
    with pytest.raises(ValueError):
        measure.test_mode_error(0.1, -0.1, 0.0, 1e-3)
    with pytest.raises(ValueError):
        measure.test_mode_error(0.1, -0.1, 0.1, 0.0)


def test_largest_magnitude_in_both_orders():
    assert measure.largest_magnitude({"p": -1.6, "n": 1.2}) == ("p", -1.6)
    assert measure.largest_magnitude({"n": 1.2, "p": -1.6}) == ("p", -1.6)
    assert measure.largest_magnitude({"p": 0.4, "n": -0.9}) == ("n", -0.9)
    assert measure.largest_magnitude({"n": -0.9, "p": 0.4}) == ("n", -0.9)
    with pytest.raises(ValueError):
        measure.largest_magnitude({})
    with pytest.raises(ValueError):
        measure.largest_magnitude({"p": float("nan"), "n": 1.0})


def test_mirror_mismatch():
    assert measure.mirror_mismatch_percent(-1.59, 1.59) == pytest.approx(0.0)
    assert measure.mirror_mismatch_percent(-1.59, 2.78) == pytest.approx(42.806, rel=1e-4)
    assert measure.mirror_mismatch_percent(2.78, -1.59) == pytest.approx(42.806, rel=1e-4)
    with pytest.raises(ValueError):
        measure.mirror_mismatch_percent(0.0, 0.0)
    with pytest.raises(ValueError):
        measure.mirror_mismatch_percent(None, 1.0)


def exponential_means(amplitude, thermal=0.0259, level=0.5):
    # mean of exp(a sin) over a period is I0(a); the probe levels of the rfi bench run from -0.05
    # to +0.55 amplitudes in twentieths
    inner = level + amplitude * np.linspace(-0.05, 0.55, 13)
    means = 1e-15 * (np.i0(amplitude / thermal) - np.exp((inner - level) / thermal))
    return inner, means


def test_mean_current_null_of_an_exponential_device():
    # the null sits U_T ln I0(A / U_T) above the level
    thermal = 0.0259
    for amplitude in (0.0005, 0.005, 0.02, 0.075):
        inner, means = exponential_means(amplitude, thermal)
        expected = thermal * math.log(np.i0(amplitude / thermal))
        assert measure.mean_current_null(inner, means) - 0.5 == pytest.approx(expected, rel=1e-2)
        assert measure.mean_current_null(inner, -means) - 0.5 == pytest.approx(expected, rel=1e-2)
    inner, means = exponential_means(0.02, thermal)
    expected = 0.5 + thermal * math.log(np.i0(0.02 / thermal))
    assert measure.mean_current_null(inner[4:6], means[4:6]) == pytest.approx(expected, abs=5e-5)


def test_mean_current_null_rejects_bad_input():
    inner, means = exponential_means(0.02)
    with pytest.raises(ValueError):
        measure.mean_current_null(inner[6:], means[6:])
    with pytest.raises(ValueError):
        measure.mean_current_null(inner, means[:-1])
    with pytest.raises(ValueError):
        measure.mean_current_null(inner, np.where(inner > 0.505, np.nan, means))
    with pytest.raises(ValueError):
        measure.mean_current_null(inner[::-1], means[::-1])
    with pytest.raises(ValueError):
        measure.mean_current_null(inner, np.abs(means) + 1e-18)
    with pytest.raises(ValueError):
        measure.mean_current_null(inner, (inner - 0.502) * (inner - 0.508))


def test_window_phasors_follow_a_growing_tone():
    time = uneven_time(10e-3, 20000)
    frequency = 2e3
    amplitude = 1 - np.exp(-time / 1e-3)
    signal = 0.3 + amplitude * np.cos(2 * math.pi * frequency * time + 0.4)
    ends = np.array([2e-3, 5e-3, 10e-3])
    phasors = measure.window_phasors(time, signal, frequency, ends)
    assert np.abs(phasors[-1]) == pytest.approx(1 - math.exp(-10), rel=1e-3)
    assert np.angle(phasors[-1]) == pytest.approx(0.4, abs=1e-3)
    assert np.all(np.diff(np.abs(phasors)) > 0)
    means = measure.window_phasors(time, signal, frequency, ends, harmonic=0)
    assert means[1:] == pytest.approx(0.3, abs=1e-3)
    with pytest.raises(ValueError):
        measure.window_phasors(time, signal, frequency, [0.2e-3])
    with pytest.raises(ValueError):
        measure.window_phasors(time, signal, frequency, [11e-3])


def test_settled_from_takes_the_last_excursion():
    ends = np.linspace(0, 1, 11)
    values = np.array([0, 5, 0, 0, 5, 0.5, 0, 0.2, 0, 0, 0])
    assert measure.settled_from(ends, values, 0.0, 1.0) == pytest.approx(0.5)
    assert measure.settled_from(ends, values * 0, 0.0, 1.0) == pytest.approx(0.0)
    assert measure.settled_from(ends, 1j * values, 0.0, 1.0) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        measure.settled_from(ends, np.where(ends == 1, 5.0, values), 0.0, 1.0)


def test_final_value_refuses_a_moving_record():
    time = np.linspace(0, 10e-3, 10001)
    settled = 0.5 + 0.1 * np.exp(-time / 0.5e-3)
    assert measure.final_value(time, settled, 1e-3, 1e-4) == pytest.approx(0.5, abs=1e-6)
    creeping = 0.5 + 0.1 * time
    with pytest.raises(ValueError):
        measure.final_value(time, creeping, 1e-3, 1e-5)
    tone = 0.1 * np.cos(2 * math.pi * 5e3 * time)
    assert measure.final_value(time, tone, 1e-3, 1e-3, frequency=5e3) == pytest.approx(0.1, rel=1e-4)
    with pytest.raises(ValueError):
        measure.final_value(time, tone * (1 + 10 * time), 1e-3, 1e-3, frequency=5e3)
    with pytest.raises(ValueError):
        measure.final_value(time, settled, 6e-3, 1e-4)
