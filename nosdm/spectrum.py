import math

import numpy as np

from .waves import MeasurementError

FS = 1e6
BAND = (10.0, 1e3)
WINDOW = (20e3, 100e3)
TONE_SPAN = 1
MIN_TONE_RATIO = 1e3


def levels(samples, bitstream=True):
    """A bitstream of 0 and 1 (or -1 and +1) as -1 and +1, which stand for -1 V and +1 V differential."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1:
        raise MeasurementError("a capture is one sequence of samples")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the capture holds a value that is not finite")
    if bitstream:
        if np.all(np.isin(values, (0.0, 1.0))):
            return 2 * values - 1
        if not np.all(np.isin(values, (-1.0, 1.0))):
            raise MeasurementError("a bitstream holds only 0 and 1, or -1 and +1")
    return values


def power_spectrum(values):
    """One-sided power in each bin with a periodic Hann window, scaled so that a coherent sine of amplitude A sums to A^2/2 over its three bins."""
    count = len(values)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.abs(np.fft.rfft(values * window)) ** 2 * 2 / (count * np.sum(window**2))
    spectrum[0] /= 2
    return spectrum


def band_bins(count, fs, band):
    low = math.ceil(band[0] * count / fs)
    high = math.floor(band[1] * count / fs)
    return low, high


def tone_figures(samples, fs=FS, band=BAND, tone_bin=None, bitstream=True, min_length=4096):
    """SNDR, SNR and in-band noise of a capture holding one coherent tone."""
    values = levels(samples, bitstream)
    count = len(values)
    if count < min_length:
        raise MeasurementError(f"{count} samples, at least {min_length} needed")
    spectrum = power_spectrum(values)
    low, high = band_bins(count, fs, band)
    if high - low < 16:
        raise MeasurementError(f"the band holds only {high - low + 1} bins")
    in_band = np.arange(low, high + 1)

    if tone_bin is None:
        tone_bin = int(in_band[np.argmax(spectrum[low:high + 1])])
    if not low + TONE_SPAN <= tone_bin <= high - TONE_SPAN:
        raise MeasurementError(f"the tone bin {tone_bin} is not inside the band, bins {low} to {high}")
    floor = np.median(spectrum[low:high + 1])
    if spectrum[tone_bin] < MIN_TONE_RATIO * floor:
        raise MeasurementError(f"no tone at bin {tone_bin}: it stands {10 * math.log10(spectrum[tone_bin] / floor):.1f} dB above the median bin")
    # a coherent tone leaves bins two away from it at the noise floor
    for side in (tone_bin - 2, tone_bin + 2):
        if spectrum[side] > 1e-4 * spectrum[tone_bin] + 30 * floor:
            raise MeasurementError(f"the tone at bin {tone_bin} is not coherent: bin {side} holds its leakage")

    tone = np.abs(in_band - tone_bin) <= TONE_SPAN
    harmonic = np.zeros(len(in_band), dtype=bool)
    for order in range(2, high // tone_bin + 2):
        harmonic |= np.abs(in_band - order * tone_bin) <= TONE_SPAN
    harmonic &= ~tone
    noise_only = ~tone & ~harmonic
    if noise_only.sum() < 8:
        raise MeasurementError("too few noise bins in the band")

    signal = spectrum[in_band[tone]].sum()
    # the tone's own bins are credited with the mean noise of the rest
    mean_noise = spectrum[in_band[noise_only]].mean()
    noise = mean_noise * len(in_band)
    distortion = spectrum[in_band[harmonic]].sum() - mean_noise * harmonic.sum()
    noise_and_distortion = noise + max(distortion, 0.0)
    return {
        "sndr_db": 10 * math.log10(signal / noise_and_distortion),
        "snr_db": 10 * math.log10(signal / noise),
        "noise_uvrms": math.sqrt(noise) * 1e6,
        "tone_dbfs": 10 * math.log10(2 * signal),
        "tone_bin": tone_bin,
    }


def window_density_db(samples, fs=FS, window=WINDOW, bitstream=True):
    """Mean one-sided power density between the window's edges, in dB re 1 V^2/Hz."""
    values = levels(samples, bitstream)
    count = len(values)
    if count < 4096:
        raise MeasurementError(f"{count} samples, at least 4096 needed")
    low, high = band_bins(count, fs, window)
    if not 0 < low < high < count // 2:
        raise MeasurementError(f"the window {window[0]:g} to {window[1]:g} Hz does not fit {count} samples at {fs:g} Hz")
    return 10 * math.log10(power_spectrum(values)[low:high + 1].mean() * count / fs)
