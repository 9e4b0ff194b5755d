import math

import pytest

from nosdm.alias import RESOLUTION, alias_figures, rejection_db, worst_run
from nosdm.waves import MeasurementError


def test_resolution_is_four_bits_in_the_weight_sum():
    assert RESOLUTION == pytest.approx(4 / 16512)


def test_rejection_of_a_known_shift():
    # 1e-3 of density, widened by two resolutions, against a 0.3 V tone
    widened = 1e-3 + 8 / 16512
    assert rejection_db(0.3, 1e-3) == pytest.approx(20 * math.log10(0.3 / (2 * widened)))
    assert rejection_db(0.3, -1e-3) == pytest.approx(40.09, abs=0.01)
    assert rejection_db(0.6, 1e-3) == pytest.approx(rejection_db(0.3, 1e-3) + 20 * math.log10(2))


def test_a_zero_shift_reads_as_the_resolution_of_a_difference():
    floor = 20 * math.log10(0.3 / (2 * 8 / 16512))
    assert floor == pytest.approx(49.82, abs=0.01)
    assert rejection_db(0.3, 0.0) == pytest.approx(floor)
    assert rejection_db(0.3, 1e-5) < floor
    assert rejection_db(0.3, 1e-2, resolution=1e-2) == pytest.approx(20 * math.log10(0.3 / 0.06))


def test_quiet_runs_bound_the_vector_sum_3_db_below_one_phase():
    figures = alias_figures(0.5, 0.5, 0.5, tone_v=0.3)
    assert figures["rejection_db"] == pytest.approx(49.82 - 3.01, abs=0.01)
    assert figures["resolution_db_ceiling"] == pytest.approx(figures["rejection_db"])


@pytest.mark.parametrize("shift_0, shift_90", [(1e-3, -4e-3), (-4e-3, 1e-3)])
def test_both_phases_add_as_vectors(shift_0, shift_90):
    figures = alias_figures(0.5, 0.5 + shift_0, 0.5 + shift_90, tone_v=0.3, resolution=1e-9)
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(0.3 / (2 * math.hypot(1e-3, 4e-3))), abs=1e-4)
    assert min(figures["rejection_0_db"], figures["rejection_90_db"]) == pytest.approx(20 * math.log10(0.3 / 8e-3),
                                                                                        abs=1e-4)
    assert figures["density_shift_0"] == pytest.approx(shift_0)
    assert figures["density_shift_90"] == pytest.approx(shift_90)
    assert figures["tone_v"] == 0.3


def test_shifts_are_taken_from_the_quiet_run():
    figures = alias_figures(0.52, 0.52, 0.51, tone_v=0.3, resolution=1e-9)
    assert figures["density_shift_0"] == 0
    assert figures["density_shift_90"] == pytest.approx(-0.01)
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(15), abs=1e-4)


@pytest.mark.parametrize("quiet, phase_0, phase_90", [
    (float("nan"), 0.5, 0.5), (0.5, 1.2, 0.5), (0.5, 0.5, -0.1), (0.5, "0.5", 0.5), (None, 0.5, 0.5)])
def test_garbled_densities_fail(quiet, phase_0, phase_90):
    with pytest.raises(MeasurementError):
        alias_figures(quiet, phase_0, phase_90)


@pytest.mark.parametrize("tone_v, shift, resolution", [
    (0.0, 1e-3, RESOLUTION), (-0.3, 1e-3, RESOLUTION), (float("inf"), 1e-3, RESOLUTION),
    (0.3, float("nan"), RESOLUTION), (0.3, 1e-3, 0.0), (0.3, None, RESOLUTION)])
def test_garbled_arithmetic_fails(tone_v, shift, resolution):
    with pytest.raises(MeasurementError):
        rejection_db(tone_v, shift, resolution)


@pytest.mark.parametrize("order", [("quiet", "0", "90"), ("90", "0", "quiet")])
def test_worst_run_in_either_order(order):
    values = {"quiet": {"junction_excursion_v": 0.12, "min_step_ps": 0.9},
              "0": {"junction_excursion_v": 0.31, "min_step_ps": 1.4},
              "90": {"junction_excursion_v": 0.2, "min_step_ps": 0.25}}
    worst = worst_run({label: values[label] for label in order})
    assert worst == {"junction_excursion_v": 0.31, "min_step_ps": 0.25}


@pytest.mark.parametrize("runs", [
    {}, {"quiet": {"junction_excursion_v": 0.1}}, {"quiet": {"junction_excursion_v": "high", "min_step_ps": 1.0}},
    {"quiet": {"junction_excursion_v": float("nan"), "min_step_ps": 1.0}}])
def test_worst_run_refuses_missing_figures(runs):
    with pytest.raises(MeasurementError):
        worst_run(runs)
