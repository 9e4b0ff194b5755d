import numpy as np

from .density import FIRST_EDGE, PERIOD
from .settle import cycle_record, settle_cycles
from .waves import MeasurementError


def first_cycle_after(time):
    """Index of the first clock cycle whose rising edge comes at or after the given time."""
    return int(np.ceil(round((time - FIRST_EDGE) / PERIOD, 6)))


def mean_current(time, current, start, stop):
    """Time average of a current between start and stop, trapezoidal on the simulator's own steps."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not start < stop:
        raise MeasurementError(f"the window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def wake_cycles(path, stretches, cycles):
    """Cycles from each fall of pd until the start-up criterion holds.

    Each stretch runs from a fall of pd to the next rise or the record's end, and is judged alone,
    so a common mode that strays in one stretch does not hold back the count of another.
    """
    common, bits = cycle_record(path, cycles)
    counts = []
    for fall, end in stretches:
        first, last = first_cycle_after(fall), cycles if end is None else first_cycle_after(end)
        if not 0 <= first < last <= cycles:
            raise MeasurementError(f"the stretch from {fall:g} s lies outside the {cycles} recorded cycles")
        counts.append(settle_cycles(common[first:last], bits[first:last], 0))
    return counts

