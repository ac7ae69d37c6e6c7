"""Measurement functions against signals with known answers"""

import numpy as np
import pytest

from lpf import measure
from lpf.measure import MeasureError


def sine(freq, seconds, step, amplitude=1.0, phase=0.0):
    time = np.arange(0, seconds, step)
    return time, amplitude * np.sin(2 * np.pi * freq * time + phase)


# Frequency

def test_frequency_of_a_sine():
    time, value = sine(1e6, 20e-6, 1e-9)
    assert measure.frequency(time, value) == pytest.approx(1e6, rel=1e-4)


def test_frequency_tells_double():
    time, value = sine(2e6, 20e-6, 1e-9)
    assert measure.frequency(time, value) == pytest.approx(2e6, rel=1e-4)


def test_frequency_after_start_ignores_earlier_rate():
    time = np.arange(0, 40e-6, 1e-9)
    value = np.where(time < 20e-6, np.sin(2 * np.pi * 0.5e6 * time), np.sin(2 * np.pi * 1.02e6 * time))
    assert measure.frequency(time, value, start=21e-6) == pytest.approx(1.02e6, rel=1e-3)


def test_frequency_needs_crossings():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.zeros_like(time) + 0.3 * time / 1e-6)


# Settling

def test_settling_of_a_rising_exponential():
    time = np.linspace(0, 200e-6, 200001)
    tau, start = 5e-6, 10e-6
    value = 0.6 + 0.1 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    # Band of 1 % of 0.7 V is 7 mV, reached when 0.1 exp(-t/tau) = 0.007
    expected = tau * np.log(0.1 / 0.007)
    settle, final = measure.settling_time(time, value, start)
    assert final == pytest.approx(0.7, rel=1e-6)
    assert settle == pytest.approx(expected, rel=1e-3)


def test_settling_of_a_falling_exponential():
    time = np.linspace(0, 200e-6, 200001)
    tau, start = 8e-6, 5e-6
    value = 0.5 - 0.2 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    expected = tau * np.log(0.2 / 0.003)
    settle, final = measure.settling_time(time, value, start)
    assert final == pytest.approx(0.3, rel=1e-6)
    assert settle == pytest.approx(expected, rel=1e-3)


def test_settling_takes_the_last_excursion():
    time = np.linspace(0, 100e-6, 100001)
    value = np.full_like(time, 0.6)
    value[(time > 40e-6) & (time < 41e-6)] = 0.7
    settle, _ = measure.settling_time(time, value, 5e-6)
    assert settle == pytest.approx(36e-6, abs=2e-9)


def test_settling_fails_when_still_moving():
    time = np.linspace(0, 100e-6, 10001)
    value = 0.6 + 0.1 * time / 100e-6
    with pytest.raises(MeasureError):
        measure.settling_time(time, value, 5e-6)


# Cutoff

def test_cutoff_of_first_order_lowpass():
    freq = np.logspace(3, 8, 501)
    gain = -10 * np.log10(1 + (freq / 1.23e6) ** 2)
    assert measure.cutoff(freq, gain) == pytest.approx(1.23e6, rel=2e-3)


def test_cutoff_of_butterworth_with_gain_offset():
    freq = np.logspace(3, 8, 501)
    gain = -0.4 - 10 * np.log10(1 + (freq / 0.97e6) ** 8)
    assert measure.cutoff(freq, gain) == pytest.approx(0.97e6, rel=2e-3)


def test_cutoff_tells_half_frequency():
    freq = np.logspace(3, 8, 501)
    gain = -10 * np.log10(1 + (freq / 0.5e6) ** 8)
    assert measure.cutoff(freq, gain) == pytest.approx(0.5e6, rel=2e-3)


def test_cutoff_of_highpass_fails():
    freq = np.logspace(3, 8, 501)
    gain = -10 * np.log10(1 + (1e6 / freq) ** 2)
    with pytest.raises(MeasureError):
        measure.cutoff(freq, gain)


# Distortion

def test_distortion_of_second_harmonic():
    time, value = sine(100e3, 50e-6, 10e-9)
    value = value + 0.01 * np.sin(2 * np.pi * 200e3 * time)
    assert measure.harmonic_distortion(time, value, 100e3, 4) == pytest.approx(-40.0, abs=0.05)


def test_distortion_of_two_harmonics():
    time, value = sine(100e3, 50e-6, 10e-9, amplitude=0.1)
    value = value + 0.001 * np.sin(2 * np.pi * 200e3 * time) + 0.001 * np.cos(2 * np.pi * 300e3 * time)
    expected = 20 * np.log10(np.sqrt(2) * 0.01)
    assert measure.harmonic_distortion(time, value, 100e3, 4) == pytest.approx(expected, abs=0.05)


def test_distortion_of_clean_sine_is_low():
    time, value = sine(100e3, 50e-6, 10e-9)
    assert measure.harmonic_distortion(time, value, 100e3, 4) < -150


def test_distortion_needs_uniform_steps():
    time = np.sort(np.random.default_rng(1).uniform(0, 50e-6, 5000))
    with pytest.raises(MeasureError):
        measure.harmonic_distortion(time, np.sin(2 * np.pi * 100e3 * time), 100e3, 4)


