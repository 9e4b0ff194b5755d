import os
import sys

import numpy as np

from .waves import MeasurementError, logic_levels, read_columns, sample

PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
SETTLE = 64
LENGTH = 256


def triangular_weights(length):
    index = np.arange(1, length + 1)
    return np.minimum(index, length + 1 - index).astype(float)


def weighted_density(bits, settle=SETTLE, length=LENGTH):
    bits = np.asarray(bits, dtype=float)
    if len(bits) < settle + length:
        raise MeasurementError(f"{len(bits)} bits, {settle + length} needed")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasurementError("bits must be 0 or 1")
    window = bits[settle:settle + length]
    weights = triangular_weights(length)
    return float(np.dot(weights, window) / weights.sum())


def density_error(bits, xin):
    return abs(weighted_density(bits) - (1 + xin) / 2)


def register_bits(time, register, cycles):
    """The bit decided at rising edge n is retimed on the falling edge and held by the register from edge n + 1."""
    at = FIRST_EDGE + PERIOD * (np.arange(cycles) + 1.25)
    return logic_levels(sample(time, register, at), 0.5).astype(int)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m nosdm.density BITS_FILE")
    try:
        xin = float(os.environ["SIGNOFF_XIN"])
    except (KeyError, ValueError):
        raise SystemExit("SIGNOFF_XIN must hold the dc input") from None
    try:
        time, columns = read_columns(argv[1], ["register", "x1p", "x1n", "x2p", "x2n"])
        bits = register_bits(time, columns["register"], SETTLE + LENGTH)
        print(f"density = {weighted_density(bits):.6f}")
        print(f"density_error = {density_error(bits, xin):.6f}")
        print(f"x1_peak_v = {np.max(np.abs(columns['x1p'] - columns['x1n'])):.4f}")
        print(f"x2_peak_v = {np.max(np.abs(columns['x2p'] - columns['x2n'])):.4f}")
    except MeasurementError as error:
        raise SystemExit(f"density: {error}") from None


if __name__ == "__main__":
    main(sys.argv)
