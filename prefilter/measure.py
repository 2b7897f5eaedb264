"""Cutoff, group delay, distortion, noise and tone gains from simulated data."""

import numpy as np
from scipy.interpolate import CubicSpline

HALF_POWER_DB = 10.0 * np.log10(0.5)
HARMONICS = range(2, 10)


def _axis(values, name, length=None):
    array = np.asarray(values)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name}: need a 1-D array of at least two points")
    if length is not None and array.size != length:
        raise ValueError(f"{name}: {array.size} points against {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: NaN or infinite value")
    return array


def _rising(values, name):
    array = _axis(values, name).astype(float)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: does not rise strictly")
    return array


def _magnitude(response, length):
    response = _axis(response, "response", length)
    if np.iscomplexobj(response):
        return np.abs(response)
    if np.any(response < 0):
        raise ValueError("response: a real response is taken as a magnitude and must not be negative")
    return response.astype(float)


def cutoff_frequency(freq, response):
    """Return the -3 dB frequency against the gain at the lowest frequency.

    response is complex or a magnitude. The crossing is interpolated in dB on a
    log-frequency axis between the two points around it.
    """
    freq = _rising(freq, "freq")
    if freq[0] <= 0:
        raise ValueError("freq: must be positive for a log axis")
    magnitude = _magnitude(response, freq.size)
    if magnitude[0] <= 0:
        raise ValueError("response: zero gain at the lowest frequency")

    with np.errstate(divide="ignore"):
        relative = 20.0 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(relative <= HALF_POWER_DB)[0]
    if below.size == 0:
        raise ValueError("response: never falls by 3 dB")
    index = below[0]
    if index == 0:
        raise ValueError("response: already 3 dB down at the lowest frequency")

    x0, x1 = np.log10(freq[index - 1]), np.log10(freq[index])
    y0, y1 = relative[index - 1], relative[index]
    return float(10.0 ** (x0 + (HALF_POWER_DB - y0) * (x1 - x0) / (y1 - y0)))


def group_delay(freq, response, degrees=False):
    """Return the group delay in seconds at every frequency.

    response is complex, or else a phase in radians (degrees when asked).
    """
    freq = _rising(freq, "freq")
    response = _axis(response, "response", freq.size)
    if np.iscomplexobj(response):
        phase = np.unwrap(np.angle(response))
    else:
        phase = np.unwrap(np.radians(response) if degrees else response.astype(float))
    return -np.gradient(phase, 2.0 * np.pi * freq)


