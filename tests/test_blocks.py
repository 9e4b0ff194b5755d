import math

import numpy as np
import pytest

from nosdm import blocks
from nosdm.waves import MeasurementError

S = 1j * blocks.OMEGA
GAIN = 10 ** (52 / 20)
BANDWIDTH = 2 * math.pi * 40e6


def measured(rc, lag, gain=GAIN, bandwidth=BANDWIDTH):
    conductance = sum(1 / value for value in rc.values())
    return {path: blocks.path_transfer(S, rc[path], lag[path], conductance, gain, bandwidth) for path in rc}


def test_ideal_blocks_give_an_ideal_integrator():
    assert blocks.path_transfer(S, 4e-6, 0.0, 5e5, math.inf, math.inf) == pytest.approx(1 / (S * 4e-6))


def test_path_fit_recovers_rc_and_lag_of_the_model():
    rc = {"in1": 4.1e-6, "dac1": 3.9e-6}
    lag = {"in1": 12e-9, "dac1": 15e-9}
    fitted_rc, fitted_lag = blocks.fit_paths(measured(rc, lag), GAIN, BANDWIDTH)
    for path in rc:
        assert fitted_rc[path] == pytest.approx(rc[path], rel=1e-9)
        assert fitted_lag[path] == pytest.approx(lag[path], rel=1e-6)


def test_a_slow_ota_is_not_counted_as_path_lag():
    rc = {"in2": 2e-6, "dac2": 4e-6}
    lag = {"in2": 5e-9, "dac2": 5e-9}
    slow = measured(rc, lag, bandwidth=2 * math.pi * 10e6)
    _, as_fast = blocks.fit_paths(slow, GAIN, BANDWIDTH)
    _, as_slow = blocks.fit_paths(slow, GAIN, 2 * math.pi * 10e6)
    assert as_slow["in2"] == pytest.approx(5e-9, rel=1e-6)
    assert as_fast["in2"] > 15e-9


@pytest.mark.parametrize("value", [complex("nan"), 0j, -1 / (S * 4e-6)])
def test_a_path_fit_refuses_garbled_transfers(value):
    good = measured({"in1": 4e-6, "dac1": 4e-6}, {"in1": 1e-8, "dac1": 1e-8})
    with pytest.raises(MeasurementError):
        blocks.fit_paths({**good, "dac1": value}, GAIN, BANDWIDTH)


def test_branch_fit_recovers_k0_and_its_lag():
    conductance = 1 / 2e-6 + 1 / 4e-6
    k0, lag = 0.11, 45e-9
    value = k0 * S * blocks.integrator_core(S, conductance, GAIN, BANDWIDTH) / (1 + S * lag)
    assert blocks.fit_branch(value, conductance, GAIN, BANDWIDTH) == pytest.approx((k0, lag), rel=1e-9)


def test_a_branch_against_its_dac_path_is_refused():
    conductance = 1 / 2e-6 + 1 / 4e-6
    value = -0.11 * S * blocks.integrator_core(S, conductance, GAIN, BANDWIDTH)
    with pytest.raises(MeasurementError, match="against"):
        blocks.fit_branch(value, conductance, GAIN, BANDWIDTH)


def loop_of(gain, bandwidth, conductance, branch=0.0):
    frequency = np.logspace(3, 9, 121)
    s = 2j * np.pi * frequency
    ota = gain / (1 + s * gain / bandwidth)
    return frequency, ota * s / (conductance + s * (1 + branch))


@pytest.mark.parametrize("branch", [0.0, 0.11])
def test_ota_gain_and_bandwidth_come_back_from_its_loop_gain(branch):
    conductance = 5e5
    gain, bandwidth = blocks.ota_from_loop(*loop_of(GAIN, BANDWIDTH, conductance, branch), conductance, branch)
    assert gain == pytest.approx(GAIN, rel=0.01)
    assert bandwidth == pytest.approx(BANDWIDTH, rel=0.01)


def test_a_loop_gain_that_misses_the_frequencies_is_refused():
    frequency, loop = loop_of(GAIN, BANDWIDTH, 5e5)
    with pytest.raises(MeasurementError, match="misses"):
        blocks.ota_from_loop(frequency[20:], loop[20:], 5e5)
    with pytest.raises(MeasurementError, match="not finite"):
        blocks.ota_from_loop(frequency, np.where(frequency > 1e6, np.nan, loop), 5e5)


@pytest.mark.parametrize("outputs, expected", [([-1.3, -0.4, 0.0, 0.5, 1.2], 1.2), ([-1.2, -0.4, 0.0, 0.5, 1.3], 1.2)])
def test_the_limit_is_the_lesser_extreme_in_either_order(outputs, expected):
    assert blocks.limit_from_sweep(outputs) == pytest.approx(expected)


@pytest.mark.parametrize("outputs", [[0.1, 0.2, 0.3], [-1.0, float("nan"), 1.0], [1.0]])
def test_a_limit_sweep_that_is_garbled_is_refused(outputs):
    with pytest.raises(MeasurementError):
        blocks.limit_from_sweep(outputs)


def test_comparator_offset_and_hysteresis_come_from_both_ramps():
    assert blocks.comparator_from_thresholds(1.5, 0.5) == pytest.approx((1.0, 1.0))
    assert blocks.comparator_from_thresholds(-0.2, -0.2) == pytest.approx((-0.2, 0.0))
    with pytest.raises(MeasurementError):
        blocks.comparator_from_thresholds(float("nan"), 0.0)


def test_a_template_that_lacks_the_text_to_change_is_refused():
    with pytest.raises(MeasurementError, match="exactly once"):
        blocks.from_template("edges.sp", "* header", [("no such line", "")])
    deck = blocks.from_template("edges.sp", "* header")
    assert ".include cells.spice" in deck and "../cells/" not in deck
