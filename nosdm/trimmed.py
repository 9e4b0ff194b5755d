import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, density, model, settle, spice
from . import trimrun as production
from .netlist import inner_nets
from .waves import MeasurementError, read_columns

STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# a forward-biased junction conducts well below 0.3 V only at pA
JUNCTION_LIMIT = 0.3
SPIKE = 20e-9
CHUNK = 24
RESET_CODE = 15
CYCLES_RUN = 321


def production_code(folder, header, cells):
    """The code that the production trim picks on the model of this corner's process, at 27 C and 3.3 V,
    with the block parameters it ran on; a code given by hand (SIGNOFF_CODE) comes with none."""
    forced = os.environ.get("SIGNOFF_CODE")
    if forced:
        return int(float(forced)), None
    result = production.production_trim(folder, header, cells, spice.environment("SIGNOFF_CORNER"))
    production.write_search(folder / "trim_search.csv", result)
    return result.code, result


def model_density(folder, header, cells, vdd, temp, code, xin, result):
    """The model's weighted density at this corner, input, code and start state, over the transistor run's cycles."""
    if result is not None and production.at_production(temp, vdd):
        values = result.values
    else:
        values, _ = blocks.measure(folder / "corner", header, cells, vdd)
    model.write_parameters(folder / "corner.params", values)
    bits, _ = model.run(density.SETTLE + density.LENGTH, code, dc=xin, parameters=values)
    return density.weighted_density(bits)


def set_param(body, name, value):
    body, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", body)
    if count != 1:
        raise MeasurementError(f"the deck has no single .param {name} line")
    return body


def node_watch(nets):
    """ngspice lines that save every inner net and print the lowest and highest voltage any of them reached."""
    chunks = [nets[start:start + CHUNK] for start in range(0, len(nets), CHUNK)]
    saves = ["save " + " ".join(f"v({net})" for net in chunk) for chunk in chunks]
    report = ["let node_low_v = 1e3", "let node_high_v = -1e3", "set lowest = none", "set highest = none"]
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

    ngspice starts a step after a breakpoint at a tenth of the gap to the next one, so an edge
    met straight after a 50 ns step cuts the step by several hundred at once. The extra points
    bring the step down in stages of about three, and the waveform stays the pulse it replaces.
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
    step = os.environ.get("NOSDM_MAXSTEP")
    if step:
        body, count = re.subn(r"(?m)^(\.tran \S+ \S+ \S+) \S+$", rf"\1 {step}", body)
        if count != 1:
            raise MeasurementError(f"{template} has no single .tran line with a step limit")
    reltol = os.environ.get("NOSDM_RELTOL")
    if reltol:
        header += f".option reltol={reltol}\n"
    # KLU solves the 3,737 equations of the whole modulator in 15% less time than Sparse 1.3, with the
    # same steps and states to 0.3 uV (first 21 cycles at tt); these decks run no .noise, which KLU breaks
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


def modulator(folder, figures, vdd, xin=None):
    time, states = read_columns(folder / "states.txt", ["x1p", "x1n", "x2p", "x2n"])
    bits_time, bits = read_columns(folder / "bits.txt", ["register"])
    cycles = density.SETTLE + density.LENGTH
    register = density.register_bits(bits_time, bits["register"], cycles)
    x1 = states["x1p"] - states["x1n"]
    x2 = states["x2p"] - states["x2n"]
    falling = density.FIRST_EDGE + density.PERIOD * (np.arange(cycles + 1) + 0.5)
    try:
        low, high = figures["node_low_v"], figures["node_high_v"]
    except KeyError:
        raise MeasurementError("ngspice printed no node extremes") from None
    if xin is None:
        xin = float(spice.environment("SIGNOFF_XIN"))
    return {"density": density.weighted_density(register), "density_error": density.density_error(register, xin),
            "x1_peak_v": float(np.max(np.abs(x1))), "x2_peak_v": float(np.max(np.abs(x2))),
            "x2_settled_peak_v": settled_peak(time, x2, falling),
            "junction_excursion_v": max(0.0, -low, high - vdd), "min_step_ps": 1e12 * step_floor(time)}


def seconds_per_cycle(log):
    seconds = re.search(r"Transient analysis time = ([0-9.eE+-]+)", Path(log).read_text())
    if not seconds:
        raise MeasurementError("ngspice printed no transient analysis time")
    return float(seconds[1]) / CYCLES_RUN


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m nosdm.trimmed DECK")
    folder, header, cells = spice.bench_files()
    (folder / "cells.spice").write_text(cells)
    vdd = float(spice.environment("SIGNOFF_VDD"))
    name = Path(argv[1]).stem
    code, result = (RESET_CODE, None) if name == "startup" else production_code(folder, header, cells)
    settings = {"code": code}
    watch = ()
    agreement = None
    if name == "modulator":
        settings["xin"] = float(spice.environment("SIGNOFF_XIN"))
        watch = inner_nets(cells + Path("cells/sdm.spice").read_text(), "sdm", "xdut.")
        # the model's own block runs go beside the transistor run, which takes far longer
        temp = float(spice.environment("SIGNOFF_TEMP"))
        agreement = ThreadPoolExecutor(max_workers=1).submit(model_density, folder, header, cells, vdd, temp, code, settings["xin"], result)
    figures = spice.run(build(argv[1], header, cells, settings, watch), folder, name)
    print(f"trim_code = {code}")
    if result is not None:
        print(f"rc_nearest_code = {result.rc_nearest_code}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    if name == "modulator":
        transistors = modulator(folder, figures, vdd)
        for key, value in transistors.items():
            print(f"{key} = {value:.6g}")
        model_value = agreement.result()
        print(f"model_density = {model_value:.6g}")
        print(f"model_density_delta = {abs(model_value - transistors['density']):.6g}")
        print(f"seconds_per_cycle = {seconds_per_cycle(folder / f'{name}.log'):.3f}")
    if name == "startup":
        print(f"settle_cycles = {settle.startup_cycles(folder / 'startup.txt')}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        sys.exit(f"trimmed: {error}")
