from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from nosdm import overload


@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_longest_below_and_shortest_above(order):
    assert overload.window_figures([14, 22][::order], [23, 38][::order]) == (22, 23)


@pytest.mark.parametrize("clear, above", [([], [25]), ([15], [])])
def test_window_refuses_a_level_without_capture(clear, above):
    with pytest.raises(ValueError):
        overload.window_figures(clear, above)


def test_corner_runs_skip_the_settling_and_key_by_level():
    # each level's capture: a run of 9000 ones inside the settling, then alternating bits with one
    # run whose length is 10 plus the level in hundredths
    def run(cycles, code, dc, parameters):
        bits = np.tile([0, 1], cycles // 2 + 1)[:cycles]
        bits[:overload.SETTLE_CYCLES] = 1
        length = 10 + round(abs(dc) * 100) + (1 if dc < 0 else 0)
        start = overload.SETTLE_CYCLES + 100
        bits[start - 1], bits[start + length] = 1, 1
        bits[start:start + length] = 0
        return bits, {}

    with ThreadPoolExecutor(2) as pool:
        below, above = overload.corner_runs(run, 15, {}, pool)
    assert below == {0.8: 90, -0.8: 91}
    assert above == {0.9: 100, -0.9: 101}
    assert overload.window_figures(list(below.values()), list(above.values())) == (91, 100)


def test_corner_runs_refuse_garbled_bits():
    def run(cycles, code, dc, parameters):
        return np.full(cycles, 2), {}

    with ThreadPoolExecutor(2) as pool, pytest.raises(ValueError):
        overload.corner_runs(run, 15, {}, pool)
