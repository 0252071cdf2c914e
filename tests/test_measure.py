import math

import numpy as np
import pytest

from ambef import measure
from ambef.measure import MeasureError


# sinc3 window

def test_window_shape():
    window = measure.sinc3_window()
    assert len(window) == 127
    assert window.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.allclose(window, window[::-1])
    # (1 + x + ... + x^42)^3 has 1387 ways to reach x^63
    assert window[63] == pytest.approx(1387 / 43**3, rel=1e-12)
    assert window[0] == pytest.approx(1 / 43**3, rel=1e-12)


def test_weighted_mean_discards_sixteen_bits():
    bits = np.ones(143)
    bits[79:] = -1.0
    window = measure.sinc3_window()
    assert measure.weighted_mean(bits) == pytest.approx(-window[63], abs=1e-12)

    bits = -np.ones(143)
    bits[:16] = 1.0
    assert measure.weighted_mean(bits) == pytest.approx(-1.0, abs=1e-12)


def test_weighted_mean_ignores_bits_after_window():
    bits = np.ones(200)
    bits[143:] = -1.0
    assert measure.weighted_mean(bits) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("u", [0.7, 0.5, -0.5, -0.7, 0.3, 0.123])
def test_weighted_mean_of_first_order_modulator(bench, u):
    bits = bench.first_order_bits(np.full(143, u))
    assert measure.weighted_mean(bits) == pytest.approx(u, abs=1e-3)


def test_weighted_mean_needs_143_bits():
    with pytest.raises(MeasureError):
        measure.weighted_mean(np.ones(142))


def test_bits_from_voltage():
    bits = measure.bits_from_voltage(np.array([1.8, 0.0, 0.91, 0.89, 0.9]), 1.8)
    assert list(bits) == [1.0, -1.0, 1.0, -1.0, -1.0]


def test_mean_error_pct():
    assert measure.mean_error_pct(0.48, 0.5) == pytest.approx(2.0)
    assert measure.mean_error_pct(-0.48, -0.5) == pytest.approx(2.0)
    assert measure.mean_error_pct(0.48, -0.5) == pytest.approx(98.0)


# ramp tracking

RAMP = -0.7 + 1.4 * np.arange(192) / 191


def test_track_error_upper_end():
    # alternating bits weigh to 1/43^3, so the largest error is the input at 128
    bits = np.where(np.arange(192) % 2 == 0, 1.0, -1.0)
    assert measure.track_error_pct(bits, RAMP) == pytest.approx(100 * RAMP[128], abs=2e-3)


def test_track_error_lower_end():
    bits = np.ones(192)
    assert measure.track_error_pct(bits, RAMP) == pytest.approx(100 * (1 - RAMP[79]), abs=1e-9)


def test_track_error_of_first_order_modulator(bench):
    bits = bench.first_order_bits(RAMP)
    error = measure.track_error_pct(bits, RAMP)
    assert error < 0.3

    # a delay off by one cycle misses by about a ramp step (0.73% FS)
    assert measure.track_error_pct(bits, np.roll(RAMP, 1)) > error + 0.5
    assert measure.track_error_pct(bits, np.roll(RAMP, -1)) > error + 0.5


def test_track_error_needs_one_window():
    with pytest.raises(MeasureError):
        measure.track_error_pct(np.ones(142), np.zeros(142))
    assert measure.track_error_pct(np.ones(143), np.zeros(143)) == pytest.approx(100.0)


# held error

def held_record(values, first, period):
    # flat at each sample time, a larger excursion between samples
    time, held = [], []
    for j, value in enumerate(values):
        centre = first + j * period
        time += [centre - 0.2 * period, centre + 0.2 * period, centre + 0.5 * period]
        held += [value, value, 5.0]
    return np.array(time), np.array(held)


