"""Known answers for the prefilter measurements."""

import numpy as np
import pytest
from scipy import signal

from prefilter import (cutoff_frequency, group_delay, group_delay_deviation, harmonic_distortion,
                       integrated_noise, tone_amplitudes, two_tone_gains)

FC = 70e6
FREQ = np.logspace(6, 9.5, 2001)


def first_order(freq, fc=FC):
    return 1.0 / (1.0 + 1j * freq / fc)


def butterworth(freq, fc=FC, order=5):
    zeros, poles, gain = signal.butter(order, 2 * np.pi * fc, analog=True, output="zpk")
    s = 2j * np.pi * freq
    return gain / np.prod([s - p for p in poles], axis=0), poles


def test_fc_first_order():
    # the reference is the gain at the lowest point, 1 MHz, not at DC
    expected = FC * np.sqrt(1.0 + 2.0 * (FREQ[0] / FC) ** 2)
    assert cutoff_frequency(FREQ, first_order(FREQ)) == pytest.approx(expected, rel=1e-5)


def test_fc_butterworth_magnitude_and_gain():
    response, _ = butterworth(FREQ)
    assert cutoff_frequency(FREQ, 3.0 * np.abs(response)) == pytest.approx(FC, rel=1e-4)


def test_group_delay_first_order():
    tau = 1.0 / (2 * np.pi * FC)
    expected = tau / (1.0 + (FREQ / FC) ** 2)
    assert group_delay(FREQ, first_order(FREQ)) == pytest.approx(expected, rel=1e-3)


def test_group_delay_butterworth_from_poles():
    response, poles = butterworth(FREQ)
    omega = 2 * np.pi * FREQ
    expected = sum(-p.real / ((omega - p.imag) ** 2 + p.real ** 2) for p in poles)
    phase_degrees = np.degrees(np.angle(response))
    assert group_delay(FREQ, phase_degrees, degrees=True) == pytest.approx(expected, rel=2e-3)


def test_deviation_first_order_worst_at_top():
    deviation, where = group_delay_deviation(FREQ, first_order(FREQ), FC)
    assert deviation == pytest.approx((1.0 - 1.01 / 3.25) * 100.0, rel=2e-4)
    assert where == pytest.approx(1.5 * FC, rel=1e-9)


def synthetic_delay(bumps):
    """Complex response whose group delay is 5 ns with Gaussian bumps (size, centre)."""
    freq = np.linspace(1e6, 200e6, 20001)
    delay = np.full_like(freq, 5e-9)
    for size, centre in bumps:
        delay *= 1.0 + size * np.exp(-((freq - centre) / 3e6) ** 2)
    omega = 2 * np.pi * freq
    phase = -np.concatenate(([0.0], np.cumsum(0.5 * (delay[1:] + delay[:-1]) * np.diff(omega))))
    return freq, np.exp(1j * phase)


@pytest.mark.parametrize("bumps, worst, where", [
    ([(0.03, 35e6), (-0.02, 84e6)], 3.0, 35e6),
    ([(0.02, 35e6), (-0.03, 84e6)], 3.0, 84e6),
])
def test_deviation_picks_largest_either_order(bumps, worst, where):
    freq, response = synthetic_delay(bumps)
    deviation, found = group_delay_deviation(freq, response, FC)
    assert deviation == pytest.approx(worst, rel=1e-2)
    assert found == pytest.approx(where, rel=1e-3)


def uneven_time(stop, steps, seed=1):
    rng = np.random.default_rng(seed)
    step = rng.uniform(0.3, 1.7, steps)
    return np.concatenate(([0.0], np.cumsum(step))) * stop / step.sum()


def test_thd_one_percent_third_on_uneven_steps():
    freq = 20e6
    time = uneven_time(1.2e-6, 12000)
    tone = 0.05 * np.sin(2 * np.pi * freq * time) + 0.0005 * np.sin(3 * 2 * np.pi * freq * time + 0.4)
    settled = tone + 0.02 * np.exp(-time / 20e-9)
    assert harmonic_distortion(time, settled, freq, settle=0.2e-6) == pytest.approx(1.0, rel=1e-3)


