import math

from . import density
from .waves import MeasurementError

TONE_V = 0.3
FULL_SCALE_V = 1.0
# run label, tone amplitude, tone phase at the rising clock edge in degrees
RUNS = (("quiet", 0.0, 0), ("0", TONE_V, 0), ("90", TONE_V, 90))
# a second-order loop leaves its quantization error at the triangle's two ends and apex,
# weighted 1, -2 and 1, so a window density is uncertain by up to four bits in the weight sum
RESOLUTION = 4 / float(density.triangular_weights(density.LENGTH).sum())


def checked_density(value, label):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or not 0 <= value <= 1:
        raise MeasurementError(f"the {label} density {value!r} is not a number from 0 to 1")
    return float(value)


def rejection_db(tone_v, shift, resolution=RESOLUTION):
    """Input-referred supply rejection, the tone against the differential input that the density shift stands for.

    The shift is a difference of two windows, so it is widened by twice the resolution, and the
    figure is the least rejection that the runs can show.
    """
    if not isinstance(tone_v, (int, float)) or not math.isfinite(tone_v) or tone_v <= 0:
        raise MeasurementError(f"tone amplitude {tone_v!r} V is not a positive number")
    if not isinstance(resolution, (int, float)) or not math.isfinite(resolution) or resolution <= 0:
        raise MeasurementError(f"density resolution {resolution!r} is not a positive number")
    if not isinstance(shift, (int, float)) or not math.isfinite(shift):
        raise MeasurementError(f"density shift {shift!r} is not a number")
    input_shift_v = 2 * FULL_SCALE_V * (abs(shift) + 2 * resolution)
    return 20 * math.log10(tone_v / input_shift_v)


def alias_figures(quiet, phase_0, phase_90, tone_v=TONE_V, resolution=RESOLUTION):
    """The 0 and 90 degree shifts from the quiet run, and the rejection of their vector sum.

    A tone just off the clock frequency passes through every phase, so its alias is the vector sum
    of the two shifts, each widened by the resolution of a difference.
    """
    quiet = checked_density(quiet, "quiet")
    shift_0 = checked_density(phase_0, "0 degree") - quiet
    shift_90 = checked_density(phase_90, "90 degree") - quiet
    phase_db = [rejection_db(tone_v, shift, resolution) for shift in (shift_0, shift_90)]
    vector_db = -10 * math.log10(sum(10 ** (-figure / 10) for figure in phase_db))
    floor = rejection_db(tone_v, 0.0, resolution)
    return {"rejection_db": vector_db, "rejection_0_db": phase_db[0], "rejection_90_db": phase_db[1],
            "density_shift_0": shift_0, "density_shift_90": shift_90,
            "resolution_db_ceiling": floor - 10 * math.log10(2), "tone_v": tone_v}


def worst_run(runs):
    """The farthest junction excursion and the shortest step over every run."""
    if not runs:
        raise MeasurementError("no runs to judge")
    try:
        excursions = [float(run["junction_excursion_v"]) for run in runs.values()]
        steps = [float(run["min_step_ps"]) for run in runs.values()]
    except (KeyError, TypeError, ValueError):
        raise MeasurementError("a run has no junction excursion or step floor") from None
    if not all(math.isfinite(value) for value in excursions + steps):
        raise MeasurementError("a run's junction excursion or step floor is not a number")
    return {"junction_excursion_v": max(excursions), "min_step_ps": min(steps)}