@pytest.mark.parametrize("first_value, last_value", [(-0.83, 0.61), (0.61, -0.83)])
def test_largest_held_covers_exactly_128_samples(first_value, last_value):
    period = 3.90625e-07
    values = 0.1 * np.sin(np.arange(130))
    values[0] = first_value
    values[127] = last_value
    values[128] = 1.5
    time, held = held_record(values, 3e-6, period)
    assert measure.largest_held(time, held, 3e-6, period) == pytest.approx(0.83, abs=1e-12)


def test_largest_held_outside_data():
    time = np.array([0.0, 1e-6])
    with pytest.raises(MeasureError):
        measure.largest_held(time, np.zeros(2), 0.0, 1e-8)


# loop equation

CHOP = np.where(np.arange(143) % 2 == 0, 1.0, -1.0)


def test_loop_without_leak_has_no_residual(bench):
    held, bits = bench.error_feedback_loop(np.full(143, 0.5))
    u = np.full(143, 0.5)
    assert np.max(np.abs(measure.loop_residual(held, bits, u))) < 1e-12
    assert measure.loop_error_pct(held, bits, u) < 1e-9


@pytest.mark.parametrize("leak_fs", [4e-3, -2e-3])
def test_loop_error_of_chopped_leak(bench, leak_fs):
    # a leak that follows the chop lands at DC, one that does not lands at fs/2
    u = np.full(143, 0.3)
    held, bits = bench.error_feedback_loop(u, CHOP * 0.15 * leak_fs)
    assert measure.loop_error_pct(held, bits, u) == pytest.approx(100 * abs(leak_fs), rel=1e-9)
    assert measure.loop_residual_rms(held, bits, u) == pytest.approx(0.15 * abs(leak_fs), rel=1e-4)

    clean, clean_bits = bench.error_feedback_loop(u)
    shift = measure.weighted_mean(bits) - measure.weighted_mean(clean_bits)
    assert shift == pytest.approx(leak_fs, abs=2e-4)


def test_loop_error_ignores_constant_leak(bench):
    u = np.full(143, -0.5)
    held, bits = bench.error_feedback_loop(u, np.full(143, 1e-3))
    assert measure.loop_residual_rms(held, bits, u) < 1e-12
    assert measure.loop_error_pct(held, bits, u) < 1e-3


def test_loop_error_weights_by_window(bench):
    rng = np.random.default_rng(7)
    leak = 300e-6 * rng.standard_normal(143)
    u = 0.7 * np.ones(143)
    held, bits = bench.error_feedback_loop(u, leak)
    referred = CHOP * leak / 0.15
    expected = 100 * abs(np.dot(measure.sinc3_window(), referred[16:143]))
    assert measure.loop_error_pct(held, bits, u) == pytest.approx(expected, rel=1e-9)


def test_loop_error_of_other_full_scale(bench):
    u = np.full(143, 0.5)
    held, bits = bench.error_feedback_loop(u, CHOP * 0.3 * 1e-3, fs_volts=1.2)
    assert measure.loop_error_pct(held, bits, u, fs_volts=1.2) == pytest.approx(0.1, rel=1e-9)


def test_loop_error_with_sign_swapped_held(bench):
    u = np.full(143, 0.5)
    held, bits = bench.error_feedback_loop(u)
    residual = measure.loop_residual(-held, bits, u)
    assert np.sqrt(np.mean(residual ** 2)) > np.sqrt(np.mean(held ** 2))


@pytest.mark.parametrize("held, bits, u", [
    (np.zeros(143), np.ones(142), np.zeros(143)),
    (np.zeros(143), np.ones(143), np.zeros(144)),
    (np.zeros(142), np.ones(142), np.zeros(142)),
    (np.zeros(143), np.full(143, 0.5), np.zeros(143)),
])
def test_loop_error_rejects(held, bits, u):
    with pytest.raises(MeasureError):
        measure.loop_error_pct(held, bits, u)
    with pytest.raises(MeasureError):
        measure.loop_residual_rms(held, bits, u)


# loop coefficients

