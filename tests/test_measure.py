import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = measure.CLOCK_PERIOD


def square(time, low, high, period=PERIOD):
    return np.where((time % period) < period / 2, high, low)


# CLOCK AVERAGING

def test_clock_average_of_square_wave_is_its_mean():
    time = np.linspace(0, 20 * PERIOD, 20001)
    ends, mean = measure.clock_average(time, square(time, 9.9, 10.1))
    assert ends[0] == pytest.approx(PERIOD, rel=1e-3)
    assert np.all(np.abs(mean - 10.0) < 2e-3)


def test_clock_average_follows_a_ramp_half_a_period_late():
    time = np.linspace(0, 10 * PERIOD, 5001)
    slope = 1e6
    ends, mean = measure.clock_average(time, slope * time)
    assert mean[-1] == pytest.approx(slope * (ends[-1] - PERIOD / 2), rel=1e-6)


def test_clock_average_rejects_a_short_run():
    time = np.linspace(0, PERIOD / 2, 11)
    with pytest.raises(MeasureError):
        measure.clock_average(time, time)


def test_interval_mean_is_exact_for_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 4.0])
    assert measure.interval_mean(time, value, 0.5, 1.5) == pytest.approx(2.0)


def test_whole_periods_ends_at_stop():
    start, stop = measure.whole_periods(1e-6, 1e-6 + 3.5 * PERIOD)
    assert stop - start == pytest.approx(3 * PERIOD)
    with pytest.raises(MeasureError):
        measure.whole_periods(0.0, 0.5 * PERIOD)


# STEP RESPONSE

def test_settle_time_of_an_exponential():
    tau = 1e-6
    time = np.linspace(0, 10e-6, 100001)
    value = 10.0 * (1 - np.exp(-time / tau))
    settled = measure.settle_time(time, value, 10.0, 0.02, 0.0)
    assert settled == pytest.approx(tau * math.log(50), rel=1e-3)


def test_settle_time_counts_from_start():
    tau = 1e-6
    time = np.linspace(0, 10e-6, 100001)
    value = np.where(time < 1e-6, 0.0, 10.0 * (1 - np.exp(-(time - 1e-6) / tau)))
    assert measure.settle_time(time, value, 10.0, 0.02, 1e-6) == pytest.approx(tau * math.log(50), rel=1e-3)


def test_settle_time_sees_a_late_excursion():
    time = np.linspace(0, 10e-6, 10001)
    value = np.full_like(time, 10.0)
    value[(time > 6e-6) & (time < 7e-6)] = 10.5
    assert measure.settle_time(time, value, 10.0, 0.02, 0.0) == pytest.approx(7e-6, rel=1e-3)


def test_settle_time_of_a_run_that_never_settles_is_the_whole_run():
    time = np.linspace(0, 5e-6, 501)
    value = np.full_like(time, 9.0)
    assert measure.settle_time(time, value, 10.0, 0.02, 1e-6) == pytest.approx(4e-6)


def test_droop_is_positive_below_the_level_and_finds_the_dip():
    time = np.linspace(0, 4e-6, 4001)
    value = 10.0 - 0.4 * np.exp(-((time - 2.3e-6) / 0.1e-6) ** 2) * (time > 2e-6)
    depth, when = measure.droop(time, value, 2e-6, 10.0)
    assert depth == pytest.approx(0.4, rel=1e-3)
    assert when == pytest.approx(2.3e-6, rel=1e-3)


def test_droop_ignores_dips_before_the_step():
    time = np.linspace(0, 4e-6, 4001)
    value = np.full_like(time, 10.0)
    value[(time > 0.5e-6) & (time < 0.6e-6)] = 9.0
    value[(time > 3.0e-6) & (time < 3.1e-6)] = 9.7
    depth, _ = measure.droop(time, value, 2e-6, 10.0)
    assert depth == pytest.approx(0.3)


