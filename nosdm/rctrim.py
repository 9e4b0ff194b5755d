import cmath
import math
import numbers

from . import spice
from .netlist import circuit_lines
from .waves import MeasurementError

DECK = "rctrim.sp"
FREQUENCY = 100e3
CODES = range(32)
MID_CODE = 15
# path: driven sources with their ac magnitudes, output pair, input pair, design RC, sign of the ideal transfer
PATHS = {
    "in1": ({"vinp": 0.5, "vinn": 0.5}, ("x1p", "x1n"), ("in1p", "in1n"), 4e-6, 1),
    "dac1": ({"vd1p": 0.5, "vd1n": 0.5}, ("x1p", "x1n"), ("d1p", "d1n"), 4e-6, -1),
    "in2": ({"vinp": 0.5, "vinn": 0.5}, ("x2p", "x2n"), ("x1p", "x1n"), 2e-6, 1),
    "dac2": ({"vd2p": 0.5, "vd2n": 0.5}, ("x2p", "x2n"), ("d2p", "d2n"), 4e-6, -1),
}
SOURCES = ["vinp", "vinn", "vd1p", "vd1n", "vd2p", "vd2n", "vk2p", "vk2n"]
# a transfer this far from its ideal integrator is no RC path
LARGEST_EXCESS = math.pi / 4


def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def code_lines(vdd, code):
    return [f"alter vt{bit} dc = {vdd * value}" for bit, value in enumerate(bits(code))]


def circuit(header, cells):
    return [header, ".include cells.spice", "", *circuit_lines(DECK)]


def path_error(transfer, design_rc, sign, frequency=FREQUENCY):
    """RC error in percent and lag in ns of one path, from its transfer against sign / (j w RC) at one frequency."""
    if sign not in (1, -1):
        raise MeasurementError(f"path sign {sign!r} is neither 1 nor -1")
    if not isinstance(design_rc, (int, float)) or not math.isfinite(design_rc) or design_rc <= 0:
        raise MeasurementError(f"design RC {design_rc!r} is not a positive number")
    if not isinstance(frequency, (int, float)) or not math.isfinite(frequency) or frequency <= 0:
        raise MeasurementError(f"frequency {frequency!r} is not a positive number")
    if not isinstance(transfer, (int, float, complex)) or not cmath.isfinite(transfer) or transfer == 0:
        raise MeasurementError(f"the transfer {transfer!r} is not a finite nonzero number")

    omega = 2 * math.pi * frequency
    excess = cmath.phase(transfer * 1j * omega * design_rc / sign)
    if abs(excess) > LARGEST_EXCESS:
        raise MeasurementError(f"the transfer is {math.degrees(excess):.0f} degrees from its path's integrator")
    return {"error_pct": 100 * (1 / (omega * abs(transfer)) / design_rc - 1), "lag_ns": -excess / omega * 1e9}


def excitations():
    """The paths grouped by the sources they drive, so that paths sharing a drive share one ac run."""
    groups = {}
    for path, (driven, *_) in PATHS.items():
        groups.setdefault(tuple(sorted(driven.items())), []).append(path)
    return groups


def control(codes, vdd, with_k=True):
    # every ac run solves its own operating point, which dominates on an extracted integrator
    lines = [".control"]
    for code in codes:
        lines += code_lines(vdd, code)
        for driven, paths in excitations().items():
            lines += [f"alter @{source}[acmag] = {dict(driven).get(source, 0)}" for source in SOURCES]
            lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            for path in paths:
                _, (outp, outn), (inp, inn), _, _ = PATHS[path]
                lines += [f"let h = (v({outp}) - v({outn})) / (v({inp}) - v({inn}))",
                          f"let mag_{path}_{code} = mag(h)", f"let ph_{path}_{code} = ph(h)",
                          f"print mag_{path}_{code} ph_{path}_{code}"]
        if with_k:
            lines += [f"alter @{source}[acmag] = {0.5 if source.startswith('vk2') else 0}" for source in SOURCES]
            lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let kratio_{code} = mag((v(x2p) - v(x2n)) / (v(k2p) - v(k2n)))", f"print kratio_{code}"]
    return lines + [".endc", ".end", ""]


def sweep(folder, name, header, cells, codes, vdd, with_k=True):
    # every operating point starts from code 15's, because some codes fail gmin and source stepping from scratch
    lines = [f"rc trim {name}", *circuit(header, cells)]
    start = spice.operating_point(lines, folder, f"{name}_op", code_lines(vdd, MID_CODE))
    deck = "\n".join([*lines, *spice.nodesets(start), *control(codes, vdd, with_k)])
    figures = spice.run(deck, folder, name)
    result = {}
    for code in codes:
        paths = {}
        for path, (*_, design, sign) in PATHS.items():
            try:
                magnitude, phase = figures[f"mag_{path}_{code}"], figures[f"ph_{path}_{code}"]
            except KeyError:
                raise MeasurementError(f"{name}: no transfer printed for {path} at code {code}") from None
            paths[path] = path_error(cmath.rect(magnitude, phase), design, sign)
        paths["kratio"] = figures.get(f"kratio_{code}")
        result[code] = paths
    return result


def worst_error(paths):
    errors = []
    for path in PATHS:
        try:
            error = paths[path]["error_pct"]
        except (KeyError, TypeError):
            raise MeasurementError(f"no RC error for path {path}") from None
        if not isinstance(error, (int, float)) or not math.isfinite(error):
            raise MeasurementError(f"the RC error of path {path} is {error!r}")
        errors.append(abs(error))
    return max(errors)


def step_codes(code):
    """The code and its neighbours one step either side, within the bank."""
    if not isinstance(code, numbers.Integral) or isinstance(code, bool) or code not in CODES:
        raise MeasurementError(f"trim code {code!r} is outside 0 to {CODES[-1]}")
    return [neighbour for neighbour in (code - 1, code, code + 1) if neighbour in CODES]


def one_step_error(result, code):
    """Largest RC error of the four paths at the code and one step either side of it."""
    missing = [neighbour for neighbour in step_codes(code) if neighbour not in result]
    if missing:
        raise MeasurementError(f"no path transfers at code {', '.join(map(str, missing))}")
    return max(worst_error(result[neighbour]) for neighbour in step_codes(code))


def drift(at_corner, at_production):
    """RC change in percent of one path from the production test's conditions to the corner's."""
    ratios = []
    for paths in (at_corner, at_production):
        try:
            error = paths["error_pct"]
        except (KeyError, TypeError):
            raise MeasurementError("no RC error to take a drift from") from None
        if not isinstance(error, (int, float)) or isinstance(error, bool) or not math.isfinite(error) or error <= -100:
            raise MeasurementError(f"RC error {error!r} is no finite error of a positive RC")
        ratios.append(1 + error / 100)
    return 100 * (ratios[0] / ratios[1] - 1)
