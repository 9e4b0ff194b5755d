import math
import os
import re
from pathlib import Path

import numpy as np

from . import density, spice
from .netlist import inner_nets
from .waves import MeasurementError, read_columns

STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPIKE = 20e-9
CHUNK = 24
RESET_CODE = 15
CYCLES_RUN = 321
# the node watch's start values, which any measured net replaces
LOW_START = 1e3
HIGH_START = -1e3


def set_param(body, name, value):
    body, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", body)
    if count != 1:
        raise MeasurementError(f"the deck has no single .param {name} line")
    return body


def node_watch(nets):
    """ngspice lines that save every inner net and print the lowest and highest voltage any of them reached."""
    chunks = [nets[start:start + CHUNK] for start in range(0, len(nets), CHUNK)]
    saves = ["save " + " ".join(f"v({net})" for net in chunk) for chunk in chunks]
    report = [f"let node_low_v = {LOW_START:g}", f"let node_high_v = {HIGH_START:g}", "set lowest = none", "set highest = none"]
    for chunk in chunks:
        report += ["foreach net " + " ".join(chunk),
                   "let extreme = vecmin(v($net))", "if extreme < node_low_v", "let node_low_v = extreme", "set lowest = $net", "end",
                   "let extreme = vecmax(v($net))", "if extreme > node_high_v", "let node_high_v = extreme", "set highest = $net", "end",
                   "end"]
    report += ["print node_low_v node_high_v", "echo lowest node $lowest", "echo highest node $highest"]
    return saves, report


APPROACH = [40e-9, 12e-9, 4e-9, 1.3e-9, 0.4e-9]
CLOCK = re.compile(r"(?m)^vclk (\S+) (\S+) pulse\(0 \{vddd\} ([\d.]+)u ([\d.]+)n ([\d.]+)n ([\d.]+)n ([\d.]+)u\)$")


def clock_pwl(delay, rise, fall, width, period, stop):
    """Time and level points of the bench clock, with extra points of the same level before each edge.

    ngspice cuts the step after a breakpoint to a tenth of the gap to the next one, so the extra
    points bring the step down in stages on the way into an edge.
    """
    points, start = [(0.0, 0)], delay
    while start < stop:
        for edge, length, level in ((start, rise, 1), (start + rise + width, fall, 0)):
            points += [(edge - lead, 1 - level) for lead in APPROACH if edge - lead > points[-1][0]]
            points += [(edge, 1 - level), (edge + length, level)]
        start += period
    return points


def build(template, header, cells, settings, watch=()):
    text = Path(template).read_text()
    title, body = text.split("\n", 1)
    for name, value in settings.items():
        body = set_param(body, name, value)
    standard = Path(spice.environment("PDK_ROOT")) / STANDARD_CELLS
    body, count = re.subn(r"(?m)^\.include \.\./cells/sdm\.spice$", f".include cells.spice\n.include {Path.cwd() / 'cells/sdm.spice'}\n.include {standard}", body)
    if count != 1:
        raise MeasurementError(f"{template} does not include the sdm cell")
    drive = Path(template).with_name("sdm_drive.inc").read_text()
    pulse = CLOCK.search(drive)
    if not pulse:
        raise MeasurementError("sdm_drive.inc has no clock pulse of the expected form")
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)u", body)[1]) * 1e-6 if re.search(r"(?m)^\.tran \S+ (\S+)u", body) else None
    if stop is None:
        raise MeasurementError(f"{template} has no .tran line with its stop time in us")
    delay, rise, fall, width, period = (float(pulse[3]) * 1e-6, float(pulse[4]) * 1e-9, float(pulse[5]) * 1e-9,
                                        float(pulse[6]) * 1e-9, float(pulse[7]) * 1e-6)
    points = clock_pwl(delay, rise, fall, width, period, stop)
    rows = [f"+ {time:.6e} {'{vddd}' if level else 0}" for time, level in points]
    drive = drive.replace(pulse[0], f"vclk {pulse[1]} {pulse[2]} pwl(\n" + "\n".join(rows) + "\n+ )")
    body = body.replace(".include sdm_drive.inc", drive)
    # the decks run in their own folders, so the benches' other includes are written in whole
    for name in re.findall(r"(?m)^\.include (\w+\.inc)$", body):
        try:
            included = Path(template).with_name(name).read_text()
        except OSError as error:
            raise MeasurementError(f"{template} includes {name}: {error.strerror}") from None
        body = body.replace(f".include {name}", included.rstrip())
    step = os.environ.get("NOSDM_MAXSTEP")
    if step:
        body, count = re.subn(r"(?m)^(\.tran \S+ \S+ \S+) \S+$", rf"\1 {step}", body)
        if count != 1:
            raise MeasurementError(f"{template} has no single .tran line with a step limit")
    reltol = os.environ.get("NOSDM_RELTOL")
    if reltol:
        header += f".option reltol={reltol}\n"
    # KLU is the faster solver here, and these decks run no .noise, which KLU breaks
    header += ".option klu\n"
    saves, report = node_watch(list(watch)) if watch else ([], [])
    body, count = re.subn(r"(?m)^run$", "\n".join(saves + ["run"] + report), body)
    if count != 1:
        raise MeasurementError(f"{template} has no single run line")
    return f"{title}\n{header}\n{body}"


