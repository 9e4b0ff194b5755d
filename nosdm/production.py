import math
import threading
from dataclasses import dataclass, field

from . import model, trim

TEMPERATURE = 27.0
SUPPLY = 3.3
CORE_SUPPLY = 1.2


@dataclass
class Trim:
    """The code that the procedure chose, and the block parameters of the part's model where a model was the part.

    measured holds the parameters that the trim's own block runs gave. values is the whole set: a caller
    that runs the model on it (a bench's model density or SNDR) gets the runs that the trim left out made
    on first use, through rest, which returns those parameters and their extra."""

    code: int
    measured: dict
    extra: dict
    reference: object
    coarse: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    rest: object = None

    def __post_init__(self):
        self._complete = dict(self.measured) if self.rest is None else None
        self._lock = threading.Lock()

    @property
    def values(self):
        with self._lock:
            if self._complete is None:
                values, extra = self.rest()
                self._complete = {**self.measured, **values}
                self.extra = {**self.extra, **{f"rest_{name}": value for name, value in extra.items()}}
            return self._complete

    @property
    def rc_nearest_code(self):
        return model.rc_nearest_code(self.measured)

    @property
    def code_error(self):
        return abs(self.code - self.rc_nearest_code)

    def rc_error_pct(self, code=None):
        errors = model.rc_errors(self.measured, self.code if code is None else code)
        return 100 * max(errors.values(), key=abs)


def at_production(temp, vdd):
    return math.isclose(float(temp), TEMPERATURE) and math.isclose(float(vdd), SUPPLY)


def procedure(capture, nominal=trim.NOMINAL_TABLE, measured=None, extra=None, rest=None):
    """The production trim of one part from its captures at 27 C and 3.3 V, against the nominal table."""
    code, reference, coarse, fine = trim.search(capture, trim.read_nominal(nominal))
    return Trim(code, dict(measured or {}), dict(extra or {}), reference, coarse, fine, rest)
