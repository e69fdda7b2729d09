"""In-band time error of a code record driven by a sine on a DC interval."""
import numpy as np

from lasmir.measure import MeasureError

LENGTH = 65536
BAND_BINS = 639           # bins 1 to 639 of 65,536 at 41 MS/s reach 400 kHz


def remove_tone(codes, tone_cycles):
    """The record less its mean and its least-squares sine at the stimulus frequency, given in
    cycles per sample."""
    index = np.arange(codes.size)
    basis = np.column_stack([np.ones(codes.size),
                             np.sin(2 * np.pi * tone_cycles * index),
                             np.cos(2 * np.pi * tone_cycles * index)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    return codes - basis @ fit


def inband_rms(codes, tone_cycles, band_bins=BAND_BINS, length=LENGTH):
    """RMS of the record's error in bins 1 to band_bins of a Hann-windowed FFT, in the codes'
    unit. The record must hold exactly length finite codes."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size != length:
        raise MeasureError(f"in-band error needs a record of {length} codes, got shape {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("the code record holds NaN or infinite values")
    if not 0 < tone_cycles < 0.5 or not 0 < band_bins < length // 2:
        raise MeasureError("the tone or the band lies outside the record's Nyquist range")
    error = remove_tone(codes, tone_cycles)
    window = np.hanning(length)
    spectrum = np.abs(np.fft.rfft(error * window)) ** 2
    # One-sided power per bin, normalised so that white noise sums to its variance.
    power = 2 * spectrum / (length * np.sum(window ** 2))
    return float(np.sqrt(power[1:band_bins + 1].sum()))
