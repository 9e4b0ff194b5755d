import math

import numpy as np
import pytest

from nosdm import model, spectrum
from nosdm.waves import MeasurementError

DC = 0.1234
TONE_CYCLES = 1 << 18
TONE_FREQUENCY = 29 * model.FS / TONE_CYCLES


def prototype(inputs, dac_start=-1.0, offset=0.0, hysteresis=0.0):
    """CIFB prototype with a1 = a2 = 0.5 and c1 = 0.5, the input also fed into integrator 2 with 0.125.

    u[n] is the input over the period after decision n. The extra feed and x1 = -0.25 v(-1) at the start make
    the quantizer input equal to twice x2 of the retimed CT loop at every decision, for an input held over each
    period and the DAC at v(-1) until its first edge. The comparator's offset and hysteresis are in volts of x2."""
    x1, x2 = -0.25 * dac_start, 0.0
    bits = np.empty(len(inputs), dtype=np.uint8)
    v = -1.0
    for n, u in enumerate(inputs):
        threshold = 2 * (offset - v * hysteresis / 2)
        v = 1.0 if x2 > threshold else -1.0
        bits[n] = v > 0
        x1, x2 = x1 + 0.5 * (u - v), x2 + 0.5 * x1 - 0.5 * v + 0.125 * u
    return bits


def sine_inputs(cycles, amplitude, frequency):
    samples = amplitude * np.sin(2 * np.pi * frequency * np.arange(cycles + 1) / model.FS)
    return (samples[:-1] + samples[1:]) / 2


def with_changes(**changes):
    return {**model.IDEAL, **changes}


def transitions_up(bits):
    return int(np.sum((bits[1:] == 1) & (bits[:-1] == 0)))


@pytest.fixture(scope="module")
def ideal_tone():
    return model.run(TONE_CYCLES, amplitude=0.5, frequency=TONE_FREQUENCY)


def test_ideal_model_matches_the_prototype_at_dc():
    bits, _ = model.run(20000, dc=DC)
    assert np.array_equal(bits, prototype(np.full(20000, DC)))


def test_ideal_model_matches_the_prototype_with_a_tone(ideal_tone):
    bits, _ = ideal_tone
    reference = prototype(sine_inputs(TONE_CYCLES, 0.5, TONE_FREQUENCY))
    assert np.array_equal(bits[:500], reference[:500])
    model_db = spectrum.window_density_db(bits)
    reference_db = spectrum.window_density_db(reference)
    assert model_db == pytest.approx(reference_db, abs=0.2)


@pytest.mark.parametrize("offset_mv, hysteresis_mv", [(20.0, 0.0), (-20.0, 0.0), (0.0, 30.0), (6.0, 10.0)])
def test_comparator_offset_and_hysteresis_match_the_prototype(offset_mv, hysteresis_mv):
    parameters = with_changes(comparator_offset_mv=offset_mv, comparator_hysteresis_mv=hysteresis_mv)
    bits, _ = model.run(20000, dc=DC, parameters=parameters)
    reference = prototype(np.full(20000, DC), offset=offset_mv * 1e-3, hysteresis=hysteresis_mv * 1e-3)
    assert np.array_equal(bits, reference)
    assert not np.array_equal(bits, prototype(np.full(20000, DC), offset=-offset_mv * 1e-3, hysteresis=-hysteresis_mv * 1e-3))


def test_prototype_differs_when_its_start_is_ignored():
    inputs = np.full(2000, DC)
    assert not np.array_equal(prototype(inputs), prototype(inputs, dac_start=0.0))


def test_parameter_file_of_ideal_blocks_changes_nothing():
    plain, _ = model.run(5000, dc=DC)
    from_file, report = model.run(5000, dc=DC, parameters=model.IDEAL)
    assert report["blocks"] == "parameters"
    assert np.array_equal(plain, from_file)


@pytest.mark.parametrize("code", [3, 27])
def test_code_scales_every_rc_and_k0(code):
    ratio = 0.70 + 0.02 * code
    rescaled = with_changes(rcfs_in1=4 / ratio, rcfs_dac1=4 / ratio, rcfs_in2=2 / ratio, rcfs_dac2=4 / ratio,
                            ck_over_c2=0.109375 * ratio)
    nominal, _ = model.run(3000, dc=DC)
    moved, _ = model.run(3000, code=code, dc=DC, parameters=rescaled)
    plain_at_code, _ = model.run(3000, code=code, dc=DC)
    assert np.array_equal(nominal[:1000], moved[:1000])
    assert not np.array_equal(nominal, plain_at_code)