def test_overshoot_height_and_count():
    time = np.linspace(0, 10e-6, 10001)
    value = np.full_like(time, 10.0)
    value[(time > 2e-6) & (time < 3e-6)] = 10.12
    value[(time > 5e-6) & (time < 6e-6)] = 10.05
    value[(time > 7e-6) & (time < 8e-6)] = 10.01
    height, count = measure.overshoot(time, value, 10.0, 1e-6)
    assert height == pytest.approx(0.12)
    assert count == 2


def test_overshoot_is_the_larger_in_either_order():
    time = np.linspace(0, 10e-6, 10001)
    for first, second in ((10.12, 10.05), (10.05, 10.12)):
        value = np.full_like(time, 10.0)
        value[(time > 2e-6) & (time < 3e-6)] = first
        value[(time > 5e-6) & (time < 6e-6)] = second
        height, count = measure.overshoot(time, value, 10.0, 1e-6)
        assert height == pytest.approx(0.12)
        assert count == 2


def test_overshoot_of_a_monotonic_rise_is_zero():
    time = np.linspace(0, 10e-6, 1001)
    value = 10.0 * (1 - np.exp(-time / 1e-6))
    assert measure.overshoot(time, value, 10.0, 0.0) == (0.0, 0)


def test_overshoot_counts_one_that_starts_above():
    time = np.linspace(0, 1e-6, 101)
    value = np.where(time < 0.5e-6, 10.1, 10.0)
    assert measure.overshoot(time, value, 10.0, 0.0)[1] == 1


# STEADY STATE

def test_peak_to_peak_of_a_square_wave():
    time = np.linspace(0, 10 * PERIOD, 10001)
    assert measure.peak_to_peak(time, square(time, 9.95, 10.03), 2 * PERIOD, 8 * PERIOD) == pytest.approx(0.08)


def test_peak_to_peak_rejects_a_window_outside_the_run():
    time = np.linspace(0, PERIOD, 101)
    with pytest.raises(MeasureError):
        measure.peak_to_peak(time, time, 0.0, 2 * PERIOD)


def test_efficiency_uses_mean_power():
    time = np.linspace(0, 4 * PERIOD, 4001)
    output = np.full_like(time, 2e-3)
    drawn = square(time, 0.0, 10e-3)
    assert measure.efficiency(time, output, drawn, 0.0, 4 * PERIOD) == pytest.approx(0.4, rel=1e-3)


def test_efficiency_needs_power_drawn():
    time = np.linspace(0, PERIOD, 11)
    with pytest.raises(MeasureError):
        measure.efficiency(time, np.ones(11), np.zeros(11), 0.0, PERIOD)


# TIMING

def test_crossings_in_both_directions():
    time = np.linspace(0, 2 * PERIOD, 2001)
    wave = np.sin(2 * np.pi * time / PERIOD)
    assert measure.crossings(time, wave, 0.5, rising=True)[0] == pytest.approx(PERIOD / 12, rel=1e-3)
    assert measure.crossings(time, wave, 0.5, rising=False)[0] == pytest.approx(5 * PERIOD / 12, rel=1e-3)


def trapezoid_phase(time, delay, edge):
    phase = (time - delay) % PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return np.where(phase < PERIOD / 2, rise, 1 - fall)


def test_phase_skew_of_complementary_phases_is_the_delay():
    time = np.linspace(0, 8 * PERIOD, 80001)
    first = trapezoid_phase(time, 0.0, 0.5e-9)
    second = 1 - trapezoid_phase(time, 0.3e-9, 0.5e-9)
    assert measure.phase_skew(time, first, second, 0.5, PERIOD) == pytest.approx(0.3e-9, rel=1e-2)


def test_phase_skew_takes_the_worse_direction_in_either_order():
    time = np.linspace(0, 8 * PERIOD, 80001)
    first = trapezoid_phase(time, 0.0, 0.5e-9)
    second = np.where(
        (time % PERIOD) < PERIOD / 2,
        1 - trapezoid_phase(time, 0.1e-9, 0.5e-9),
        1 - trapezoid_phase(time, 0.4e-9, 0.5e-9),
    )
    forward = measure.phase_skew(time, first, second, 0.5, PERIOD)
    backward = measure.phase_skew(time, second, first, 0.5, PERIOD)
    assert forward == pytest.approx(backward)
    assert forward > 0.35e-9