def leaky_loop(u, k=0.25, a1=2.0, a2=1.0, offset=0.0, chopped=0.0, fs_volts=0.6, k_input=None):
    # s[n] = c FS (k_input u - k b) - a1 s[n-1] - a2 s[n-2], the comparator's weights exact
    k_input = k if k_input is None else k_input
    held = np.zeros(len(u))
    bits = np.zeros(len(u))
    last = before = 0.0
    for n, x in enumerate(u):
        chop = 1.0 if n % 2 == 0 else -1.0
        bits[n] = 1.0 if x - chop * (2 * last + before) / (0.25 * fs_volts) >= 0 else -1.0
        held[n] = (chop * (fs_volts * (k_input * x - k * bits[n]) + chopped) - a1 * last
                   - a2 * before + offset)
        last, before = held[n], last
    return held, bits


SLOW_RAMP = np.linspace(-0.8, 0.8, 48)


@pytest.mark.parametrize("k, a1, a2", [(0.2493, 2.0074, 1.0061), (0.251, 1.9985, 0.9992)])
def test_loop_fit_recovers_the_coefficients(k, a1, a2):
    held, bits = leaky_loop(SLOW_RAMP, k, a1, a2, offset=-60e-6, chopped=100e-6)
    fit = measure.loop_fit(held, bits, SLOW_RAMP)
    assert fit.k == pytest.approx(k, abs=1e-10)
    assert fit.k_input == fit.k
    assert fit.a1 == pytest.approx(a1, abs=1e-10)
    assert fit.a2 == pytest.approx(a2, abs=1e-10)
    assert fit.ntf1 == pytest.approx(1 - a1 + a2, abs=1e-10)
    assert fit.held_offset_v == pytest.approx(-60e-6, abs=1e-12)
    assert fit.chopped_offset_v == pytest.approx(100e-6, abs=1e-12)
    assert fit.residual_v < 1e-12


def test_loop_fit_with_an_input_coefficient_of_its_own():
    held, bits = leaky_loop(SLOW_RAMP, k=0.2497, a1=2.0004, a2=1.0008, offset=-60e-6,
                            chopped=20e-6, k_input=0.25)
    fit = measure.loop_fit(held, bits, SLOW_RAMP, separate_input=True)
    assert (fit.k, fit.k_input) == pytest.approx((0.2497, 0.25), abs=1e-10)
    assert (fit.a1, fit.a2) == pytest.approx((2.0004, 1.0008), abs=1e-10)
    assert fit.ntf1 == pytest.approx(4e-4, abs=1e-10)
    assert fit.chopped_offset_v == pytest.approx(20e-6, abs=1e-12)

    # fitted jointly, the difference is left over, mostly against the input
    joint = measure.loop_fit(held, bits, SLOW_RAMP)
    assert joint.residual_v > 1e-5


def test_loop_fit_at_dc_takes_the_input_difference_as_an_offset():
    u = np.full(143, 0.5)
    held, bits = leaky_loop(u, k=0.2497, k_input=0.25)
    fit = measure.loop_fit(held, bits, u)
    assert fit.k == pytest.approx(0.2497, abs=1e-10)
    assert fit.chopped_offset_v == pytest.approx(0.6 * 0.5 * 3e-4, abs=1e-12)
    with pytest.raises(MeasureError, match="do not determine"):
        measure.loop_fit(held, bits, u, separate_input=True)


def test_loop_fit_of_the_ideal_loop_at_dc(bench):
    u = np.full(143, 0.5)
    held, bits = bench.error_feedback_loop(u)
    fit = measure.loop_fit(held, bits, u)
    assert (fit.k, fit.a1, fit.a2) == pytest.approx((0.25, 2.0, 1.0), abs=1e-10)
    assert abs(fit.ntf1) < 1e-10