def test_a_measured_bank_ratio_acts_at_its_own_code_alone():
    ratio1, ratio2 = 1.13, 0.95
    banks = with_changes(**{model.bank_name(1, 20): ratio1, model.bank_name(2, 20): ratio2})
    rescaled = with_changes(rcfs_in1=4 * ratio1 / 1.10, rcfs_dac1=4 * ratio1 / 1.10, rcfs_in2=2 * ratio2 / 1.10,
                            rcfs_dac2=4 * ratio2 / 1.10, ck_over_c2=0.109375 * 1.10 / ratio2)
    measured, _ = model.run(3000, code=20, dc=DC, parameters=banks)
    expected, _ = model.run(3000, code=20, dc=DC, parameters=rescaled)
    assert np.array_equal(measured[:1000], expected[:1000])
    elsewhere, _ = model.run(3000, code=19, dc=DC, parameters=banks)
    plain, _ = model.run(3000, code=19, dc=DC)
    assert np.array_equal(elsewhere, plain)


def test_rc_nearest_code_follows_a_measured_bank():
    values = dict(model.IDEAL)
    assert model.rc_nearest_code(values) == 15
    values[model.bank_name(1, 16)] = 1.0
    values[model.bank_name(2, 16)] = 1.0
    values[model.bank_name(1, 15)] = 1.02
    values[model.bank_name(2, 15)] = 1.02
    assert model.rc_nearest_code(values) == 16


def test_a_bank_ratio_of_zero_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="out of range"):
        model.run(100, dc=DC, parameters=with_changes(**{model.bank_name(2, 7): 0.0}))


# Integrator 1 gives mean(u - v) = 4 (x1(end) - x1(0)) / T, so a run's DAC density lies within
# 2 x1_peak / T of (1 + u) / 2, and the bits count the DAC's levels within one bit at each end.
EDGE_CYCLES = 1 << 20
SKEW_NS = 0.1


@pytest.fixture(scope="module")
def equal_edges():
    return model.run(EDGE_CYCLES, dc=DC, parameters=with_changes(dac_rise_delay_ns=501.3, dac_fall_delay_ns=501.3))


@pytest.mark.parametrize("rise, fall", [(501.3, 501.3 + SKEW_NS), (501.3 + SKEW_NS, 501.3)])
def test_unequal_dac_edges_shift_the_density(equal_edges, rise, fall):
    bits_equal, report_equal = equal_edges
    bits, report = model.run(EDGE_CYCLES, dc=DC, parameters=with_changes(dac_rise_delay_ns=rise, dac_fall_delay_ns=fall))
    shift = bits.mean() - bits_equal.mean()
    predicted = -(fall - rise) * 1e-3 * transitions_up(bits) / EDGE_CYCLES
    tolerance = (2 * report["x1_peak_v"] + 2 * report_equal["x1_peak_v"] + 4) / EDGE_CYCLES
    assert abs(predicted) > 5 * tolerance
    assert shift == pytest.approx(predicted, abs=tolerance)


def test_common_edge_delay_leaves_the_density(equal_edges):
    bits_equal, report_equal = equal_edges
    bits, report = model.run(EDGE_CYCLES, dc=DC, parameters=with_changes(dac_rise_delay_ns=510.0, dac_fall_delay_ns=510.0))
    tolerance = (2 * report["x1_peak_v"] + 2 * report_equal["x1_peak_v"] + 4) / EDGE_CYCLES
    assert bits.mean() == pytest.approx(bits_equal.mean(), abs=tolerance)


def test_ideal_x2_at_nine_tenths_matches_the_prototype():
    # the prototype's x2 peaks at 1.75 for xin = 0.9 at its decisions, which is 0.875 V once scaled by 0.5
    _, report = model.run(20000, dc=0.9)
    assert report["x2_peak_v"] == pytest.approx(0.875, abs=1e-6)
    assert report["clamped_substeps"] == 0


