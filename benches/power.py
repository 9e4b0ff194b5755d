import resource

import numpy as np

from nosdm import spice, trimmed
from nosdm.trimcode import production_code
from nosdm.waves import MeasurementError, command, logic_levels, read_columns

DECK = "benches/power.sp"
# the averaging span of the deck, whole clock cycles
SPAN_START = 8.5e-6
SPAN_STOP = 24.5e-6
# the current before an edge is taken over this span, and its transition charge over the one after
QUIET = (100e-9, 5e-9)
CHARGE = 500e-9
LEAST_SWING = 1.0


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(one.ru_utime + one.ru_stime for one in usage)


def integral(time, values, start, stop):
    """Trapezoid integral of a record between two times, its ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2))


def edges(time, logic, start, stop):
    """Times at which a logic record changes level between two times, at its mid level."""
    high = logic_levels(logic, LEAST_SWING)
    low, top = float(np.min(logic)), float(np.max(logic))
    middle = (low + top) / 2
    found = []
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        before, after = logic[index], logic[index + 1]
        at = time[index] + (middle - before) / (after - before) * (time[index + 1] - time[index])
        if start <= at < stop:
            found.append(float(at))
    return found


def reference_figures(time, current, retimed, start=SPAN_START, stop=SPAN_STOP):
    """Mean and peak pin current over the span, and the charge that one DAC transition draws.

    The charge of a transition is the current above the level just before the edge, integrated over
    the 500 ns that follow it, averaged over every edge of the retimed bit in the span.
    """
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the record from {time[0]:.3g} to {time[-1]:.3g} s does not hold the span {start:.3g} to {stop:.3g} s")
    inside = (time >= start) & (time <= stop)
    mean = integral(time, current, start, stop) / (stop - start)
    peak = float(current[inside][np.argmax(np.abs(current[inside]))])
    charges = []
    for edge in edges(time, retimed, start, stop):
        if edge - QUIET[0] < time[0] or edge + CHARGE > time[-1]:
            continue
        level = integral(time, current, edge - QUIET[0], edge - QUIET[1]) / (QUIET[0] - QUIET[1])
        window = CHARGE + QUIET[1]
        charges.append(integral(time, current, edge - QUIET[1], edge + CHARGE) - level * window)
    if not charges:
        raise MeasurementError("the retimed bit has no whole transition in the span")
    return {"mean_ua": 1e6 * mean, "peak_ua": 1e6 * peak, "charge_pc": 1e12 * float(np.mean(charges)),
            "transitions": len(charges)}


def references(path):
    """Pin figures of both references, and the peak that reaches the buffer behind the decoupling."""
    time, columns = read_columns(path, ["vrefp", "vrefn", "qr", "vrefp_buffer", "vrefn_buffer"])
    figures = {}
    for name in ("vrefp", "vrefn"):
        for key, value in reference_figures(time, columns[name], columns["qr"]).items():
            figures[key if key == "transitions" else f"{name}_{key}"] = value
        buffer = reference_figures(time, columns[f"{name}_buffer"], columns["qr"])
        figures[f"{name}_buffer_peak_ua"] = buffer["peak_ua"]
    return figures


def main():
    folder, header, cells = spice.bench_files()
    before = cpu_seconds()
    code, result = production_code(folder, header, cells)
    trim_cpu = cpu_seconds() - before
    vdd = float(spice.environment("SIGNOFF_VDD"))
    figures = spice.run(trimmed.build(DECK, header, cells, {"code": code}, trimmed.macro_nets(cells)), folder, "power")
    figures.update(references(folder / "references.txt"))
    watched = trimmed.physical(folder, "power", vdd, "references.txt")
    figures["junction_excursion_v"] = watched["junction_excursion_v"]
    figures["min_step_ps"] = watched["min_step_ps"]

    print(f"trim_code = {code}")
    if result is not None:
        print(f"rc_nearest_code = {result.rc_nearest_code}")
        print(f"trim_cpu_s = {trim_cpu:.1f}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    command("power", main)
