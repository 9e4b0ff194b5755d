import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("lag_cost", Path(__file__).parents[1] / "scripts" / "lag_cost.py")
lag_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lag_cost)

CYCLES = 1 << 16
NO_LAG = dict(in1=0, dac1=0, in2=0, dac2=0, k0=0)


def tone_with_noise(amplitude, sigma, bin_index=7, seed=5):
    n = np.arange(CYCLES)
    noise = np.random.default_rng(seed).normal(0, sigma, CYCLES)
    return amplitude * np.sin(2 * np.pi * bin_index * n / CYCLES) + noise


def test_known_tone_and_white_noise():
    # the band holds only 57 noise bins, so eight seeds are averaged
    figures = [lag_cost.spectrum_figures(tone_with_noise(0.5, 0.01, seed=seed), 7, bitstream=False) for seed in range(8)]
    sqnr = np.mean([figure[0] for figure in figures])
    # N A^2 / 4 against sigma^2 in each noise bin
    assert sqnr == pytest.approx(10 * math.log10(CYCLES * 0.25 / (4 * 1e-4 * 57)), abs=0.6)
    assert figures[0][1] == pytest.approx(-40, abs=0.3)


def test_half_amplitude_costs_six_db():
    full, _ = lag_cost.spectrum_figures(tone_with_noise(0.5, 0.01), 7, bitstream=False)
    half, _ = lag_cost.spectrum_figures(tone_with_noise(0.25, 0.01), 7, bitstream=False)
    # same noise draw in both, so the difference is the amplitude alone
    assert full - half == pytest.approx(6.02, abs=0.5)


def test_ideal_loop_reaches_its_sqnr():
    sqnr, _ = lag_cost.spectrum_figures(lag_cost.simulate(NO_LAG, CYCLES), 7)
    assert sqnr == pytest.approx(110.5, abs=1.5)


def test_dac_lag_raises_the_window_figure_in_order():
    _, none = lag_cost.spectrum_figures(lag_cost.simulate(NO_LAG, CYCLES), 7)
    _, short = lag_cost.spectrum_figures(lag_cost.simulate(dict(NO_LAG, dac1=10, dac2=10), CYCLES), 7)
    _, long = lag_cost.spectrum_figures(lag_cost.simulate(dict(NO_LAG, dac1=30, dac2=30), CYCLES), 7)
    assert none < short < long


@pytest.mark.parametrize("samples", [np.ones(CYCLES - 1), np.ones(1024), np.full(CYCLES, np.nan)])
def test_truncated_or_garbled_capture_fails(samples):
    with pytest.raises(lag_cost.CaptureError):
        lag_cost.spectrum_figures(samples, 7, bitstream=False)


def test_bitstream_with_other_values_fails():
    with pytest.raises(lag_cost.CaptureError):
        lag_cost.spectrum_figures(tone_with_noise(0.5, 0.01), 7)


def test_capture_without_the_tone_fails():
    with pytest.raises(lag_cost.CaptureError):
        lag_cost.spectrum_figures(np.random.default_rng(3).normal(0, 0.1, CYCLES), 7, bitstream=False)