@pytest.mark.parametrize("bandwidth", [math.inf, 30.0])
def test_ota2_limit_holds_x2_at_nine_tenths(bandwidth):
    parameters = with_changes(ota2_limit_v=0.75, ota2_ugf_mhz=bandwidth, ota2_gain_db=45.0)
    bits, report = model.run(20000, dc=0.9, parameters=parameters)
    assert report["x2_peak_v"] == pytest.approx(0.75, abs=1e-9)
    assert report["clamped_substeps"] > 0
    assert bits[1000:].mean() == pytest.approx(0.95, abs=0.002)


def test_ota2_limit_of_the_budget_holds_x2_near_overload():
    bits, report = model.run(20000, dc=0.95, parameters=with_changes(ota2_limit_v=1.2))
    free_bits, free_report = model.run(20000, dc=0.95)
    assert free_report["x2_peak_v"] > 1.4
    assert report["x2_peak_v"] == pytest.approx(1.2, abs=1e-9)
    assert bits[1000:].mean() == pytest.approx(0.975, abs=0.002)


def test_ota2_limit_is_idle_at_half_scale():
    plain, _ = model.run(20000, dc=0.5)
    bits, report = model.run(20000, dc=0.5, parameters=with_changes(ota2_limit_v=1.2))
    assert report["clamped_substeps"] == 0
    assert np.array_equal(plain, bits)


def leaky_noise_gain_db(gain_db, band=1e3):
    """In-band noise of (1 - z^-1)^2 against that of zeros moved to 1 - G / (1 + A0), G = 0.5 and 0.75 a period."""
    gain = 10 ** (gain_db / 20)
    top = 2 * math.pi * band / model.FS
    a2, b2 = ((leak / (1 + gain) / top) ** 2 for leak in (0.5, 0.75))
    return 10 * math.log10(1 + 5 / 3 * (a2 + b2) + 5 * a2 * b2)


@pytest.fixture(scope="module")
def ideal_sndr():
    return model.sndr()


@pytest.mark.parametrize("gain_db", [40.0, 46.0])
def test_finite_gain_raises_the_noise_as_leaky_integrators_do(ideal_sndr, gain_db):
    figures = model.sndr(parameters=with_changes(ota1_gain_db=gain_db, ota2_gain_db=gain_db))
    assert ideal_sndr["snr_db"] - figures["snr_db"] == pytest.approx(leaky_noise_gain_db(gain_db), abs=1.0)


def ideal_lines():
    return [f"{name} {'inf' if math.isinf(value) else value}" for name, value in model.IDEAL.items()]