def test_phase_skew_without_edges_fails():
    time = np.linspace(0, PERIOD, 101)
    with pytest.raises(MeasureError):
        measure.phase_skew(time, np.zeros(101), np.ones(101), 0.5, 0.0)


def test_linear_fit_slope_sign():
    slope, intercept = measure.linear_fit([0, 100e-6, 200e-6], [11.0, 10.45, 9.9])
    assert slope == pytest.approx(-5500.0)
    assert intercept == pytest.approx(11.0)
    with pytest.raises(MeasureError):
        measure.linear_fit([1.0, 1.0], [2.0, 3.0])


# INPUT FILES

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    path = write(tmp_path / "run.txt", " time v(vout) i(vload)\n 0 1 2\n 1e-9 3 4\n")
    data = measure.read_wrdata(path, ["v(vout)", "i(vload)"])
    assert list(data["time"]) == [0.0, 1e-9]
    assert list(data["v(vout)"]) == [1.0, 3.0]


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(vout)\n",
        " time v(vin)\n 0 1\n 1e-9 2\n",
        " time v(vout)\n 0 1\n 1e-9\n",
        " time v(vout)\n 0 1\n 1e-9 nan\n",
        " time v(vout)\n 0 1\n 1e-9 one\n",
        " time v(vout)\n 1e-9 1\n 0 2\n",
    ],
)
def test_read_wrdata_refuses_bad_files(tmp_path, text):
    path = write(tmp_path / "run.txt", text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(vout)"])


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(vout)"])


# LOOP GAIN

def two_pole_loop(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(2, 9, 3501)
    gain = two_pole_loop(frequency, 1000.0, 1e4, 10e6)
    crossover, margin = measure.phase_margin(frequency, gain)
    expected = 10e6 * math.sqrt((math.sqrt(1 + 4 * (1000 * 1e4 / 10e6) ** 2) - 1) / 2)
    assert crossover == pytest.approx(expected, rel=1e-2)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(crossover / 10e6)) - 0.06, abs=0.3)


def test_phase_margin_falls_when_the_second_pole_moves_in():
    frequency = np.logspace(2, 9, 3501)
    _, wide = measure.phase_margin(frequency, two_pole_loop(frequency, 1000.0, 1e4, 40e6))
    _, narrow = measure.phase_margin(frequency, two_pole_loop(frequency, 1000.0, 1e4, 5e6))
    assert wide > 70 > 60 > narrow


def test_loop_gain_is_recovered_from_the_closed_loop_response():
    frequency = np.logspace(2, 9, 701)
    loop = two_pole_loop(frequency, 1000.0, 1e4, 10e6)
    closed = 1.7 * loop / (1 + loop)
    recovered = measure.loop_gain_from_closed_loop(closed)
    _, margin = measure.phase_margin(frequency[1:], recovered)
    _, expected = measure.phase_margin(frequency, loop)
    assert margin == pytest.approx(expected, abs=0.5)


def test_phase_margin_refuses_a_loop_that_never_crosses():
    frequency = np.logspace(2, 4, 11)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, np.full(11, 10.0 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, np.full(11, 0.5 + 0j))


def test_phase_margin_ignores_phase_noise_below_crossover():
    frequency = np.logspace(2, 9, 701)
    gain = two_pole_loop(frequency, 1000.0, 1e4, 10e6)
    noisy = gain * np.where(frequency < 1e4, np.exp(1j * np.pi * (frequency % 7 > 3)), 1)
    assert measure.phase_margin(frequency, noisy)[1] == pytest.approx(measure.phase_margin(frequency, gain)[1])


def test_phase_margin_of_an_unstable_loop_is_negative():
    frequency = np.logspace(2, 9, 3501)
    s = 1j * frequency
    gain = 1e6 / ((1 + s / 1e3) * (1 + s / 1e5) * (1 + s / 1e6))
    assert measure.phase_margin(frequency, gain)[1] < 0
