import numpy as np
import pytest

from lasmir.inband import LENGTH, inband_rms
from lasmir.measure import MeasureError

TREF = 24.39e-9
TONE = 41e3 * TREF                 # stimulus, cycles per sample
TAP_PS = 163.0
INDEX = np.arange(LENGTH)
STIMULUS = 8.48 + 0.1 * np.sin(2 * np.pi * TONE * INDEX + 0.3)


def shaped_expectation(variance):
    """In-band rms of (1 - z^-1)^2 applied to white noise of the given variance."""
    bins = np.arange(1, 640)
    return np.sqrt(np.sum(2 / LENGTH * variance * (2 * np.sin(np.pi * bins / LENGTH)) ** 4))


def test_pure_stimulus_reads_nothing():
    assert inband_rms(STIMULUS, TONE) * TAP_PS < 0.005


def test_white_noise_of_known_inband_rms():
    # 0.30 ps in 639 of 32,768 bins, so the whole record carries sqrt(32768 / 639) times more
    sigma = 0.30 / TAP_PS * np.sqrt((LENGTH / 2) / 639)
    noise = np.random.default_rng(2).normal(0, sigma, LENGTH)
    assert inband_rms(STIMULUS + noise, TONE) * TAP_PS == pytest.approx(0.30, rel=0.05)


def test_tones_inside_and_outside_the_band():
    inside = 0.01 * np.sin(2 * np.pi * (200e3 * TREF) * INDEX)
    outside = 0.01 * np.sin(2 * np.pi * (600e3 * TREF) * INDEX)
    assert inband_rms(STIMULUS + inside, TONE) == pytest.approx(0.01 / np.sqrt(2), rel=0.02)
    assert inband_rms(STIMULUS + outside, TONE) < 1e-5


def test_ideal_mash_stream():
    # Textbook MASH 1-1 with unit quantizers: Y = X + (1 - z^-1)^2 E2, E2 uniform in one LSB.
    codes = np.zeros(LENGTH)
    accumulator1 = accumulator2 = 0.0
    last2 = 0.0
    for index, value in enumerate(STIMULUS):
        accumulator1 += value
        first = np.floor(accumulator1)
        accumulator1 -= first
        accumulator2 += accumulator1
        second = np.floor(accumulator2)
        accumulator2 -= second
        codes[index] = first + second - last2
        last2 = second
    assert np.all(codes == np.round(codes))
    assert inband_rms(codes, TONE) == pytest.approx(shaped_expectation(1 / 12), rel=0.05)


def test_short_and_garbled_records_fail():
    with pytest.raises(MeasureError):
        inband_rms(STIMULUS[:-1], TONE)
    garbled = STIMULUS.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        inband_rms(garbled, TONE)
    with pytest.raises(MeasureError):
        inband_rms(STIMULUS.reshape(2, -1), TONE)
    with pytest.raises(MeasureError):
        inband_rms(STIMULUS, 0.7)