def test_loop_fit_sign_of_the_leak():
    # a strong s[n-1] path leaks with NTF(1) < 0, a strong s[n-2] path with NTF(1) > 0
    held, bits = leaky_loop(SLOW_RAMP, a1=2.002)
    assert measure.loop_fit(held, bits, SLOW_RAMP).ntf1 == pytest.approx(-2e-3, abs=1e-10)
    held, bits = leaky_loop(SLOW_RAMP, a2=1.002)
    assert measure.loop_fit(held, bits, SLOW_RAMP).ntf1 == pytest.approx(2e-3, abs=1e-10)


def test_loop_fit_of_other_full_scale():
    held, bits = leaky_loop(SLOW_RAMP, k=0.2493, fs_volts=1.2)
    fit = measure.loop_fit(held, bits, SLOW_RAMP, fs_volts=1.2)
    assert fit.k == pytest.approx(0.2493, abs=1e-10)
    assert measure.loop_fit(held, bits, SLOW_RAMP).k == pytest.approx(2 * 0.2493, abs=1e-10)


def test_loop_fit_with_the_chop_a_cycle_late_reads_a_negative_k():
    held, bits = leaky_loop(SLOW_RAMP)
    assert measure.loop_fit(-held, bits, SLOW_RAMP).k == pytest.approx(-0.25, abs=1e-10)


@pytest.mark.parametrize("held, bits, u", [
    (np.zeros(48), np.ones(47), SLOW_RAMP),
    (np.zeros(48), np.ones(48), np.zeros(49)),
    (np.zeros(48), np.full(48, 0.5), SLOW_RAMP),
    (np.full(48, np.nan), np.ones(48), SLOW_RAMP),
])
def test_loop_fit_rejects(held, bits, u):
    with pytest.raises(MeasureError):
        measure.loop_fit(held, bits, u)


def test_loop_fit_needs_24_cycles_after_the_skipped_ones():
    held, bits = leaky_loop(SLOW_RAMP[:28], a1=2.001)
    assert measure.loop_fit(held, bits, SLOW_RAMP[:28]).a1 == pytest.approx(2.001, abs=1e-10)
    with pytest.raises(MeasureError, match="needs 24"):
        measure.loop_fit(held[:27], bits[:27], SLOW_RAMP[:27])
    with pytest.raises(MeasureError, match="needs 24"):
        measure.loop_fit(held, bits, SLOW_RAMP[:28], skip=5)


def test_loop_fit_rejects_a_loop_that_never_toggles():
    # a saturated quantizer leaves u - b and the constants tied together
    u = np.full(48, 0.3)
    held = np.linspace(0.0, 1.0, 48) ** 2
    with pytest.raises(MeasureError, match="do not determine"):
        measure.loop_fit(held, np.ones(48), u)


# settling

