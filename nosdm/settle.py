import sys

import numpy as np

from .density import FIRST_EDGE, PERIOD, register_bits
from .waves import MeasurementError, read_columns, sample

RAMP_END = 10e-6
# The row allows 64 cycles, counted from cycle 9 at the ramp's end, and the last count needs its
# 64-bit window after it. Three cycles more let a settle just past the limit print its count.
CYCLES = 140
WINDOW = 64
COMMON_MODE_TOLERANCE = 0.05
DENSITY_TOLERANCE = 0.05


def settle_cycles(common_error, bits, first):
    """First cycle from which both common modes stay within tolerance and the next 64 bits average one half."""
    common_error = np.asarray(common_error, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if len(common_error) != len(bits):
        raise MeasurementError("common-mode and bit records differ in length")
    outside = np.nonzero(common_error > COMMON_MODE_TOLERANCE)[0]
    start = max(first, outside[-1] + 1 if len(outside) else 0)
    for cycle in range(start, len(bits) - WINDOW + 1):
        if abs(bits[cycle:cycle + WINDOW].mean() - 0.5) <= DENSITY_TOLERANCE:
            return cycle - first
    raise MeasurementError(f"the modulator did not settle within {len(bits)} cycles")


def cycle_record(path, cycles):
    """The larger common-mode error of the two integrators late in each cycle, and the registered bits."""
    time, columns = read_columns(path, ["register", "x1p", "x1n", "x2p", "x2n", "vcm"])
    at = FIRST_EDGE + PERIOD * (np.arange(cycles) + 0.75)
    values = {name: sample(time, column, at) for name, column in columns.items() if name != "register"}
    common = np.maximum(np.abs((values["x1p"] + values["x1n"]) / 2 - values["vcm"]),
                        np.abs((values["x2p"] + values["x2n"]) / 2 - values["vcm"]))
    return common, register_bits(time, columns["register"], cycles)


def startup_cycles(path):
    common, bits = cycle_record(path, CYCLES)
    first = int(np.ceil((0.9 * RAMP_END - FIRST_EDGE) / PERIOD))
    return settle_cycles(common, bits, first)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m nosdm.settle STARTUP_FILE")
    try:
        print(f"settle_cycles = {startup_cycles(argv[1])}")
    except MeasurementError as error:
        raise SystemExit(f"settle: {error}") from None


if __name__ == "__main__":
    main(sys.argv)