# Noise

def test_noise_of_flat_density():
    freq = np.logspace(1, 6, 501)
    density = np.full_like(freq, 100e-9)
    assert measure.integrated_noise(freq, density, 10, 1e6) == pytest.approx(100e-9 * np.sqrt(1e6 - 10), rel=1e-3)


def test_noise_of_flicker_density():
    freq = np.logspace(1, 6, 5001)
    density = 1e-6 / np.sqrt(freq)
    expected = 1e-6 * np.sqrt(np.log(1e6 / 10))
    assert measure.integrated_noise(freq, density, 10, 1e6) == pytest.approx(expected, rel=1e-3)


def test_noise_band_outside_sweep_fails():
    freq = np.logspace(2, 6, 101)
    with pytest.raises(MeasureError):
        measure.integrated_noise(freq, np.ones_like(freq), 10, 1e6)


# Gain at one frequency

def test_gain_at_a_frequency_between_points():
    freq = np.logspace(3, 7, 401)
    gain = -20 * np.log10(freq / 1e3)
    assert measure.gain_at(freq, gain, 1e5) == pytest.approx(-40, abs=1e-9)
    assert measure.gain_at(freq, gain, 2e5) == pytest.approx(-20 * np.log10(200), abs=1e-9)


def test_gain_outside_the_sweep_fails():
    freq = np.logspace(3, 7, 401)
    with pytest.raises(MeasureError):
        measure.gain_at(freq, np.zeros_like(freq), 100)


# Second-order fit

def lowpass(freq, f0, q, gain=1.0):
    s = 1j * freq / f0
    return gain / (s ** 2 + s / q + 1)


FIT_FREQ = np.logspace(3, 7, 401)


@pytest.mark.parametrize("f0, q, gain", [(1e6, 0.5412, 1.0), (1e6, 1.3066, -1.0), (0.93e6, 1.3066, 0.97),
                                         (1.05e6, 0.5412, -1.02)])
def test_fit_returns_the_natural_frequency_and_q(f0, q, gain):
    fitted_f0, fitted_q = measure.second_order(FIT_FREQ, lowpass(FIT_FREQ, f0, q, gain), 2e5, 3e6)
    assert fitted_f0 == pytest.approx(f0, rel=1e-3)
    assert fitted_q == pytest.approx(q, rel=1e-3)


def test_fit_tells_the_sections_apart():
    low = measure.second_order(FIT_FREQ, lowpass(FIT_FREQ, 1e6, 0.5412), 2e5, 3e6)
    high = measure.second_order(FIT_FREQ, lowpass(FIT_FREQ, 1e6, 1.3066), 2e5, 3e6)
    assert low[1] < 0.6 < 1.2 < high[1]


def test_fit_of_a_highpass_fails():
    s = 1j * FIT_FREQ / 1e6
    with pytest.raises(MeasureError):
        measure.second_order(FIT_FREQ, s ** 2 / (s ** 2 + s / 0.7 + 1), 2e5, 3e6)


def test_fit_of_swapped_data_fails():
    response = lowpass(FIT_FREQ, 1e6, 0.5412)
    with pytest.raises(MeasureError):
        measure.second_order(FIT_FREQ, response[::-1], 2e5, 3e6)
    with pytest.raises(MeasureError):
        measure.second_order(FIT_FREQ, response.imag + 1j * response.real, 2e5, 3e6)
    with pytest.raises(MeasureError):
        measure.second_order(FIT_FREQ[::-1], response, 2e5, 3e6)


def test_fit_of_garbled_data_fails():
    response = lowpass(FIT_FREQ, 1e6, 0.5412)
    garbled = response.copy()
    garbled[200] = np.nan
    with pytest.raises(MeasureError):
        measure.second_order(FIT_FREQ, garbled, 2e5, 3e6)
    with pytest.raises(MeasureError):
        measure.second_order(FIT_FREQ, response[:-1], 2e5, 3e6)
    with pytest.raises(MeasureError):
        measure.second_order(FIT_FREQ, response, 5e7, 6e7)
    noisy = response * (1 + 0.1 * np.random.default_rng(7).standard_normal(len(response)))
    with pytest.raises(MeasureError):
        measure.second_order(FIT_FREQ, noisy, 2e5, 3e6)


# Tone amplitude

def test_tone_of_an_uneven_record():
    time = np.sort(np.random.default_rng(3).uniform(0, 30e-6, 60000))
    value = 0.6 + 0.02 * np.cos(2 * np.pi * 1e6 * time - 0.7) + 0.05 * np.sin(2 * np.pi * 1.5e6 * time)
    amplitude = measure.tone(time, value, 1e6, 10)
    assert abs(amplitude) == pytest.approx(0.02, rel=2e-3)
    assert np.angle(amplitude) == pytest.approx(-0.7, abs=5e-3)


