import io
import math

import numpy as np
import pytest

from helpers import injection_ratios, two_pole, two_pole_margin
from metia.measure import (MeasureError, at_frequency, cubic_resample, find_pulses, first_fall,
                           harmonic_amplitudes, last_cycles, loop_gain, phase_margin,
                           print_figures, pulse_steps, window_mean)

SWEEP = np.logspace(3, 10, 351)


# FREQUENCY SWEEPS

def test_at_frequency_is_linear_in_log_frequency():
    level = 20 * np.log10(SWEEP)
    assert at_frequency(SWEEP, level, 1e6) == pytest.approx(120)
    assert at_frequency(SWEEP, level, 3.3e6) == pytest.approx(20 * math.log10(3.3e6))


@pytest.mark.parametrize("target", [1e2, 2e10])
def test_at_frequency_outside(target):
    with pytest.raises(MeasureError, match="outside the sweep"):
        at_frequency(SWEEP, np.zeros(SWEEP.size), target)


def test_first_fall_first_order():
    corner = 80e6
    level = -10 * np.log10(1 + (SWEEP / corner) ** 2)
    frequency, = first_fall(SWEEP, level, -3.0103, 1e6)
    assert frequency == pytest.approx(corner, rel=2e-3)


def test_first_fall_takes_the_first():
    # dips below the level at 10 MHz, recovers, falls again at 1 GHz
    level = np.where((SWEEP > 9e6) & (SWEEP < 2e7), -6.0, 0.0) - 6.0 * (SWEEP > 1e9)
    frequency, = first_fall(SWEEP, level, -3.0, 1e6)
    assert 8e6 < frequency < 1e7


def test_first_fall_beyond_sweep():
    level = -10 * np.log10(1 + (SWEEP / 1e11) ** 2)
    with pytest.raises(MeasureError, match="stays above"):
        first_fall(SWEEP, level, -3.0, 1e6)


def test_first_fall_companion():
    level = -SWEEP / 1e8
    phase = np.log10(SWEEP)
    frequency, value = first_fall(SWEEP, level, -1.0, 1e6, phase)
    assert frequency == pytest.approx(1e8, rel=1e-2)
    assert value == pytest.approx(8.0, abs=1e-3)


# LOOP GAIN

def test_loop_gain_from_injection_ratios():
    forward = two_pole(SWEEP, 1000, 1e5, 5e7)
    source_impedance = 2e3 * (1 + 1j * SWEEP / 3e8)
    load_impedance = 5e3 / (1 + 1j * SWEEP / 1e8)
    tv, ti = injection_ratios(forward, source_impedance, load_impedance)
    expected = forward * load_impedance / (source_impedance + load_impedance)
    np.testing.assert_allclose(loop_gain(tv, ti), expected, rtol=1e-9)


@pytest.mark.parametrize("second_pole", [20e6, 100e6, 1e9])
def test_phase_margin_two_pole(second_pole):
    start, unity, margin = phase_margin(SWEEP, two_pole(SWEEP, 300, 1e5, second_pole))
    expected_unity, expected_margin = two_pole_margin(300, 1e5, second_pole)
    assert start.real == pytest.approx(300, rel=1e-3)
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.05)


def test_phase_margin_negative_when_unstable():
    # three equal poles: phase passes -180 deg before the unity crossing
    gain = 100 / (1 + 1j * SWEEP / 1e6) ** 3
    _, unity, margin = phase_margin(SWEEP, gain)
    expected_unity = 1e6 * math.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(expected_unity / 1e6))
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.1)


def test_phase_margin_positive_feedback():
    with pytest.raises(MeasureError, match="no negative feedback"):
        phase_margin(SWEEP, -two_pole(SWEEP, 300, 1e5, 1e8))


def test_phase_margin_small_gain():
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin(SWEEP, two_pole(SWEEP, 0.8, 1e5, 1e8))


def test_phase_margin_no_crossing():
    with pytest.raises(MeasureError, match="stays above"):
        phase_margin(SWEEP, two_pole(SWEEP, 300, 1e9, 1e12))


# TRANSIENT RECORDS

def jittered_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)


def test_cubic_resample_non_uniform():
    time = jittered_time(4e-6, 800)
    values = np.sin(2 * np.pi * 1e6 * time)
    targets = np.linspace(0.1e-6, 3.9e-6, 5000)
    error = cubic_resample(time, values, targets) - np.sin(2 * np.pi * 1e6 * targets)
    assert np.max(np.abs(error)) < 1e-6


