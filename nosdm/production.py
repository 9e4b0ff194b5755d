import math
from dataclasses import dataclass, field
from pathlib import Path

from . import blocks, model, spice, trim

TEMPERATURE = 27.0
SUPPLY = 3.3
CORE_SUPPLY = 1.2


@dataclass
class Trim:
    code: int
    values: dict
    extra: dict
    reference: object
    coarse: list = field(default_factory=list)
    fine: list = field(default_factory=list)

    @property
    def rc_nearest_code(self):
        return model.rc_nearest_code(self.values)

    @property
    def code_error(self):
        return abs(self.code - self.rc_nearest_code)

    def rc_error_pct(self, code=None):
        errors = model.rc_errors(self.values, self.code if code is None else code)
        return 100 * max(errors.values(), key=abs)


def header(corner_header):
    """The corner's process at the production test's 27 C, 3.3 V and nominal core supply."""
    return spice.header_at(corner_header, temp=TEMPERATURE, vdd=SUPPLY, vddd=CORE_SUPPLY)


def at_production(temp, vdd):
    return math.isclose(float(temp), TEMPERATURE) and math.isclose(float(vdd), SUPPLY)


def production_trim(folder, corner_header, cells, corner, nominal=trim.NOMINAL_TABLE):
    """The production trim on the model of this corner's process, at 27 C and 3.3 V: block runs, then the search."""
    folder = Path(folder)
    values, extra = blocks.measure(folder / "production", header(corner_header), cells, SUPPLY)
    model.write_parameters(folder / "production.params", values)
    part = model.capture_source(corner=corner, temp=TEMPERATURE, vdd=SUPPLY, parameters=values)
    code, reference, coarse, fine = trim.search(part, trim.read_nominal(nominal))
    return Trim(code, values, extra, reference, coarse, fine)


def write_search(path, result):
    lines = ["code,cycles,figure_dbc_hz,distance_db,overload"]
    for figure in result.coarse + result.fine:
        lines.append(f"{figure.code},{figure.cycles},{figure.figure_db:.4f},{figure.distance_db:.4f},{figure.overload or ''}")
    Path(path).write_text("\n".join(lines) + "\n")