def test_tone_tells_double():
    time = np.linspace(0, 30e-6, 30001)
    value = 0.02 * np.sin(2 * np.pi * 2e6 * time)
    assert abs(measure.tone(time, value, 1e6, 10)) < 1e-4
    assert abs(measure.tone(time, value, 2e6, 20)) == pytest.approx(0.02, rel=1e-3)


def test_tone_needs_the_cycles():
    time = np.linspace(0, 5e-6, 5001)
    with pytest.raises(MeasureError):
        measure.tone(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 10)


# Phase margin

def loop(freq, gain, poles):
    response = np.full(len(freq), gain, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * freq / pole
    return response


FREQ = np.logspace(2, 9, 561)


def test_margin_of_two_equal_poles():
    # |T| = 1 where 1 + x^2 = 10, so x = 3 and the margin is 180 - 2 atan(3)
    crossover, margin = measure.phase_margin(FREQ, loop(FREQ, 10, [1e5, 1e5]))
    assert crossover == pytest.approx(3e5, rel=1e-3)
    assert margin == pytest.approx(180 - 2 * np.degrees(np.arctan(3)), abs=0.05)


def test_margin_of_one_pole_is_above_ninety():
    crossover, margin = measure.phase_margin(FREQ, loop(FREQ, 100, [1e4]))
    assert crossover == pytest.approx(1e4 * np.sqrt(100 ** 2 - 1), rel=1e-3)
    assert margin == pytest.approx(90 + np.degrees(np.arctan(1 / np.sqrt(100 ** 2 - 1))), abs=0.05)


def test_margin_tells_a_second_pole_twice_as_far():
    near = measure.phase_margin(FREQ, loop(FREQ, 100, [1e4, 1e6]))[1]
    far = measure.phase_margin(FREQ, loop(FREQ, 100, [1e4, 2e6]))[1]
    assert far - near > 10


@pytest.mark.parametrize("phases, crossover", [([0, -100, -20, -10], 10 ** 4.5), ([-20, -100, 0, -10], 10 ** 3.5)])
def test_margin_takes_the_worst_of_three_crossings(phases, crossover):
    # The first two crossings lie halfway in log frequency, so each phase is the mean of its two points
    freq = np.array([1e3, 1e4, 1e5, 1e6])
    response = np.array([10, 0.1, 10, 0.01]) * np.exp(1j * np.radians(phases))
    found, margin = measure.phase_margin(freq, response)
    assert found == pytest.approx(crossover, rel=1e-6)
    assert margin == pytest.approx(120, abs=1e-6)


def test_margin_of_a_loop_around_one_unstable_pole():
    # T = -2 / (1 - j x) crosses one at x = sqrt(3), with its phase at -180 plus atan(sqrt(3))
    freq = FREQ
    response = -2 / (1 - 1j * freq / 1e5) / (1 + 1j * freq / 1e9)
    crossover, margin = measure.phase_margin(freq, response)
    assert crossover == pytest.approx(np.sqrt(3) * 1e5, rel=1e-3)
    assert margin == pytest.approx(60, abs=0.1)


def test_margin_of_an_unstable_pole_held_too_weakly_fails():
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, -0.5 / (1 - 1j * FREQ / 1e5) / (1 + 1j * FREQ / 1e9))


def test_margin_of_a_loop_past_minus_180_fails():
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, loop(FREQ, 10, [1e5, 1e5, 1e5]))


def test_margin_of_a_sweep_above_the_first_pole_fails():
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, loop(FREQ, 1000, [50, 1e6]))


def test_margin_of_positive_feedback_fails():
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, -loop(FREQ, 10, [1e5, 1e5]))


def test_margin_without_a_crossing_fails():
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, loop(FREQ, 0.8, [1e5, 1e5]))


def test_margin_of_garbled_input_fails():
    response = loop(FREQ, 10, [1e5, 1e5])
    response[100] = np.nan
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, response)
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, response[:-1])
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ[::-1], loop(FREQ, 10, [1e5, 1e5]))


# Garbled input

@pytest.mark.parametrize("function", [
    lambda t, v: measure.frequency(t, v),
    lambda t, v: measure.settling_time(t, v, 0.0),
    lambda t, v: measure.cutoff(t + 1, v),
    lambda t, v: measure.harmonic_distortion(t, v, 1e5, 1),
    lambda t, v: measure.integrated_noise(t + 1, np.abs(v), 1, 2),
    lambda t, v: measure.tone(t, v, 1e4, 2),
])
def test_garbled_input_fails(function):
    time = np.linspace(0, 1e-3, 1001)
    value = np.sin(2 * np.pi * 1e4 * time)
    value[500] = np.nan
    with pytest.raises(MeasureError):
        function(time, value)
    with pytest.raises(MeasureError):
        function(time, value[:-1])
    with pytest.raises(MeasureError):
        function(time[:2], value[:2])


def test_read_columns_of_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "absent.txt", 1)


def test_read_columns_of_wrong_width(tmp_path):
    path = tmp_path / "three.txt"
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, 1)


def test_read_columns_of_text(tmp_path):
    path = tmp_path / "text.txt"
    path.write_text("0 1\nnot a number\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, 1)
