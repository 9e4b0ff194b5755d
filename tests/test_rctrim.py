import cmath
import math

import pytest

from nosdm import model
from nosdm.rctrim import FREQUENCY, PATHS, drift, one_step_error, path_error, step_codes
from nosdm.waves import MeasurementError

OMEGA = 2 * math.pi * FREQUENCY
# R times C of each path as drawn in the schematics
CIRCUIT_RC = {"in1": 500e3 * 8e-12, "dac1": 500e3 * 8e-12, "in2": 500e3 * 4e-12, "dac2": 1e6 * 4e-12}
SIGNS = {"in1": 1, "dac1": -1, "in2": 1, "dac2": -1}


def integrator(rc, lag, sign):
    return sign / (1j * OMEGA * rc) * cmath.exp(-1j * OMEGA * lag)


@pytest.mark.parametrize("path", sorted(CIRCUIT_RC))
def test_each_path_reads_its_circuit_rc_and_lag(path):
    _, _, _, design, sign = PATHS[path]
    result = path_error(integrator(CIRCUIT_RC[path], 20e-9, SIGNS[path]), design, sign)
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["lag_ns"] == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("scale, error_pct", [(1.1, 10.0), (2.0, 100.0), (0.5, -50.0), (0.9, -10.0)])
def test_error_of_a_known_rc_for_both_signs(sign, scale, error_pct):
    result = path_error(integrator(scale * 4e-6, 0.0, sign), 4e-6, sign)
    assert result["error_pct"] == pytest.approx(error_pct, abs=1e-9)
    assert result["lag_ns"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("lag", [35e-9, -12e-9])
def test_lag_and_lead_for_both_signs(sign, lag):
    result = path_error(integrator(2e-6, lag, sign), 2e-6, sign)
    assert result["lag_ns"] == pytest.approx(lag * 1e9, rel=1e-9)
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_swapped_sign_is_refused(sign):
    with pytest.raises(MeasurementError, match="degrees"):
        path_error(integrator(4e-6, 20e-9, sign), 4e-6, -sign)


def test_design_rc_matches_the_ideal_model():
    for path, (*_, design, _) in PATHS.items():
        assert design * model.FS == pytest.approx(model.IDEAL[f"rcfs_{path}"], rel=1e-12)


@pytest.mark.parametrize("transfer, design, sign", [
    (complex(math.nan, 1), 4e-6, 1), (complex(math.inf, 0), 4e-6, 1), (0j, 4e-6, 1), ("1j", 4e-6, 1),
    (-1j, 0.0, 1), (-1j, -4e-6, 1), (-1j, math.nan, 1), (-1j, 4e-6, 0), (-1j, 4e-6, 2),
])
def test_garbled_input_is_refused(transfer, design, sign):
    with pytest.raises(MeasurementError):
        path_error(transfer, design, sign)


def corner_result(errors):
    return {code: {path: {"error_pct": value, "lag_ns": 20.0} for path, value in paths.items()}
            for code, paths in errors.items()}


def flat(error, **paths):
    return {**{path: error for path in PATHS}, **paths}


def test_one_step_takes_the_worst_path_of_the_three_codes():
    result = corner_result({5: flat(1.0, dac2=-2.5), 6: flat(0.5, in1=3.0), 7: flat(0.2, in1=6.3), 15: flat(20.0)})
    assert one_step_error(result, 6) == pytest.approx(6.3)


@pytest.mark.parametrize("below, above", [(4.1, -1.9), (-1.9, 4.1)])
def test_one_step_worst_in_either_order(below, above):
    result = corner_result({9: flat(0.1, in2=below), 10: flat(0.3), 11: flat(0.1, dac1=above)})
    assert one_step_error(result, 10) == pytest.approx(4.1)


def test_one_step_catches_a_doubled_step_and_a_swapped_sign():
    step = 2.44
    result = corner_result({5: flat(-0.5 - step), 6: flat(-0.5), 7: flat(-0.5 + step)})
    assert one_step_error(result, 6) == pytest.approx(2.94)
    doubled = corner_result({5: flat(-0.5 - 2 * step), 6: flat(-0.5), 7: flat(-0.5 + 2 * step)})
    assert one_step_error(doubled, 6) == pytest.approx(5.38)
    swapped = corner_result({5: flat(0.5 + step), 6: flat(0.5), 7: flat(0.5 - step)})
    assert one_step_error(swapped, 6) == pytest.approx(2.94)
    assert one_step_error(corner_result({5: flat(-3.0), 6: flat(1.0), 7: flat(2.0)}), 6) == pytest.approx(3.0)


def test_one_step_at_the_ends_of_the_bank():
    result = corner_result({0: flat(1.0), 1: flat(4.0), 30: flat(2.0), 31: flat(0.5)})
    assert step_codes(0) == [0, 1] and step_codes(31) == [30, 31]
    assert one_step_error(result, 0) == pytest.approx(4.0)
    assert one_step_error(result, 31) == pytest.approx(2.0)


@pytest.mark.parametrize("result, code", [
    (corner_result({5: flat(1.0), 6: flat(1.0)}), 6),
    (corner_result({5: flat(1.0), 6: flat(1.0), 7: flat(math.nan)}), 6),
    (corner_result({5: flat(1.0), 6: flat(1.0), 7: flat("1.0")}), 6),
    ({5: {"in1": {"error_pct": 1.0}}, **corner_result({6: flat(1.0), 7: flat(1.0)})}, 6),
    ({**corner_result({5: flat(1.0), 7: flat(1.0)}), 6: None}, 6),
    (corner_result({5: flat(1.0), 6: flat(1.0), 7: flat(1.0)}), 32),
    (corner_result({5: flat(1.0), 6: flat(1.0), 7: flat(1.0)}), -1),
    (corner_result({5: flat(1.0), 6: flat(1.0), 7: flat(1.0)}), 6.0),
    (corner_result({5: flat(1.0), 6: flat(1.0), 7: flat(1.0)}), "6"),
])
def test_one_step_refuses_garbled_input(result, code):
    with pytest.raises(MeasurementError):
        one_step_error(result, code)


@pytest.mark.parametrize("corner, production, expected", [
    (1.75, 0.0, 1.75), (0.0, 1.75, -1.7199), (3.0, -1.0, 4.0404), (-1.0, 3.0, -3.8835), (-50.0, 0.0, -50.0),
])
def test_drift_between_production_and_corner(corner, production, expected):
    assert drift({"error_pct": corner}, {"error_pct": production}) == pytest.approx(expected, abs=1e-4)


def test_drift_is_no_difference_of_errors_and_has_a_sign():
    # RC twice as long at the corner is +100%, and the swap is -50%
    assert drift({"error_pct": 100.0}, {"error_pct": 0.0}) == pytest.approx(100.0)
    assert drift({"error_pct": 0.0}, {"error_pct": 100.0}) == pytest.approx(-50.0)


@pytest.mark.parametrize("corner, production", [
    ({"error_pct": math.nan}, {"error_pct": 0.0}), ({"error_pct": 0.0}, {"error_pct": -100.0}),
    ({}, {"error_pct": 0.0}), ({"error_pct": 0.0}, None), ({"error_pct": "1"}, {"error_pct": 0.0}),
    ({"error_pct": True}, {"error_pct": 0.0}),
])
def test_drift_refuses_garbled_input(corner, production):
    with pytest.raises(MeasurementError):
        drift(corner, production)