def exponential_step(start, end, tau, level, step=0.25e-9):
    time = [start - 20e-9, start]
    t = start
    while t < end:
        t = min(t + step, end)
        time.append(t)
        step = 0.7e-9 if step < 0.5e-9 else 0.2e-9
    time = np.array(time)
    values = np.where(time > start, level * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, values


def exact_settling(tau, length, tol):
    tail = math.exp(-length / tau)
    return -tau * math.log(tol + (1 - tol) * tail)


@pytest.mark.parametrize("level", [0.95, -0.95])
def test_settling_of_exponential(level):
    tau = 20e-9
    time, values = exponential_step(100e-9, 400e-9, tau, level)
    result = measure.settling_time(time, values, 100e-9, 400e-9, 5e-4)
    assert result == pytest.approx(exact_settling(tau, 300e-9, 5e-4), rel=1e-3)
    assert result == pytest.approx(tau * math.log(2000), rel=1e-3)


def test_settling_takes_last_excursion():
    time = np.array([0.0, 10, 50, 51, 52, 100]) * 1e-9
    values = np.array([0.0, 1.0, 1.0, 1.01, 1.0, 1.0])
    assert measure.settling_time(time, values, 0.0, 100e-9, 5e-4) == pytest.approx(51.95e-9)
    assert measure.settling_time(time, values, 2e-9, 100e-9, 5e-4) == pytest.approx(49.95e-9)


def test_settling_inside_band_is_zero():
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.array([1.0002, 0.9998, 1.0])
    assert measure.settling_time(time, values, 0.0, 2e-9, 5e-4) == 0.0


@pytest.mark.parametrize("taus", [(20e-9, 12e-9), (12e-9, 20e-9)])
def test_worst_settling_over_intervals(taus):
    first_time, first_values = exponential_step(100e-9, 400e-9, taus[0], 0.95)
    second_time, second_values = exponential_step(600e-9, 900e-9, taus[1], -0.95)
    time = np.concatenate((first_time, second_time))
    values = np.concatenate((first_values, second_values))
    intervals = [(100e-9, 400e-9), (600e-9, 900e-9)]
    result = measure.worst_settling_time(time, values, intervals, 5e-4)
    assert result == pytest.approx(exact_settling(20e-9, 300e-9, 5e-4), rel=1e-3)


def test_settling_to_zero_is_an_error():
    with pytest.raises(MeasureError):
        measure.settling_time(np.array([0.0, 1.0]), np.array([1.0, 0.0]), 0.0, 1.0, 0.02)


def test_settling_interval_outside_data():
    with pytest.raises(MeasureError):
        measure.settling_time(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 1.5, 0.02)


# settled value of a compute tail

def tail(final, residual, tau, end=200e-9):
    time = np.linspace(0, end, 2001)
    return time, final * (1 - residual * np.exp(-(time - end) / tau))


@pytest.mark.parametrize("final", [0.95, -0.3])
def test_settled_value_of_an_exponential(final):
    time, vod = tail(final, 2e-4, 18e-9)
    assert measure.settled_value(time, vod, 200e-9) == pytest.approx(final, abs=2e-8)


def test_settled_value_of_a_flat_tail():
    time = np.linspace(0, 200e-9, 2001)
    vod = 0.3 + 1e-6 * np.sin(time / 3e-9)
    assert measure.settled_value(time, vod, 200e-9) == pytest.approx(vod[-1], abs=1e-12)


def test_settled_value_of_an_overshoot_coming_back():
    # a 0.3 V output turning back from an overshoot, whose motion still grows: the last motion
    # is extrapolated once
    time = np.linspace(0, 200e-9, 2001)
    vod = 0.3 - 40e-6 * np.clip((time - 150e-9) / 50e-9, 0, None) ** 2
    v1, v3 = np.interp([181e-9, 200e-9], time, vod)
    assert measure.settled_value(time, vod, 200e-9) == pytest.approx(2 * v3 - v1, abs=1e-12)


@pytest.mark.parametrize("shape", ["growing", "ringing"])
def test_settled_value_refuses_other_tails(shape):
    time = np.linspace(0, 200e-9, 2001)
    if shape == "growing":
        vod = 0.9 + 1e-2 * np.exp((time - 200e-9) / 20e-9)
    else:
        vod = 0.9 + 1e-2 * np.cos(2 * np.pi * time / 19e-9)
    with pytest.raises(MeasureError):
        measure.settled_value(time, vod, 200e-9)


# power

def test_power_time_average_on_uneven_steps():
    time = np.array([0.0, 0.6, 0.62, 0.64, 1.0, 1.2, 2.0]) * 1e-6
    current = np.array([0.0, 60, 62, 64, 100, 100, 100]) * 1e-6
    voltage = np.full_like(time, 1.8)
    watts = measure.average_power(time, voltage, current, 0.5e-6, 1.5e-6)
    assert watts == pytest.approx(1.8 * 87.5e-6, rel=1e-9)


def test_power_with_varying_voltage():
    time = np.array([0.0, 0.3, 2.0]) * 1e-6
    voltage = 1.2 + 0.05e6 * time
    current = np.full_like(time, -0.5e-6)
    watts = measure.average_power(time, voltage, current, 0.5e-6, 1.5e-6)
    assert watts == pytest.approx(-1.25 * 0.5e-6, rel=1e-9)


# linear swing

def test_gain_of_linear_sweep():
    vid = np.array([-1e-3, -0.2e-3, 0.0, 0.5e-3, 1e-3])
    gain = measure.incremental_gain_db(vid, 2000 * vid)
    assert np.allclose(gain, 20 * math.log10(2000))


@pytest.mark.parametrize("high, low", [(1.2, 0.8), (0.8, 1.2)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_swing_takes_smaller_side(bench, high, low, sign):
    vid, vod = bench.tanh_sweep(1e4, high, low, offset=0.1e-3, sign=sign)
    swing = measure.linear_swing(vid, vod)
    assert swing == pytest.approx(bench.tanh_swing(1e4, 0.8), abs=1e-3)


def test_swing_of_descending_sweep(bench):
    vid, vod = bench.tanh_sweep(1e4, 1.2, 1.0)
    swing = measure.linear_swing(vid[::-1], vod[::-1])
    assert swing == pytest.approx(bench.tanh_swing(1e4, 1.0), abs=1e-3)


def test_swing_is_zero_below_limit_at_centre(bench):
    vid, vod = bench.tanh_sweep(1500, 1.2, 1.2, span=5e-3)
    assert measure.linear_swing(vid, vod) == 0.0


def test_swing_limit_is_66_db(bench):
    vid, vod = bench.tanh_sweep(10 ** (67 / 20), 1.0, 1.0)
    assert measure.linear_swing(vid, vod) == pytest.approx(bench.tanh_swing(10 ** (67 / 20), 1.0),
                                                           abs=2e-3)
    assert measure.linear_swing(vid, vod, min_gain_db=68.0) == 0.0


def test_swing_needs_monotonic_sweep():
    with pytest.raises(MeasureError):
        measure.linear_swing(np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 1.0, 1.0, 2.0]))


# file readers

def test_read_table(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(
        " time           bit            held          \n"
        " 0.0000000e+00  1.8000000e+00 -2.2204460e-16 \n"
        " 3.0000000e-13  1.8000000e+00  0.0000000e+00 \n")
    table = measure.read_table(path)
    assert list(table) == ["time", "bit", "held"]
    assert table["time"][1] == 3e-13
    assert table["held"][0] == -2.220446e-16


@pytest.mark.parametrize("text", [
    "",
    " time  bit \n 0.0  1.8 \n",
    " time  bit \n 0.0  1.8 \n 1.0 \n",
    " time  bit \n 0.0  1.8 \n 1.0  x1.8 \n",
    " time  bit \n 0.0  1.8 \n 1.0  nan \n",
    " time  time \n 0.0  1.8 \n 1.0  1.8 \n",
])
def test_read_table_rejects(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_read_meta(tmp_path):
    path = tmp_path / "meta.txt"
    path.write_text("period = 3.90625E-07\nvdd=1.8\n\nextra = -2e3\n")
    assert measure.read_meta(path) == {"period": 3.90625e-07, "vdd": 1.8, "extra": -2000.0}


@pytest.mark.parametrize("text", [
    "",
    "period 3.90625E-07\n",
    "period = 2.56meg\n",
    "period = nan\n",
    "period = 1\nperiod = 2\n",
])
def test_read_meta_rejects(tmp_path, text):
    path = tmp_path / "meta.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_meta(path)


def test_meta_intervals():
    meta = {"start_2": 3.0, "end_1": 2.0, "start_1": 1.0, "end_2": 4.0, "other": 0.0}
    assert measure.meta_intervals(meta) == [(1.0, 2.0), (3.0, 4.0)]
    with pytest.raises(MeasureError):
        measure.meta_intervals({"start_1": 1.0, "end_1": 2.0, "start_2": 3.0})
    with pytest.raises(MeasureError):
        measure.meta_intervals({"start_1": 1.0})
