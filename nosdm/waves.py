import math
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def command(name, main, *args):
    """Run a bench or tool's main and leave with its status, or with the measurement error as the message."""
    try:
        status = main(*args)
    except MeasurementError as error:
        sys.exit(f"{name}: {error}")
    sys.exit(status)


def read_columns(path, names):
    """ngspice wrdata output: a scale and a value column for every vector, in the order written."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"no data file {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 2 * len(names) or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: expected {2 * len(names)} finite numbers, found {len(values)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def sample(time, values, at):
    at = np.asarray(at, dtype=float)
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasurementError(f"sample times {at.min():.3g} to {at.max():.3g} s lie outside the record {time[0]:.3g} to {time[-1]:.3g} s")
    return np.interp(at, time, values)


def logic_levels(values, least_swing):
    """Threshold half way between the record's rails; a record that never swings is refused."""
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < least_swing:
        raise MeasurementError(f"the logic signal swings only {high - low:.3g} V")
    return values > (low + high) / 2
