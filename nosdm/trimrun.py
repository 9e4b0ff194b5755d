from pathlib import Path

from . import blocks, model, spice, trim
from .production import CORE_SUPPLY, SUPPLY, TEMPERATURE, Trim, at_production, procedure

__all__ = ["CORE_SUPPLY", "SUPPLY", "TEMPERATURE", "TRIM_RUNS", "Trim", "at_production", "header", "production_trim",
           "write_search"]

# the block runs whose parameters move the trim's pick; the others stand at their ideal values in the part's model
TRIM_RUNS = ("integrators", "edges")


def header(corner_header):
    """The corner's process at the production test's 27 C, 3.3 V and nominal core supply."""
    return spice.header_at(corner_header, temp=TEMPERATURE, vdd=SUPPLY, vddd=CORE_SUPPLY)


def production_trim(folder, corner_header, cells, corner, nominal=trim.NOMINAL_TABLE):
    """The production trim on the model of this corner's process, at 27 C and 3.3 V: block runs, then the search."""
    folder = Path(folder)
    at_test = header(corner_header)
    measured, extra = blocks.measure(folder / "production", at_test, cells, SUPPLY, runs=TRIM_RUNS)
    parameters = {**model.IDEAL, **measured}
    model.write_parameters(folder / "production.params", parameters)
    part = model.capture_source(corner=corner, temp=TEMPERATURE, vdd=SUPPLY, parameters=parameters)

    left_out = [run for run in blocks.RUNS if run not in TRIM_RUNS]

    def rest():
        return blocks.measure(folder / "production", at_test, cells, SUPPLY, runs=left_out)

    return procedure(part, nominal, measured, extra, rest if left_out else None)


def write_search(path, result):
    lines = ["code,cycles,figure_dbc_hz,distance_db,overload"]
    for figure in result.coarse + result.fine:
        lines.append(f"{figure.code},{figure.cycles},{figure.figure_db:.4f},{figure.distance_db:.4f},{figure.overload or ''}")
    Path(path).write_text("\n".join(lines) + "\n")