@pytest.mark.parametrize("lines, message", [
    (ideal_lines() + ["rcfs_in3 4.0"], "unknown parameter rcfs_in3"),
    (ideal_lines()[1:], "gives no rcfs_in1"),
    (["rcfs_in1 4.0x"] + ideal_lines()[1:], "is not a number"),
    (["rcfs_in1 inf"] + ideal_lines()[1:], "is not a number"),
    (["rcfs_in1 4.0 5.0"] + ideal_lines()[1:], "expected a name and a value"),
    (["rcfs_in1"] + ideal_lines()[1:], "expected a name and a value"),
    (ideal_lines() + ["lag_in1_ns 3"], "given twice"),
    (["lag_in1_ns -1"] + [line for line in ideal_lines() if not line.startswith("lag_in1_ns")], "out of range"),
    (["dac_rise_delay_ns 1000"] + [line for line in ideal_lines() if not line.startswith("dac_rise")], "out of range"),
    ([], "gives no"),
])
def test_bad_parameter_file_fails(tmp_path, lines, message):
    path = tmp_path / "parameters"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=message):
        model.run(10, dc=0.0, parameter_file=path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot open"):
        model.run(10, dc=0.0, parameter_file=tmp_path / "none")


def test_comments_and_blank_lines_are_read(tmp_path):
    path = tmp_path / "parameters"
    path.write_text("# ideal blocks\n\n" + "\n".join(f"{line}  # design" for line in ideal_lines()) + "\n")
    plain, _ = model.run(2000, dc=DC)
    bits, _ = model.run(2000, dc=DC, parameter_file=path)
    assert np.array_equal(plain, bits)


@pytest.mark.parametrize("values", [
    {**model.IDEAL, "rcfs_in3": 4.0},
    {name: value for name, value in model.IDEAL.items() if name != "lag_k0_ns"},
    {**model.IDEAL, "lag_k0_ns": math.nan},
    {**model.IDEAL, "rcfs_in1": math.inf},
])
def test_parameter_writer_refuses_a_bad_set(tmp_path, values):
    with pytest.raises(MeasurementError):
        model.write_parameters(tmp_path / "parameters", values)


def test_missing_binary_fails(tmp_path):
    with pytest.raises(MeasurementError, match="make model"):
        model.run(10, dc=0.0, binary=tmp_path / "sdm_model")


# noise in uV rms: white density e gives e^2 (1000 - 10) in band, flicker density e at 1 Hz gives e^2 ln(100)
def test_white_noise_of_integrator_1_sets_the_noise():
    figures = model.sndr(parameters=with_changes(in1_white_nv=1000.0))
    assert figures["noise_uvrms"] == pytest.approx(math.sqrt(990), rel=0.1)


def test_flicker_noise_of_integrator_1_sets_the_noise():
    figures = model.sndr(parameters=with_changes(in1_flicker_nv=3000.0))
    assert figures["noise_uvrms"] == pytest.approx(3 * math.sqrt(math.log(100)), rel=0.15)


def test_noise_of_integrator_2_is_shaped_by_integrator_1():
    # referred to the input, it is divided by 0.25 fs / (2 pi f): e (8 pi / fs) sqrt((1000^3 - 10^3) / 3)
    figures = model.sndr(parameters=with_changes(in2_white_nv=100e3))
    expected = 100 * 8 * math.pi / model.FS * math.sqrt((1e9 - 1e3) / 3)
    assert figures["noise_uvrms"] == pytest.approx(expected, rel=0.15)


def test_noise_follows_its_seed():
    parameters = with_changes(in1_white_nv=1000.0)
    first, _ = model.run(3000, dc=DC, parameters=parameters, seed=1)
    again, _ = model.run(3000, dc=DC, parameters=parameters, seed=1)
    other, _ = model.run(3000, dc=DC, parameters=parameters, seed=2)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


LAG_CYCLES = 1 << 18
LAG_FREQUENCY = 28 * model.FS / LAG_CYCLES


def window_shift(ideal_window, **changes):
    bits, _ = model.run(4096 + LAG_CYCLES, amplitude=0.5, frequency=LAG_FREQUENCY, parameters=with_changes(**changes))
    return spectrum.window_density_db(bits[4096:]) - ideal_window


@pytest.fixture(scope="module")
def ideal_window():
    bits, _ = model.run(4096 + LAG_CYCLES, amplitude=0.5, frequency=LAG_FREQUENCY)
    return spectrum.window_density_db(bits[4096:])


# loop delay raises the 20 to 100 kHz figure by about 0.15 dB for 1% of Ts. A lag on every DAC path, or OTA2's
# pole (40 ns at 4 MHz), acts much as a delay, while lags on the signal paths leave the figure where it was.
def test_dac_delay_and_dac_lags_raise_the_window_figure(ideal_window):
    delayed = window_shift(ideal_window, dac_rise_delay_ns=540.0, dac_fall_delay_ns=540.0)
    lagged = window_shift(ideal_window, lag_dac1_ns=40.0, lag_dac2_ns=40.0, lag_k0_ns=40.0)
    signal_lagged = window_shift(ideal_window, lag_in1_ns=40.0, lag_in2_ns=40.0)
    slow_ota2 = window_shift(ideal_window, ota2_ugf_mhz=4.0)
    assert delayed == pytest.approx(0.6, abs=0.25)
    assert lagged == pytest.approx(0.6, abs=0.25)
    assert slow_ota2 == pytest.approx(0.6, abs=0.25)
    assert abs(signal_lagged) < 0.15


def test_report_without_a_figure_fails():
    with pytest.raises(MeasurementError, match="x2_peak_v"):
        model.read_report("blocks = ideal\ncycles = 9\nx1_peak_v = 0.1\nclamped_substeps = 0\n")


@pytest.mark.parametrize("text", [b"0101\n", b"01012\n", b"010 1\n"])
def test_bits_file_of_the_wrong_length_or_content_fails(tmp_path, text):
    path = tmp_path / "bits"
    path.write_bytes(text)
    with pytest.raises(MeasurementError):
        model.read_bits(path, 5)
