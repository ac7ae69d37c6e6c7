"""Waveform measurements"""

import numpy as np


class MeasureError(ValueError):
    """A measurement that has no answer in the data it was given."""


def _checked(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    size = len(arrays[0])
    if size < 3:
        raise MeasureError("fewer than three samples")
    for array in arrays:
        if array.ndim != 1 or len(array) != size:
            raise MeasureError("columns of unequal length")
        if not np.all(np.isfinite(array)):
            raise MeasureError("a sample is not a finite number")
    return arrays


def _rising_crossings(time, value, level):
    """Times where value crosses level going up, interpolated linearly."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start=0.0, level=None):
    """Mean frequency of the rising crossings after start, over whole periods."""
    time, value = _checked(time, value)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    keep = time >= start
    time, value = time[keep], value[keep]
    if level is None:
        level = 0.5 * (value.max() + value.min())
    crossings = _rising_crossings(time, value, level)
    if len(crossings) < 3:
        raise MeasureError("fewer than three rising crossings")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def settling_time(time, value, start, tolerance=0.01, final_window=5e-6):
    """Time from start after which value stays within tolerance of its final value.

    The final value is the mean over the last final_window of the record.
    """
    time, value = _checked(time, value)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if not time[0] <= start < time[-1] - final_window:
        raise MeasureError("the start lies outside the record, or too near its end")
    final = value[time >= time[-1] - final_window].mean()
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("the final value is zero, so a relative band has no width")

    # Refuse a record that still drifts by half the band from one window to the last
    earlier = value[(time >= time[-1] - 2 * final_window) & (time < time[-1] - final_window)]
    if len(earlier) == 0 or abs(earlier.mean() - final) > 0.5 * band:
        raise MeasureError("the value still drifts at the end of the record")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if time[last] >= time[-1] - final_window:
        raise MeasureError("the value is still outside its band at the end of the record")

    # Interpolate the exit from the band
    target = final + np.sign(value[last] - final) * band
    step = value[last + 1] - value[last]
    fraction = 0.0 if step == 0 else np.clip((target - value[last]) / step, 0.0, 1.0)
    leave = time[last] + fraction * (time[last + 1] - time[last])
    return leave - start, final


def cutoff(freq, magnitude_db, reference_db=None):
    """Frequency of the first drop of 3 dB below the reference gain, interpolated in log frequency.

    The reference is the gain at the lowest frequency unless given.
    """
    freq, magnitude_db = _checked(freq, magnitude_db)
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequency does not rise from above zero")
    if reference_db is None:
        reference_db = magnitude_db[0]
    level = reference_db - 3.0103
    below = np.nonzero(magnitude_db < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the gain never falls 3 dB below the reference after the first point")
    i = below[0]
    logf = np.log10(freq[i - 1:i + 1])
    gain = magnitude_db[i - 1:i + 1]
    return 10 ** (logf[0] + (level - gain[0]) * (logf[1] - logf[0]) / (gain[1] - gain[0]))


def gain_at(freq, magnitude_db, at):
    """Gain in dB at one frequency inside the sweep, interpolated in log frequency."""
    freq, magnitude_db = _checked(freq, magnitude_db)
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequency does not rise from above zero")
    if not freq[0] * (1 - 1e-9) <= at <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(freq), magnitude_db))


def second_order(freq, response, start, stop, tolerance=0.05):
    """Natural frequency and Q of a second-order lowpass fitted to a complex response from start to stop.

    The fit finds the real a0, a1 and a2 for which response times (a0 + a1 s + a2 s^2) is nearest
    one, which weighs each frequency by its relative error. It fails when the fitted response
    departs from the data by more than tolerance of its magnitude anywhere in the band.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or response.shape != freq.shape:
        raise MeasureError("frequency and response of unequal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise MeasureError("a sample is not a finite number")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequency does not rise from above zero")
    keep = (freq >= start * (1 - 1e-9)) & (freq <= stop * (1 + 1e-9))
    if np.count_nonzero(keep) < 6:
        raise MeasureError("fewer than six frequencies in the band")
    freq, response = freq[keep], response[keep]
    if np.any(response == 0):
        raise MeasureError("a response of zero")

    # Solve for the denominator in units of the band's top frequency, for a well scaled matrix
    s = 2j * np.pi * freq / (2 * np.pi * stop)
    columns = np.stack([response, response * s, response * s ** 2], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([np.ones(len(freq)), np.zeros(len(freq))])
    (a0, a1, a2), *_ = np.linalg.lstsq(matrix, target, rcond=None)

    # Refuse a fit that is no stable lowpass, or that misses the data
    signs = np.sign([a0, a1, a2])
    if signs[0] == 0 or np.any(signs != signs[0]):
        raise MeasureError("the fitted denominator is no stable second order")
    fitted = 1 / (a0 + a1 * s + a2 * s ** 2)
    error = np.max(np.abs(fitted - response) / np.abs(response))
    if error > tolerance:
        raise MeasureError(f"the second-order fit misses the response by {error * 100:.2g} %")
    omega = np.sqrt(a0 / a2)
    return float(omega * stop), float(np.sqrt(a0 * a2) / abs(a1))


def phase_margin(freq, loop_gain):
    """Crossover frequency and phase margin of a return ratio at its worst unity-gain crossing.

    The margin is 180 degrees plus the phase where the magnitude crosses one, interpolated in log
    frequency, which is the lag that would carry the return ratio onto -1 there. The return ratio is
    positive at the lowest frequency for a loop whose opened part is stable. One below -1 there is
    taken to come from an opened part with one unstable real pole, which the closed loop holds when
    the Nyquist plot circles -1 once counterclockwise, and its phase is tracked from -180 degrees.
    A closed loop that the Nyquist criterion finds unstable has no margin.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or loop_gain.shape != freq.shape:
        raise MeasureError("frequency and loop gain of unequal length")
    if len(freq) < 3:
        raise MeasureError("fewer than three samples")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))):
        raise MeasureError("a sample is not a finite number")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequency does not rise from above zero")
    if np.any(loop_gain == 0):
        raise MeasureError("a loop gain of zero")
    start = loop_gain[0]
    if abs(start.imag) >= abs(start.real):
        raise MeasureError("the sweep starts above the loop's first pole, so the sign of its DC gain is unknown")
    if abs(loop_gain[-1]) >= 1:
        raise MeasureError("the sweep ends before the loop gain falls below one")

    # Count the turns of 1 + T around zero over both halves of the frequency axis
    unstable_poles = 0 if start.real > 0 else 1
    turning = np.unwrap(np.angle(1 + loop_gain))
    turns = int(round((turning[-1] - turning[0]) / np.pi))
    if unstable_poles - turns != 0:
        raise MeasureError(f"the closed loop is unstable: the Nyquist plot circles -1 {turns} times counterclockwise, "
                           f"with {unstable_poles} unstable pole opened")

    # Track the phase from 0 at DC, or from -180 for a negative DC gain, so that 180 plus it is the margin
    magnitude = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if unstable_poles and phase[0] > 0:
        phase -= 360
    above = magnitude >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    if len(index) == 0:
        raise MeasureError("the loop gain never crosses one in the sweep")
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logf = np.log10(freq[index]) + fraction * np.log10(freq[index + 1] / freq[index])
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    worst = int(np.argmin(margin))
    return float(10 ** logf[worst]), float(margin[worst])


def tone(time, value, frequency, cycles, points=400):
    """Complex peak amplitude of one tone over the last whole cycles of a record, interpolated on a uniform grid."""
    time, value = _checked(time, value)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    span = cycles / frequency
    if time[-1] - span < time[0]:
        raise MeasureError("the record is shorter than the cycles asked for")
    grid = time[-1] - span + np.arange(cycles * points) * (span / (cycles * points))
    sampled = np.interp(grid, time, value)
    return complex(2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * grid)))


def harmonic_distortion(time, value, fundamental, cycles, harmonics=9):
    """THD in dB of a uniformly sampled record, over the last whole cycles of the fundamental."""
    time, value = _checked(time, value)
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("samples are not uniform in time")
    per_cycle = 1.0 / (fundamental * step.mean())
    count = int(round(cycles * per_cycle))
    if abs(count - cycles * per_cycle) > 1e-3 * per_cycle:
        raise MeasureError("the sample step does not divide the fundamental's period")
    if count > len(value):
        raise MeasureError("the record is shorter than the cycles asked for")
    window = value[-count:] - value[-count:].mean()
    spectrum = np.abs(np.fft.rfft(window)) / count
    bins = [cycles * k for k in range(1, harmonics + 1) if cycles * k < len(spectrum)]
    if len(bins) < 2:
        raise MeasureError("no harmonic lies below the Nyquist frequency")
    base = spectrum[bins[0]]
    if base == 0:
        raise MeasureError("no fundamental in the record")
    rest = np.sqrt(np.sum(spectrum[bins[1:]] ** 2))
    return 20 * np.log10(rest / base)


def integrated_noise(freq, density, start, stop):
    """RMS value of a noise density in V/sqrt(Hz), integrated from start to stop."""
    freq, density = _checked(freq, density)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise")
    if np.any(density < 0):
        raise MeasureError("a negative noise density")
    if start < freq[0] * (1 - 1e-9) or stop > freq[-1] * (1 + 1e-9) or start >= stop:
        raise MeasureError("the band lies outside the sweep")
    keep = (freq >= start * (1 - 1e-9)) & (freq <= stop * (1 + 1e-9))
    power = density[keep] ** 2
    return float(np.sqrt(np.trapezoid(power, freq[keep])))


def read_columns(path, columns):
    """Read a wrdata file of (x, y) pairs into one x and the y of each of the given columns."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: {table.shape[1]} columns, not {2 * columns}")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(columns)]
