import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("overload_runs", Path(__file__).parents[1] / "scripts" / "overload_runs.py")
overload_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(overload_runs)


@pytest.mark.parametrize("bits, longest", [
    ([1, 1, 1, 0, 0], 3),
    ([0, 0, 1, 1, 1], 3),
    ([0] * 7 + [1] * 3, 7),
    ([1] * 3 + [0] * 7, 7),
    ([1, 0, 1, 0], 1),
    ([1], 1),
])
def test_longest_run(bits, longest):
    assert overload_runs.longest_run(bits) == longest


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1], [1, 0]]])
def test_longest_run_refuses_garbled_bits(bits):
    with pytest.raises(ValueError):
        overload_runs.longest_run(bits)


# first bits worked by hand from the zero state
@pytest.mark.parametrize("xin, gain, bits", [
    (0.0, 1.0, [1, 0, 0, 1, 1, 0, 0, 1]),
    (0.5, 1.0, [1, 0, 0, 1, 1, 1, 1]),
    (0.5, 0.5, [1, 0, 0, 1, 1, 1, 0]),
])
def test_ideal_loop_by_hand(xin, gain, bits):
    assert list(overload_runs.ideal_bits(xin, len(bits), gain)) == bits


@pytest.mark.parametrize("xin", [-0.5, 0.5, 0.8])
def test_ideal_loop_density_follows_input(xin):
    assert overload_runs.ideal_bits(xin, 4096).mean() == pytest.approx((1 + xin) / 2, abs=0.002)
