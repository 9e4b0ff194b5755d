import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .waves import MeasurementError

# signoff bounds the whole bench with its own minutes, so this only catches a hung ngspice
SPICE_TIMEOUT = 3 * 3600
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# gmin and source stepping print warnings on their way to a good operating point; only these end a run
FAILURE = re.compile(r"(?im)^(?:error\b.*|.*\btimestep too small\b.*|.*\bsimulation\(s\) aborted\b.*|.*\btransient op started\b.*|.*\bno such vector\b.*)$")


def environment(name):
    try:
        return os.environ[name]
    except KeyError:
        raise MeasurementError(f"{name} is not set; run this through signoff or set it by hand") from None


def bench_files():
    """The run folder, corner header and cell netlist that signoff hands a command bench, the netlist also written
    into the folder as cells.spice for the decks that include it."""
    folder = Path(environment("SIGNOFF_DIR"))
    cells = Path(environment("SIGNOFF_NETLIST")).read_text()
    (folder / "cells.spice").write_text(cells)
    return folder, Path(environment("SIGNOFF_HEADER")).read_text(), cells


def header_at(header, temp=None, vdd=None, **params):
    """The corner's header with its temperature, supply or other parameters replaced and its model sections kept."""
    text = header
    for name, value in params.items():
        text, count = re.subn(rf"(?im)^\.param[ \t]+{name}[ \t]*=[ \t]*\S+[ \t]*$", f".param {name}={value}", text)
        if count != 1:
            raise MeasurementError(f"the header has no single .param {name} line")
    if temp is not None:
        text, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp}", text)
        if count != 1:
            raise MeasurementError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text)
        if count != 1:
            raise MeasurementError("the header has no single .param vdd line")
    return text


def run(deck, folder, name):
    """Run one ngspice deck in batch mode and return the figures that it printed."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=SPICE_TIMEOUT)
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + "\n" + done.stderr
    if done.returncode != 0:
        raise MeasurementError(f"ngspice stopped with code {done.returncode} on {path}; see {log}")
    failures = [line for line in FAILURE.findall(text) if "osdi" not in line.lower()]
    if failures:
        raise MeasurementError(f"ngspice on {path}: {failures[0].strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


def read_complex(path, names):
    """wrdata of complex vectors: frequency, then real and imaginary part of each vector."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"no data file {path}: {error.strerror}") from None
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise MeasurementError(f"{path}: not a table of numbers") from None
    if data.ndim != 2 or data.shape[1] != 3 * len(names) or len(data) < 2:
        raise MeasurementError(f"{path}: expected {3 * len(names)} columns in at least two rows")
    frequency = data[:, 0]
    return frequency, {name: data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index, name in enumerate(names)}


def operating_point(deck_lines, folder, name, control=()):
    """Node voltages of one operating point of a deck's circuit, after the control lines given."""
    deck = [*deck_lines, ".control", *control, "op", f"print all > {name}.txt", ".endc", ".end", ""]
    run("\n".join(deck), folder, name)
    voltages = {}
    try:
        lines = (Path(folder) / f"{name}.txt").read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"no operating point from {name}: {error.strerror}") from None
    for line in lines:
        node, equals, value = line.partition(" = ")
        node = node.strip()
        if not equals or "#" in node or "[" in node:
            continue
        try:
            voltages[node] = float(value)
        except ValueError:
            raise MeasurementError(f"{name}: {line.strip()} is not a node voltage") from None
    if not voltages:
        raise MeasurementError(f"{name} printed no node voltage")
    return voltages


def nodesets(voltages):
    """Start lines that let every later operating point of the same circuit converge without gmin stepping,
    which otherwise costs each ac run of an extracted integrator a few seconds."""
    return [f".nodeset v({node})={value:.9g}" for node, value in voltages.items()]
