"""Tone measurements on sampled filter waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def tone_fit(samples, rate, freq, drift=False):
    """Amplitude, phase and mean of a sine of known frequency fitted over whole samples.

    With drift, a straight line takes the place of the constant, so a slowly settling
    offset does not leak into the amplitude.
    """
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 4:
        raise MeasureError("a tone fit needs at least four samples")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("samples hold a value that is not a number")
    t = np.arange(len(samples)) / rate
    columns = [np.sin(2 * np.pi * freq * t), np.cos(2 * np.pi * freq * t), np.ones_like(t)]
    if drift:
        columns.append(t - t.mean())
    (a, b, mean, *_), *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(b, a)), float(mean)


def last_period_amplitude(samples, rate, freq, drift=False):
    """Tone amplitude over the last whole period of a sampled record."""
    per_period = rate / freq
    count = int(round(per_period))
    if abs(per_period - count) > 1e-9:
        raise MeasureError("the tone period is not a whole number of samples")
    samples = np.asarray(samples, float)
    if len(samples) < count:
        raise MeasureError(f"{len(samples)} samples are shorter than one period of {count}")
    return tone_fit(samples[-count:], rate, freq, drift)[0]


def error_db(measured, reference):
    """Signed amplitude error in dB."""
    if measured <= 0 or reference <= 0:
        raise MeasureError("amplitudes must be positive")
    return 20 * np.log10(measured / reference)


def sample_at_falling(time, clock, signal, threshold):
    """Signal value just before each falling crossing of a clock, linearly interpolated."""
    time, clock, signal = (np.asarray(x, float) for x in (time, clock, signal))
    if not (len(time) == len(clock) == len(signal)) or len(time) < 2:
        raise MeasureError("waveforms of unequal or too short length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    above = clock > threshold
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    values, instants = [], []
    for k in edges:
        frac = (clock[k] - threshold) / (clock[k] - clock[k + 1])
        t_cross = time[k] + frac * (time[k + 1] - time[k])
        instants.append(t_cross)
        values.append(np.interp(t_cross, time, signal))
    return np.array(instants), np.array(values)


def crossings(time, clock, threshold, rising):
    """Instants where a clock crosses a threshold, linearly interpolated."""
    above = clock > threshold
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    frac = (threshold - clock[edges]) / (clock[edges + 1] - clock[edges])
    return time[edges] + frac * (time[edges + 1] - time[edges])


def phase_windows(time, clock, signal, threshold, tolerance, guard=0.0):
    """Glitch and settling of a signal in each high phase of a clock and in the low phase after it.

    For every whole high phase, the signal's final value is its value a guard time before
    the falling edge, so that the edge's own kick is left out.
    The glitch is its largest deviation from that value inside the phase, and the valid
    time is how long after the rising edge it enters a band of tolerance about that value
    for good. The low phase that follows is held to its own final value, at the next rising
    edge. Returns arrays of the rising instants, the high-phase glitches, the valid times
    and the low-phase glitches, each signed as signal less final value."""
    time, clock, signal = (np.asarray(x, float) for x in (time, clock, signal))
    if not (len(time) == len(clock) == len(signal)) or len(time) < 2:
        raise MeasureError("waveforms of unequal or too short length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the signal holds a value that is not a number")
    rises = crossings(time, clock, threshold, True)
    falls = crossings(time, clock, threshold, False)

    def deviation(start, end):
        end = end - guard
        inside = (time > start) & (time < end)
        points = np.concatenate([[start], time[inside], [end]])
        values = np.interp(points, time, signal) - np.interp(end, time, signal)
        return points, values

    starts, high_glitch, valid, low_glitch = [], [], [], []
    for start in rises:
        later_falls = falls[falls > start]
        if len(later_falls) == 0:
            break
        end = later_falls[0]
        next_rises = rises[rises > end]
        if len(next_rises) == 0:
            break
        points, values = deviation(start, end)
        outside = np.nonzero(np.abs(values) > tolerance)[0]
        if len(outside) == 0:
            entry = start
        else:
            k = outside[-1]
            # the band is entered between point k and the next, where |deviation| falls to the tolerance
            edge = np.sign(values[k]) * tolerance
            entry = points[k] + (edge - values[k]) / (values[k + 1] - values[k]) * (points[k + 1] - points[k])
        _, low_values = deviation(end, next_rises[0])
        starts.append(start)
        high_glitch.append(values[np.argmax(np.abs(values))])
        valid.append(entry - start)
        low_glitch.append(low_values[np.argmax(np.abs(low_values))])
    if not starts:
        raise MeasureError("no whole phase of the clock in the record")
    return np.array(starts), np.array(high_glitch), np.array(valid), np.array(low_glitch)


def harmonics(samples, rate, freq, count):
    """Amplitudes of the tone and its harmonics up to count times its frequency, fitted
    with a constant over whole periods of a sampled record."""
    samples = np.asarray(samples, float)
    per_period = rate / freq
    if abs(per_period - round(per_period)) > 1e-9:
        raise MeasureError("the tone period is not a whole number of samples")
    if samples.ndim != 1 or len(samples) < round(per_period) or len(samples) % round(per_period):
        raise MeasureError("harmonics need a record of whole tone periods")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("samples hold a value that is not a number")
    if count < 1 or count * freq >= rate / 2:
        raise MeasureError(f"harmonic {count} lies at or above half the sample rate")
    t = np.arange(len(samples)) / rate
    columns = [np.ones_like(t)]
    for k in range(1, count + 1):
        columns += [np.sin(2 * np.pi * k * freq * t), np.cos(2 * np.pi * k * freq * t)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return np.hypot(fit[1::2], fit[2::2])


def passband_figures(freqs, gains_db, band=(300.0, 3400.0), points=(100.0, 1e3, 10e3)):
    """Ripple between the band edges, and attenuation at the low and high points relative
    to the middle point, from a response sampled on a rising frequency grid (dB)."""
    freqs, gains_db = np.asarray(freqs, float), np.asarray(gains_db, float)
    if freqs.ndim != 1 or freqs.shape != gains_db.shape or len(freqs) < 3:
        raise MeasureError("frequencies and gains must be equal, one-dimensional and long enough")
    if np.any(np.diff(freqs) <= 0) or not np.all(np.isfinite(gains_db)):
        raise MeasureError("the frequency grid must rise and the gains must be finite")
    low, middle, high = points
    if freqs[0] > min(low, band[0]) or freqs[-1] < max(high, band[1]):
        raise MeasureError("the response does not cover the band and the attenuation points")
    inside = (freqs >= band[0]) & (freqs <= band[1])
    if inside.sum() < 20:
        raise MeasureError("fewer than 20 points inside the band")
    edges = np.interp(np.log(band), np.log(freqs), gains_db)
    passband = np.concatenate([gains_db[inside], edges])
    at = np.interp(np.log(points), np.log(freqs), gains_db)
    return float(passband.max() - passband.min()), float(at[1] - at[0]), float(at[1] - at[2])
