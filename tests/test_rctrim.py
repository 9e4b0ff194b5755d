import cmath
import math

import pytest

from nosdm import model
from nosdm.rctrim import FREQUENCY, PATHS, path_error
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
