"""Known answers for edge counting, clock cycles and the search's rounding rule."""

import numpy as np
import pytest

from prefilter.measure import best_code, clock_cycles, count_edges, edge_rate, edge_times, keep_trial


def square(time, period, duty=0.5, delay=0.0, high=3.3, edge=0.2e-9):
    """Trapezoidal square wave, first rising edge centred at delay."""
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return high * (rise - fall)


TIME = np.linspace(0, 2e-6, 400001)


def test_edge_times_rising_falling_both():
    wave = square(TIME, 20e-9, duty=0.45, delay=3e-9)
    rising = edge_times(TIME, wave, 1.65, 1)
    falling = edge_times(TIME, wave, 1.65, -1)
    assert rising[:3] == pytest.approx([3e-9, 23e-9, 43e-9], abs=1e-12)
    assert falling[:3] == pytest.approx([12e-9, 32e-9, 52e-9], abs=1e-12)
    assert edge_times(TIME, wave, 1.65).size == rising.size + falling.size


def test_count_edges_in_window():
    # 50 MHz square wave: 160 edges in a 32-cycle window of 20 MHz
    wave = square(TIME, 20e-9, delay=1e-9)
    assert count_edges(TIME, wave, 1.65, 0.2e-6, 1.8e-6) == 160
    assert count_edges(TIME, wave, 1.65, 0.2e-6, 1.8e-6, direction=1) == 80


def test_edge_rate_fractional():
    # 55.3 MHz gives 176.96 edges per 1.6 us, whatever the window phase
    wave = square(TIME, 1 / 55.3e6, delay=2e-9)
    assert edge_rate(TIME, wave, 1.65, 0.3e-6, 1.9e-6, 1.6e-6) == pytest.approx(176.96, rel=2e-4)


def test_clock_cycles_between_events():
    clock = square(TIME, 50e-9, high=1.2, delay=25e-9)
    # rising edges at 25, 75, 125 ... ns; (30 ns, 530 ns] holds 75 ... 525
    assert clock_cycles(TIME, clock, 0.6, 30e-9, 530e-9) == 10
    assert clock_cycles(TIME, clock, 0.6, 30e-9, 524e-9) == 9


def test_keep_trial_threshold_at_code_28():
    # target 176: midpoint at code 28 is 176*140/139 = 177.27
    assert keep_trial(177, 28, 176)
    assert not keep_trial(178, 28, 176)
    assert keep_trial(177.2, 28, 176)
    assert not keep_trial(177.3, 28, 176)


def test_keep_trial_scales_with_code():
    # target 336: thresholds 339.03 at code 14 and 337.97 at code 44
    assert keep_trial(339, 14, 336)
    assert not keep_trial(339, 44, 336)
    assert keep_trial(337, 44, 336)


def linear_counts(codes, best_point, target=176.0):
    return [target * (42 + code) / (42 + best_point) for code in codes]


@pytest.mark.parametrize("best_point, expected", [(27.6, 28), (28.4, 28), (28.6, 29), (26.2, 26)])
def test_best_code_nearest(best_point, expected):
    codes = list(range(25, 32))
    assert best_code(codes, linear_counts(codes, best_point), 176) == expected


def test_best_code_rails():
    assert best_code([0, 1, 2], linear_counts([0, 1, 2], -3.0), 176) == 0
    assert best_code([61, 62, 63], linear_counts([61, 62, 63], 70.0), 176) == 63


@pytest.mark.parametrize("best_point", [20.0, 40.0])
def test_best_code_not_bracketed(best_point):
    codes = [27, 28, 29]
    with pytest.raises(ValueError):
        best_code(codes, linear_counts(codes, best_point), 176)


def test_bad_input():
    with pytest.raises(ValueError):
        best_code([27, 29, 30], [170.0, 176.0, 180.0], 176)
    with pytest.raises(ValueError):
        best_code([27, 28, 29], [170.0, np.nan, 180.0], 176)
    with pytest.raises(ValueError):
        keep_trial(176, 64, 176)
    with pytest.raises(ValueError):
        edge_rate(TIME, np.zeros_like(TIME), 1.65, 0.3e-6, 1.9e-6, 1.6e-6)
    with pytest.raises(ValueError):
        count_edges(TIME, square(TIME, 20e-9), 1.65, 1.9e-6, 2.5e-6)
    with pytest.raises(ValueError):
        edge_times(TIME[::-1], square(TIME, 20e-9), 1.65)