def group_delay_deviation(freq, response, fc, degrees=False, low=0.1, high=1.5):
    """Return the largest |gd/gd(low*fc) - 1| in % from low*fc to high*fc and its frequency."""
    freq = _rising(freq, "freq")
    if not np.isfinite(fc) or fc <= 0:
        raise ValueError("fc: must be a positive frequency")
    start, stop = low * fc, high * fc
    if freq[0] > start or freq[-1] < stop:
        raise ValueError(f"freq: data from {freq[0]:g} to {freq[-1]:g} Hz does not cover {start:g} to {stop:g} Hz")

    delay = group_delay(freq, response, degrees)
    reference = np.interp(np.log10(start), np.log10(freq), delay)
    if reference <= 0:
        raise ValueError("response: group delay at the reference frequency is not positive")

    inside = (freq > start) & (freq < stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError("freq: fewer than three points between the limits")
    points = np.concatenate(([start], freq[inside], [stop]))
    delays = np.interp(np.log10(points), np.log10(freq), delay)
    deviation = np.abs(delays / reference - 1.0) * 100.0
    worst = int(np.argmax(deviation))
    return float(deviation[worst]), float(points[worst])


def _uniform(time, signal, start, stop, samples):
    """Resample an unevenly stepped transient onto a uniform grid."""
    time = _rising(time, "time")
    signal = _axis(signal, "signal", time.size).astype(float)
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"time: data from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    grid = start + (stop - start) * np.arange(samples) / samples
    return grid, CubicSpline(time, signal)(grid)


def harmonic_distortion(time, signal, freq, settle, periods=None, samples_per_period=64):
    """Return the THD in % of a tone at freq, harmonics 2 to 9 over the fundamental.

    The analysis takes a whole number of periods from settle on, every period that
    fits unless periods is given.
    """
    time = _rising(time, "time")
    if not np.isfinite(freq) or freq <= 0:
        raise ValueError("freq: must be a positive frequency")
    available = int(np.floor((time[-1] - settle) * freq * (1.0 + 1e-9)))
    if periods is None:
        periods = available
    if periods < 1 or periods > available:
        raise ValueError(f"periods: {periods} asked, {available} available after settling")
    if samples_per_period < 2 * max(HARMONICS) + 2:
        raise ValueError("samples_per_period: too few for the ninth harmonic")

    samples = periods * samples_per_period
    _, values = _uniform(time, signal, settle, settle + periods / freq, samples)
    spectrum = np.abs(np.fft.rfft(values))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("signal: no fundamental")
    harmonics = spectrum[[k * periods for k in HARMONICS]]
    return float(np.sqrt(np.sum(harmonics ** 2)) / fundamental * 100.0)


def integrated_noise(freq, density, f1, f2):
    """Return the rms noise from f1 to f2 of a density in V/sqrt(Hz)."""
    freq = _rising(freq, "freq")
    density = _axis(density, "density", freq.size).astype(float)
    if np.any(density < 0):
        raise ValueError("density: negative value")
    if not f1 < f2:
        raise ValueError("f1 must be below f2")
    if f1 < freq[0] or f2 > freq[-1]:
        raise ValueError(f"freq: data from {freq[0]:g} to {freq[-1]:g} Hz does not cover {f1:g} to {f2:g} Hz")

    power = density ** 2
    inside = (freq > f1) & (freq < f2)
    grid = np.concatenate(([f1], freq[inside], [f2]))
    values = np.interp(grid, freq, power)
    return float(np.sqrt(np.trapezoid(values, grid)))


def tone_amplitudes(time, signal, freqs, start, stop=None, samples=None):
    """Return the amplitude of each tone by a least-squares fit of sines and an offset."""
    time = _rising(time, "time")
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs.size == 0 or np.any(~np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("freqs: need positive frequencies")
    stop = time[-1] if stop is None else stop
    if not start < stop:
        raise ValueError("start must be before stop")
    if (stop - start) * freqs.min() < 1.0:
        raise ValueError("window shorter than one period of the lowest tone")
    if samples is None:
        samples = int(np.ceil((stop - start) * freqs.max() * 64))

    grid, values = _uniform(time, signal, start, stop, samples)
    columns = [np.ones_like(grid)]
    for freq in freqs:
        columns += [np.cos(2 * np.pi * freq * grid), np.sin(2 * np.pi * freq * grid)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return np.hypot(fit[1::2], fit[2::2])


def two_tone_gains(time, output, reference, start, stop=None, freqs=(7e6, 70e6)):
    """Return the gain in dB of each tone and the second less the first.

    reference is the input waveform on the same time points, or the input
    amplitude of each tone.
    """
    out = tone_amplitudes(time, output, freqs, start, stop)
    reference = np.asarray(reference, dtype=float)
    if reference.ndim == 1 and reference.size == len(freqs):
        source = reference
    else:
        source = tone_amplitudes(time, reference, freqs, start, stop)
    if np.any(source <= 0) or np.any(out <= 0):
        raise ValueError("a tone is missing from the input or the output")
    gains = 20.0 * np.log10(out / source)
    return gains, float(gains[1] - gains[0])


def edge_times(time, signal, level, direction=0):
    """Return the times at which signal crosses level, interpolated linearly.

    direction is 1 for rising edges only, -1 for falling only, 0 for both.
    """
    time = _rising(time, "time")
    signal = _axis(signal, "signal", time.size).astype(float)
    if direction not in (-1, 0, 1):
        raise ValueError("direction: must be -1, 0 or 1")
    above = signal >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    x0, x1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def count_edges(time, signal, level, start, stop, direction=0):
    """Return the number of crossings of level in [start, stop)."""
    time = _rising(time, "time")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the data")
    edges = edge_times(time, signal, level, direction)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def edge_rate(time, signal, level, start, stop, window):
    """Return the mean number of edges (both directions) in a window of the given length.

    The rate is taken from the first to the last edge in [start, stop), so it does
    not depend on where the window falls against the edges.
    """
    time = _rising(time, "time")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the data")
    edges = edge_times(time, signal, level)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size < 3:
        raise ValueError(f"signal: {edges.size} edges between {start:g} and {stop:g} s")
    return float((edges.size - 1) / (edges[-1] - edges[0]) * window)


def clock_cycles(time, clock, level, start, stop):
    """Return the number of rising clock edges in (start, stop]."""
    if not start < stop:
        raise ValueError("start must be before stop")
    edges = edge_times(time, clock, level, 1)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def keep_trial(count, code, target):
    """The calibration's keep decision: True when the best code is at least code.

    The replica's count follows 42 + code, so the rule keeps code when target lies
    above the midpoint between the count at code and the one expected at code - 1.
    """
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} outside 0 to 63")
    return count * (83 + 2 * code) < target * (84 + 2 * code)


def best_code(codes, counts, target):
    """Return the best code of a forced sweep under the search's rounding rule.

    codes must be consecutive. The best code is the one that the rule keeps while
    it drops the next code up; a sweep that does not bracket it is an error.
    """
    codes = np.asarray(codes)
    counts = _axis(counts, "counts", codes.size).astype(float)
    if codes.ndim != 1 or codes.size < 1 or np.any(np.diff(codes) != 1):
        raise ValueError("codes: need consecutive codes")
    kept = [code == 0 or keep_trial(count, int(code), target) for code, count in zip(codes, counts)]
    if not kept[0]:
        raise ValueError(f"codes: the best code lies below {codes[0]}")
    if kept[-1] and codes[-1] != 63:
        raise ValueError(f"codes: the best code lies above {codes[-1]}")
    for index in range(codes.size - 1):
        if kept[index] and not kept[index + 1]:
            return int(codes[index])
    return int(codes[-1])
