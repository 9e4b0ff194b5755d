import numpy as np
import pytest

from nosdm.density import density_error, register_bits, triangular_weights, weighted_density
from nosdm.waves import MeasurementError, read_columns


def first_order(xin, cycles):
    state, bits = 0.0, []
    for _ in range(cycles):
        bit = 1 if state >= 0 else 0
        state += xin - (2 * bit - 1)
        bits.append(bit)
    return bits


def test_weights_are_a_symmetric_triangle():
    weights = triangular_weights(256)
    assert weights[0] == weights[-1] == 1
    assert weights.max() == 128
    assert np.array_equal(weights, weights[::-1])


@pytest.mark.parametrize("xin", [-0.5, 0.0, 0.5, 0.8])
def test_density_of_ideal_modulator(xin):
    assert density_error(first_order(xin, 320), xin) < 0.002


def test_density_counts_only_the_window():
    bits = [1] * 64 + [0] * 256
    assert weighted_density(bits) == 0
    bits = [0] * 64 + [1] * 128 + [0] * 128
    assert weighted_density(bits) == pytest.approx(0.5)


def test_density_error_sees_a_swapped_sign():
    bits = first_order(0.5, 320)
    assert density_error(bits, 0.5) < 0.002
    assert density_error(bits, -0.5) == pytest.approx(0.5, abs=0.002)


def test_density_refuses_short_or_garbled_bits():
    with pytest.raises(MeasurementError):
        weighted_density([1, 0] * 100)
    with pytest.raises(MeasurementError):
        weighted_density([0.5] * 320)


def test_register_bits_sampled_after_each_edge():
    time = np.linspace(0, 321e-6, 321 * 40 + 1)
    cycle = np.floor((time - 0.5e-6) / 1e-6 - 1).astype(int)
    pattern = np.array(first_order(0.25, 400))
    register = 1.2 * pattern[np.clip(cycle, 0, 399)]
    bits = register_bits(time, register, 320)
    assert np.array_equal(bits, pattern[:320])


def test_register_refuses_a_flat_or_short_record():
    time = np.linspace(0, 321e-6, 1000)
    with pytest.raises(MeasurementError):
        register_bits(time, np.full_like(time, 1.2), 320)
    with pytest.raises(MeasurementError):
        register_bits(time[:500], np.tile([0, 1.2], 250), 320)


def test_read_columns_refuses_garbled_files(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text(" 0 1 0 2\n 1e-9 1 1e-9 2\n")
    time, columns = read_columns(path, ["a", "b"])
    assert list(columns["b"]) == [2, 2]
    path.write_text(" 0 1 0 2\n 1e-9 1 1e-9\n")
    with pytest.raises(MeasurementError):
        read_columns(path, ["a", "b"])
    path.write_text(" 0 1 0 nan\n 1e-9 1 1e-9 2\n")
    with pytest.raises(MeasurementError):
        read_columns(path, ["a", "b"])
    path.write_text(" 1e-9 1 1e-9 2\n 0 1 0 2\n")
    with pytest.raises(MeasurementError):
        read_columns(path, ["a", "b"])
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "missing.txt", ["a"])
