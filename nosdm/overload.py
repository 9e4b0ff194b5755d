"""Longest runs of equal bits on the model, for the run length that sets sdm_ctrl's overload flag."""

import numpy as np

# a capture as long as the trim's fine one, after the settling that the trim leaves out
CAPTURE_CYCLES = 1 << 20
SETTLE_CYCLES = 4096
# the flag must stay low up to 0.8 of full scale and must set by 0.9, in either polarity
CLEAR_LEVELS = (0.8, -0.8)
SET_LEVELS = (0.9, -0.9)


def longest_run(bits):
    """Length of the longest run of equal bits; anything but a flat list of 0 and 1 is refused."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ValueError("no bits")
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be 0 or 1")
    edges = np.flatnonzero(np.diff(bits)) + 1
    bounds = np.concatenate(([0], edges, [len(bits)]))
    return int(np.max(np.diff(bounds)))


def window_figures(clear_runs, set_runs):
    """The longest run below the window (worst: the longest of its levels) and the one above it
    (worst: the shortest of its levels), each from the longest run of every level's capture."""
    if not clear_runs or not set_runs:
        raise ValueError("a level of the window has no capture")
    return max(clear_runs), min(set_runs)


def corner_runs(run, code, values, pool):
    """Longest run at each level of the window, on the model with these block parameters and code.
    run is model.run; the captures go side by side in pool."""
    def longest(level):
        bits, _ = run(SETTLE_CYCLES + CAPTURE_CYCLES, code, dc=level, parameters=values)
        return longest_run(np.asarray(bits)[SETTLE_CYCLES:])

    runs = list(pool.map(longest, CLEAR_LEVELS + SET_LEVELS))
    return dict(zip(CLEAR_LEVELS, runs[:len(CLEAR_LEVELS)])), dict(zip(SET_LEVELS, runs[len(CLEAR_LEVELS):]))
