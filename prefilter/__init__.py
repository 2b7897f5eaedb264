"""Measurements of the prefilter benches from ngspice data."""

from .measure import (cutoff_frequency, group_delay, group_delay_deviation, harmonic_distortion,
                      integrated_noise, tone_amplitudes, two_tone_gains)
from .wrdata import read_wrdata

__all__ = ["cutoff_frequency", "group_delay", "group_delay_deviation", "harmonic_distortion",
           "integrated_noise", "tone_amplitudes", "two_tone_gains", "read_wrdata"]