def test_thd_sums_harmonics_two_to_nine_only():
    freq = 20e6
    time = uneven_time(1.0e-6, 12000)
    omega = 2 * np.pi * freq
    wave = (np.sin(omega * time) + 0.003 * np.cos(2 * omega * time) + 0.004 * np.sin(9 * omega * time)
            + 0.05 * np.sin(10 * omega * time))
    assert harmonic_distortion(time, wave, freq, settle=0.1e-6, samples_per_period=128) \
        == pytest.approx(0.5, rel=2e-3)


def test_noise_white_density():
    freq = np.logspace(5, 9, 401)
    density = np.full_like(freq, 10e-9)
    assert integrated_noise(freq, density, 1e6, 140e6) == pytest.approx(10e-9 * np.sqrt(139e6), rel=1e-6)


def test_noise_falling_density():
    freq = np.logspace(5, 9, 40001)
    density = np.sqrt(1e-10 / freq)
    expected = np.sqrt(1e-10 * np.log(140.0))
    assert integrated_noise(freq, density, 1e6, 140e6) == pytest.approx(expected, rel=1e-4)


def two_tone(time, low, high, phase=0.3):
    return 0.01 + low * np.sin(2 * np.pi * 7e6 * time) + high * np.sin(2 * np.pi * 70e6 * time + phase)


def test_tone_amplitudes():
    time = uneven_time(2.0e-6, 40000)
    amplitudes = tone_amplitudes(time, two_tone(time, 0.1, 0.03), (7e6, 70e6), start=0.3e-6)
    assert amplitudes == pytest.approx([0.1, 0.03], rel=1e-4)


@pytest.mark.parametrize("low, high, expected", [(0.1, 0.1 / np.sqrt(2), -3.0103), (0.1 / np.sqrt(2), 0.1, 3.0103)])
def test_two_tone_difference_sign(low, high, expected):
    time = uneven_time(2.0e-6, 40000)
    source = two_tone(time, 0.1, 0.1, phase=0.0)
    gains, difference = two_tone_gains(time, 2.0 * two_tone(time, low, high), source, start=0.3e-6)
    assert difference == pytest.approx(expected, abs=1e-3)
    assert gains[0] == pytest.approx(20 * np.log10(20 * low), abs=1e-3)


# Bad input

def test_fc_never_reaches_3db():
    with pytest.raises(ValueError):
        cutoff_frequency(FREQ[:100], first_order(FREQ[:100]))


@pytest.mark.parametrize("freq, response", [
    ([], []),
    (FREQ[::-1], first_order(FREQ)),
    (FREQ, np.where(FREQ > 5e7, np.nan, 1.0)),
    (FREQ, first_order(FREQ)[:-1]),
])
def test_fc_garbled(freq, response):
    with pytest.raises(ValueError):
        cutoff_frequency(freq, response)


def test_deviation_range_not_covered():
    freq = np.logspace(7, 8, 101)
    with pytest.raises(ValueError):
        group_delay_deviation(freq, first_order(freq), FC)


def test_thd_too_short():
    time = np.linspace(0, 100e-9, 1000)
    with pytest.raises(ValueError):
        harmonic_distortion(time, np.sin(2 * np.pi * 20e6 * time), 20e6, settle=80e-9)


def test_noise_range_not_covered():
    freq = np.logspace(6, 8, 101)
    with pytest.raises(ValueError):
        integrated_noise(freq, np.ones_like(freq), 1e6, 140e6)


def test_tones_missing_input():
    time = uneven_time(2.0e-6, 4000)
    with pytest.raises(ValueError):
        two_tone_gains(time, two_tone(time, 0.1, 0.1), np.zeros_like(time), start=0.3e-6)