def step_floor(time):
    steps = np.diff(time)
    if len(steps) == 0 or np.any(steps <= 0):
        raise MeasurementError("the record's time does not increase")
    return float(steps.min())


def settled_peak(time, difference, edges, window=SPIKE):
    """Largest magnitude of a differential state with the window after each DAC edge left out."""
    keep = np.ones(len(time), dtype=bool)
    for edge in edges:
        keep &= ~((time >= edge) & (time < edge + window))
    if not keep.any():
        raise MeasurementError("nothing is left outside the DAC edge windows")
    return float(np.max(np.abs(difference[keep])))


def node_range(log, vdd):
    """Farthest that any watched net went beyond either rail, from the node watch's lines in an ngspice log."""
    found = {}
    for name, pattern in (("low", rf"node_low_v\s*=\s*(\S+)"), ("high", rf"node_high_v\s*=\s*(\S+)"),
                          ("lowest", r"lowest node\s+(\S+)"), ("highest", r"highest node\s+(\S+)")):
        matches = re.findall(rf"(?m)^\s*{pattern}\s*$", log)
        if len(matches) != 1:
            raise MeasurementError(f"ngspice printed {len(matches)} node watch lines for the {name} net, not one")
        found[name] = matches[0]
    try:
        low, high = float(found["low"]), float(found["high"])
    except ValueError:
        raise MeasurementError(f"the node extremes {found['low']!r} and {found['high']!r} are not numbers") from None
    if not (math.isfinite(low) and math.isfinite(high)) or low > high:
        raise MeasurementError(f"the node extremes {low:g} and {high:g} V are not a range")
    if low == LOW_START or high == HIGH_START or "none" in (found["lowest"], found["highest"]):
        raise MeasurementError("the node watch measured no net")
    if not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"the rail {vdd!r} V is not a positive number")
    return {"junction_excursion_v": max(0.0, -low, high - vdd), "lowest_node": found["lowest"], "highest_node": found["highest"]}


def physical(folder, name, vdd, record):
    """How far a whole-macro run went beyond its rails, from the node watch in its log, and its shortest accepted
    step, from a record written on the simulator's own time points."""
    folder = Path(folder)
    try:
        log = (folder / f"{name}.log").read_text()
    except OSError as error:
        raise MeasurementError(f"no ngspice log of {name}: {error.strerror}") from None
    try:
        time = np.loadtxt(folder / record, ndmin=2)[:, 0]
    except (OSError, ValueError, IndexError) as error:
        raise MeasurementError(f"{record}: {error}") from None
    watched = node_range(log, vdd)
    return {**watched, "min_step_ps": 1e12 * step_floor(time)}


def modulator(folder, name, vdd, xin):
    """Figures of a modulator run from its state and bit records and its log."""
    folder = Path(folder)
    time, states = read_columns(folder / "states.txt", ["x1p", "x1n", "x2p", "x2n"])
    bits_time, bits = read_columns(folder / "bits.txt", ["register"])
    cycles = density.SETTLE + density.LENGTH
    register = density.register_bits(bits_time, bits["register"], cycles)
    x1 = states["x1p"] - states["x1n"]
    x2 = states["x2p"] - states["x2n"]
    falling = density.FIRST_EDGE + density.PERIOD * (np.arange(cycles + 1) + 0.5)
    try:
        log = (folder / f"{name}.log").read_text()
    except OSError as error:
        raise MeasurementError(f"no ngspice log of {name}: {error.strerror}") from None
    excursion = node_range(log, vdd)["junction_excursion_v"]
    return {"density": density.weighted_density(register), "density_error": density.density_error(register, xin),
            "x1_peak_v": float(np.max(np.abs(x1))), "x2_peak_v": float(np.max(np.abs(x2))),
            "x2_settled_peak_v": settled_peak(time, x2, falling),
            "junction_excursion_v": excursion, "min_step_ps": 1e12 * step_floor(time)}


def seconds_per_cycle(log):
    seconds = re.search(r"Transient analysis time = ([0-9.eE+-]+)", Path(log).read_text())
    if not seconds:
        raise MeasurementError("ngspice printed no transient analysis time")
    return float(seconds[1]) / CYCLES_RUN


def macro_nets(cells):
    """Every inner net of the macro in a whole-macro deck, below its instance xdut."""
    return inner_nets(cells + (Path(__file__).resolve().parents[1] / "cells/sdm.spice").read_text(), "sdm", "xdut.")
