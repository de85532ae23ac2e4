"""HIPRIM false-flag prediction."""

import math

import numpy as np


def log_bessel_i0(x):
    x = float(x)
    if x < 600.0:
        return math.log(float(np.i0(x)))
    return x - 0.5 * math.log(2.0 * math.pi * x) + math.log1p(1.0 / (8.0 * x))


def rice_log_density(level, tone, sigma):
    """Log of the Rice density of the envelope of a tone plus narrow-band noise."""
    return (math.log(level / sigma**2) - (level**2 + tone**2) / (2.0 * sigma**2)
            + log_bessel_i0(level * tone / sigma**2))


def crossing_rate(level, tone, sigma, f_rms):
    """Upcrossings a second of an envelope level.

    The envelope's slope is Gaussian with rms sigma 2 pi f_rms whatever its
    level, so the rate is the density at the level times sigma sqrt(2 pi) f_rms.
    """
    return math.exp(rice_log_density(level, tone, sigma)) * sigma * math.sqrt(2.0 * math.pi) * f_rms


def set_probability(tone_mvpp, set_mvpp, sigma_mv, f_rms_hz, record_s):
    """Probability that FLAG sets at least once within a record.

    The hysteresis keeps FLAG set after its first rise, so the first
    upcrossing of the set level decides the record.
    """
    rate = crossing_rate(0.5 * set_mvpp, 0.5 * tone_mvpp, sigma_mv, f_rms_hz)
    return -math.expm1(-rate * record_s)


def mean_set_time(tone_mvpp, release_mvpp, sigma_mv, f_rms_hz):
    """Mean time FLAG stays set, until the envelope falls through the release level."""
    rate = crossing_rate(0.5 * release_mvpp, 0.5 * tone_mvpp, sigma_mv, f_rms_hz)
    return math.inf if rate == 0.0 else 1.0 / rate


def share_below(tone_mvpp, threshold_mvpp, sigma_mvpp):
    """Share of parts whose set level lies below the tone, from the mismatch sigma."""
    return 0.5 * math.erfc((threshold_mvpp - tone_mvpp) / (sigma_mvpp * math.sqrt(2.0)))