def test_harmonic_amplitudes():
    time = jittered_time(6e-6, 3000)
    values = (0.3 + 0.2 * np.sin(2 * np.pi * 1e6 * time + 0.4)
              + 0.01 * np.cos(2 * np.pi * 2e6 * time) + 0.003 * np.sin(2 * np.pi * 7e6 * time))
    samples = last_cycles(time, values, 1e6, 4, points_per_cycle=256)
    amplitudes = harmonic_amplitudes(samples, 4, range(1, 11))
    expected = np.zeros(10)
    expected[[0, 1, 6]] = [0.2, 0.01, 0.003]
    np.testing.assert_allclose(amplitudes, expected, atol=1e-7)


def test_last_cycles_short_record():
    time = np.linspace(0, 3.5e-6, 1000)
    with pytest.raises(MeasureError, match="3.500 cycles, 4 needed"):
        last_cycles(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 4)


def test_last_cycles_exact_length():
    time = np.linspace(0, 4e-6, 1000)
    samples = last_cycles(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 4, points_per_cycle=256)
    assert samples.size == 1024
    assert samples[0] == pytest.approx(0, abs=1e-6)


def test_window_mean():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 6.0])
    assert window_mean(time, values, 0.0, 4.0) == pytest.approx((1 + 4 + 4) / 4)
    assert window_mean(time, values, 0.5, 1.5) == pytest.approx(0.75 + 1.0)
    with pytest.raises(MeasureError):
        window_mean(time, values, 3.0, 5.0)


def pulse_train(level, edges, stop, rise=2e-9):
    """Piecewise-linear record: edges lists (time, new level) pairs."""
    points = [(0.0, level)]
    for time, new_level in edges:
        points += [(time, points[-1][1]), (time + rise, new_level)]
    points.append((stop, points[-1][1]))
    corners, levels = np.array(points).T
    time = np.union1d(jittered_time(stop, 4000), corners)
    return time, np.interp(time, corners, levels)


@pytest.mark.parametrize("sign", [1, -1])
def test_find_pulses_both_polarities(sign):
    time, current = pulse_train(sign * 1e-7, [(2e-6, sign * 2.1e-6), (7e-6, sign * 1e-7),
                                              (12e-6, sign * 10.1e-6), (17e-6, sign * 1e-7)], 20e-6)
    pulses = find_pulses(time, current)
    assert len(pulses) == 2
    assert pulses[0] == pytest.approx((2.001e-6, 7.001e-6), abs=2e-10)
    assert pulses[1] == pytest.approx((12.001e-6, 17.001e-6), abs=2e-10)


def test_find_pulses_drops_glitch_and_open_end():
    time, current = pulse_train(0.0, [(2e-6, 1e-5), (7e-6, 0.0), (9e-6, 1e-5), (9.05e-6, 0.0),
                                      (12e-6, 1e-5)], 14e-6)
    pulses = find_pulses(time, current)
    assert len(pulses) == 1
    assert pulses[0][0] == pytest.approx(2.001e-6, abs=2e-10)


def test_find_pulses_flat():
    with pytest.raises(MeasureError, match="no pulse"):
        find_pulses(np.linspace(0, 1e-5, 100), np.full(100, 1e-7))


def test_pulse_steps():
    time, current = pulse_train(0.0, [(2e-6, -2e-6), (7e-6, 0.0), (12e-6, -1e-5), (17e-6, 0.0)],
                                20e-6)
    output = 0.3 + 2e4 * current
    output[(time > 12e-6) & (time < 16e-6)] += 0.5    # settles before the last 20 %
    steps = pulse_steps(time, current, output)
    assert [step[0] for step in steps] == pytest.approx([2.001e-6, 12.001e-6], abs=2e-10)
    for _, current_step, output_step in steps:
        assert output_step / current_step == pytest.approx(2e4, rel=1e-3)


def test_pulse_steps_keep_edges_out():
    # slow current edges and an output that settles late: the steps must still be exact
    time, current = pulse_train(0.0, [(2e-6, -2e-6), (7e-6, 0.0)], 10e-6, rise=40e-9)
    output = np.where((time > 2.5e-6) & (time < 7.2e-6), 0.3 - 0.04, 0.3)
    steps = pulse_steps(time, current, output)
    assert len(steps) == 1
    _, current_step, output_step = steps[0]
    assert current_step == pytest.approx(-2e-6, rel=1e-4)
    assert output_step == pytest.approx(-0.04, rel=1e-4)


# REPORTING

def test_print_figures_format():
    stream = io.StringIO()
    print_figures({"zt_sens_dbohm": 86.02059991, "bw_sens_mhz": 1.25e-3}, stream)
    assert stream.getvalue() == "zt_sens_dbohm = 86.0206\nbw_sens_mhz = 0.00125\n"


def test_print_figures_refuses_nan():
    stream = io.StringIO()
    with pytest.raises(MeasureError):
        print_figures({"a": 1.0, "b": float("nan")}, stream)
    assert stream.getvalue() == ""
