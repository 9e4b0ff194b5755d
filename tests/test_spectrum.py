import math

import numpy as np
import pytest

from nosdm import spectrum
from nosdm.waves import MeasurementError

COUNT = 1 << 20
# at fs = 4 kHz the band holds 259,000 bins, so the noise estimate scatters by about 0.01 dB
FS_WIDE = 4e3
TONE_BIN = 30001


def tone(amplitude=0.5, bin_index=TONE_BIN, count=COUNT):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(count) / count + 0.3)


def white(sigma, count=COUNT, seed=11):
    return np.random.default_rng(seed).normal(0, sigma, count)


def expected_snr_db(amplitude, sigma, fs, band=spectrum.BAND):
    return 10 * math.log10((amplitude**2 / 2) / (sigma**2 * 2 * (band[1] - band[0]) / fs))


def test_sine_with_white_noise_gives_its_snr():
    figures = spectrum.tone_figures(tone() + white(0.01), fs=FS_WIDE, bitstream=False)
    assert figures["snr_db"] == pytest.approx(expected_snr_db(0.5, 0.01, FS_WIDE), abs=0.1)
    assert figures["sndr_db"] == pytest.approx(figures["snr_db"], abs=0.1)
    assert figures["tone_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert figures["tone_bin"] == TONE_BIN
    noise = 0.01 * math.sqrt(2 * 990 / FS_WIDE) * 1e6
    assert figures["noise_uvrms"] == pytest.approx(noise, rel=0.01)


def test_half_amplitude_costs_six_db():
    noise = white(0.01)
    full = spectrum.tone_figures(tone(0.5) + noise, fs=FS_WIDE, bitstream=False)
    half = spectrum.tone_figures(tone(0.25) + noise, fs=FS_WIDE, bitstream=False)
    assert full["snr_db"] - half["snr_db"] == pytest.approx(6.02, abs=0.02)


def test_harmonic_counts_in_sndr_only():
    third = 0.005 * np.sin(2 * np.pi * 3 * TONE_BIN * np.arange(COUNT) / COUNT)
    figures = spectrum.tone_figures(tone() + third + white(0.01), fs=FS_WIDE, bitstream=False)
    noise_power = 0.01**2 * 2 * 990 / FS_WIDE
    assert figures["snr_db"] == pytest.approx(expected_snr_db(0.5, 0.01, FS_WIDE), abs=0.1)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(0.125 / (noise_power + 0.005**2 / 2)), abs=0.1)


def test_project_rate_gives_its_snr_within_the_scatter_of_1000_bins():
    figures = spectrum.tone_figures(tone(bin_index=113) + white(0.01), bitstream=False)
    assert figures["snr_db"] == pytest.approx(expected_snr_db(0.5, 0.01, spectrum.FS), abs=0.5)


def test_bitstream_of_zeros_and_ones_is_read_as_plus_and_minus_one():
    signs = np.sign(tone(bin_index=113) + white(0.5))
    as_bits = (signs > 0).astype(int)
    assert spectrum.tone_figures(as_bits)["sndr_db"] == pytest.approx(spectrum.tone_figures(signs)["sndr_db"])


def test_window_density_of_white_noise():
    # one-sided density 2 sigma^2 / fs
    assert spectrum.window_density_db(white(0.01), bitstream=False) == pytest.approx(10 * math.log10(2e-4 / 1e6), abs=0.05)


def test_missing_tone_fails():
    with pytest.raises(MeasurementError, match="no tone"):
        spectrum.tone_figures(white(0.01), bitstream=False)


def test_tone_at_a_given_bin_must_be_there():
    with pytest.raises(MeasurementError, match="no tone"):
        spectrum.tone_figures(tone(bin_index=113) + white(0.01), tone_bin=200, bitstream=False)


def test_tone_between_bins_fails():
    with pytest.raises(MeasurementError, match="not coherent"):
        spectrum.tone_figures(tone(bin_index=113.5) + white(0.001), bitstream=False)


def test_tone_outside_the_band_fails():
    with pytest.raises(MeasurementError, match="not inside the band"):
        spectrum.tone_figures(tone(bin_index=3000) + white(0.01), tone_bin=3000, bitstream=False)


@pytest.mark.parametrize("samples", [np.ones(1000), np.full(COUNT, np.nan), np.zeros((2, 4096))])
def test_short_or_garbled_capture_fails(samples):
    with pytest.raises(MeasurementError):
        spectrum.tone_figures(samples, bitstream=False)


def test_bitstream_with_other_values_fails():
    with pytest.raises(MeasurementError, match="bitstream"):
        spectrum.tone_figures(tone(bin_index=113))
