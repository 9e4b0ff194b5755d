import math

import pytest

from nosdm.alias import RESOLUTION, alias_figures, rejection_db, worst_run
from nosdm.waves import MeasurementError


def test_resolution_is_four_bits_in_the_weight_sum():
    assert RESOLUTION == pytest.approx(4 / 16512)


def test_rejection_of_a_known_shift():
    # 1e-3 of density is 2 mV differential against a 0.3 V tone
    assert rejection_db(0.3, 1e-3) == pytest.approx(20 * math.log10(150))
    assert rejection_db(0.3, -1e-3) == pytest.approx(43.522, abs=1e-3)
    assert rejection_db(0.6, 1e-3) == pytest.approx(rejection_db(0.3, 1e-3) + 20 * math.log10(2))


def test_rejection_stops_at_the_resolution():
    ceiling = 20 * math.log10(0.3 / (2 * 4 / 16512))
    assert ceiling == pytest.approx(55.84, abs=0.01)
    assert rejection_db(0.3, 0.0) == pytest.approx(ceiling)
    assert rejection_db(0.3, 1e-5) == pytest.approx(ceiling)
    assert rejection_db(0.3, 1e-2, resolution=1e-2) == pytest.approx(20 * math.log10(15))


@pytest.mark.parametrize("shift_0, shift_90", [(1e-3, -4e-3), (-4e-3, 1e-3)])
def test_the_worse_phase_sets_the_figure(shift_0, shift_90):
    figures = alias_figures(0.5, 0.5 + shift_0, 0.5 + shift_90, tone_v=0.3)
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(0.3 / 8e-3))
    assert figures["density_shift_0"] == pytest.approx(shift_0)
    assert figures["density_shift_90"] == pytest.approx(shift_90)
    assert figures["tone_v"] == 0.3


def test_shifts_are_taken_from_the_quiet_run():
    figures = alias_figures(0.52, 0.52, 0.51, tone_v=0.3)
    assert figures["density_shift_0"] == 0
    assert figures["density_shift_90"] == pytest.approx(-0.01)
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(15))
    assert figures["resolution_db_ceiling"] == pytest.approx(rejection_db(0.3, 0.0))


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
