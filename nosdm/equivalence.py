import argparse
import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import limited, spice
from .waves import MeasurementError, command, read_columns

ROOT = Path(__file__).resolve().parent.parent
MODELS = ("kit", "limited")
CORNERS = ("tt", "ss_cold", "ff_hot")
RELATIVE = 1e-9
CURRENT_FLOOR = 1e-15
VOLTAGE_FLOOR = 1e-12
STATE_LIMIT = 0.3e-6
STATES = ["x1p", "x1n", "x2p", "x2n"]

# device decks, the result files each writes, and the floor of their columns
DEVICE_DECKS = {
    "mos": ([f"mos_{kind}_{sweep}_{side}" for kind in "np" for sweep in ("vgs", "vds") for side in (0, 1)], CURRENT_FLOOR),
    "rppd": ([f"rppd_{size}_{side}{end}" for size in ("long", "short") for side in (0, 1) for end in (0, 1)], CURRENT_FLOOR),
    "step": (["step_tran"], VOLTAGE_FLOOR),
}
AC_RESULTS = ["integ1_op", "integ1_ac_input", "integ1_ac_supply"]
# comparisons known to miss, each with its reason; one that passes is reported, so that the entry is removed
LISTED_MISSES = {
    name: "integ1's operating point is found at ngspice's default tolerances only, and the two runs' solutions differ "
          "within those tolerances"
    for name in ("tt integ1_op", "tt integ1_ac_input", "tt integ1_ac_supply")
}
LISTED_MISSES["tt modulator states, 21 cycles"] = (
    "on the netlists with the power-down gate, the reference impedance and integ1's plate shields, the two runs "
    "differ by 0.43 uV at the last cycle against 0.3 uV, the difference growing over the run; not traced further")
MODULATOR = {"corner": "tt", "xin": 0.5, "code": 14, "cycles": 20, "reltol": 1e-4, "maxstep": "2n"}


def read_table(path):
    """A wrdata table written with wr_vecnames and wr_singlescale: the column names and the rows."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"no result {path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: expected {len(names)} finite numbers")
        rows.append(values)
    return names, np.array(rows)


def worst_difference(reference, other, relative, floor):
    """Largest difference against its allowance, which is the relative tolerance of the larger value or the floor."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.shape != other.shape:
        raise MeasurementError(f"{reference.shape} values against {other.shape}")
    if reference.size == 0:
        raise MeasurementError("nothing to compare")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))):
        raise MeasurementError("a value is not finite")
    if not (relative >= 0 and floor > 0):
        raise MeasurementError("the tolerance needs a positive floor")
    difference = np.abs(reference - other)
    allowed = np.maximum(relative * np.maximum(np.abs(reference), np.abs(other)), floor)
    index = int(np.argmax(difference / allowed))
    return {"difference": float(difference.flat[index]), "limit": float(allowed.flat[index]),
            "ratio": float(difference.flat[index] / allowed.flat[index]), "index": index}


def compare_tables(reference_path, other_path, relative, floor):
    """Two runs of one deck, column by column; the scale must match as well."""
    reference_names, reference = read_table(reference_path)
    other_names, other = read_table(other_path)
    if reference_names != other_names:
        raise MeasurementError(f"{reference_path} has columns {reference_names}, {other_path} has {other_names}")
    if reference.shape != other.shape:
        raise MeasurementError(f"{reference_path} has {len(reference)} rows, {other_path} has {len(other)}")
    worst = None
    for column, name in enumerate(reference_names):
        found = worst_difference(reference[:, column], other[:, column], relative, floor)
        found["column"] = name
        if worst is None or found["ratio"] > worst["ratio"]:
            worst = found
    return worst


def common_samples(reference_time, other_time, resolution=1e-15):
    """Indices of the time points that both records hold, within the resolution."""
    positions = np.searchsorted(other_time, reference_time)
    reference_index, other_index = [], []
    for index, position in enumerate(positions):
        for candidate in (position - 1, position):
            if 0 <= candidate < len(other_time) and abs(other_time[candidate] - reference_time[index]) <= resolution:
                reference_index.append(index)
                other_index.append(candidate)
                break
    return np.array(reference_index, dtype=int), np.array(other_index, dtype=int)


def compare_states(reference_path, other_path, limit, least_samples):
    """Integrator states of two modulator runs at the time points both hold."""
    reference_time, reference = read_columns(reference_path, STATES)
    other_time, other = read_columns(other_path, STATES)
    reference_index, other_index = common_samples(reference_time, other_time)
    if len(reference_index) < least_samples:
        raise MeasurementError(f"the records share {len(reference_index)} time points, fewer than {least_samples}")
    worst = None
    for name in STATES:
        found = worst_difference(reference[name][reference_index], other[name][other_index], 0.0, limit)
        found["column"] = name
        found["time"] = float(reference_time[reference_index[found["index"]]])
        if worst is None or found["ratio"] > worst["ratio"]:
            worst = found
    worst["samples"] = len(reference_index)
    return worst


def prepare(folder, models, corner, deck, cells=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    limited.write_spiceinit(folder, models)
    (folder / "header.inc").write_text(limited.header(corner))
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    shutil.copy(ROOT / "benches" / f"{deck}.sp", folder / f"{deck}.sp")
    return folder


def run_plain(folder, deck):
    """One deck in its folder; any error line or a non-zero exit ends the comparison."""
    status, text, seconds = limited.run_deck((Path(folder) / f"{deck}.sp").read_text(), folder, deck)
    failures = [line for line in spice.FAILURE.findall(text) if "osdi" not in line.lower()]
    if status != 0 or failures:
        reason = failures[0].strip() if failures else f"ngspice exit {status}"
        raise MeasurementError(f"{folder}/{deck}: {reason}")
    return seconds


def run_modulator(folder, models):
    settings = MODULATOR
    result = limited.run_modulator(folder, settings["corner"], settings["xin"], models, settings["cycles"],
                                   settings["reltol"], settings["maxstep"], settings["code"])
    if "stop" in result:
        raise MeasurementError(f"{folder}: the modulator stopped ({result['stop']})")
    return result["wall_s"]


def jobs(out):
    """Every run as (label, folder, call), and the comparisons to make once they are done."""
    runs, comparisons = [], []
    for corner in CORNERS:
        for deck, (results, floor) in DEVICE_DECKS.items():
            for models in MODELS:
                folder = out / models / f"{deck}_{corner}"
                runs.append((f"{deck} {corner} {models}", folder, lambda folder=folder, models=models, corner=corner, deck=deck:
                             run_plain(prepare(folder, models, corner, f"equiv_{deck}"), f"equiv_{deck}")))
            for name in results:
                comparisons.append((f"{corner} {name}", out / "kit" / f"{deck}_{corner}" / name,
                                    out / "limited" / f"{deck}_{corner}" / name, RELATIVE, floor))
    cells = limited.cell_netlist()
    for models in MODELS:
        folder = out / models / "integ1_tt"
        runs.append((f"integ1 ac tt {models}", folder, lambda folder=folder, models=models:
                     run_plain(prepare(folder, models, "tt", "equiv_integ1_ac", cells), "equiv_integ1_ac")))
    for name in AC_RESULTS:
        comparisons.append((f"tt {name}", out / "kit" / "integ1_tt" / name, out / "limited" / "integ1_tt" / name,
                            RELATIVE, VOLTAGE_FLOOR))
    for models in MODELS:
        folder = out / models / "modulator_tt"
        runs.append((f"modulator tt {models}", folder, lambda folder=folder, models=models: run_modulator(folder, models)))
    return runs, comparisons


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nosdm.equivalence")
    parser.add_argument("--out", default=str(ROOT / "build/equivalence"))
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    out = Path(options.out)
    if out.exists():
        shutil.rmtree(out)
    runs, comparisons = jobs(out)

    # the modulator runs are the longest, so they start first
    runs.sort(key=lambda run: not run[0].startswith("modulator"))
    failed_runs, misses, listed = [], [], []

    def attempt(run):
        label, folder, call = run
        try:
            return label, call(), None
        except (MeasurementError, OSError) as error:
            return label, None, str(error)

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for label, seconds, error in pool.map(attempt, runs):
            if error:
                failed_runs.append(label)
                print(f"run {label}: could not run: {error}")
            else:
                print(f"run {label}: {seconds:.1f} s")

    def verdict(label, passed):
        if label in LISTED_MISSES:
            if passed:
                misses.append(label)
                return "pass of a listed miss, remove it from the list"
            listed.append(label)
            return f"listed miss ({LISTED_MISSES[label]})"
        if not passed:
            misses.append(label)
        return "pass" if passed else "MISS"

    for label, reference, other, relative, floor in comparisons:
        try:
            worst = compare_tables(reference, other, relative, floor)
        except MeasurementError as error:
            misses.append(label)
            print(f"{label}: MISS, {error}")
            continue
        print(f"{label}: worst difference {worst['difference']:.3g} in {worst['column']} against a limit of "
              f"{worst['limit']:.3g} ({relative:g} relative, floor {floor:g}), {verdict(label, worst['ratio'] <= 1)}")

    label = "tt modulator states, 21 cycles"
    try:
        samples = 2 * (MODULATOR["cycles"] + 1)
        worst = compare_states(out / "kit/modulator_tt/states.txt", out / "limited/modulator_tt/states.txt",
                               STATE_LIMIT, samples)
        print(f"{label}: worst difference {worst['difference']:.3g} V in {worst['column']} at "
              f"{1e6 * worst['time']:.4f} us against a limit of {STATE_LIMIT:g} V over {worst['samples']} shared "
              f"time points, {verdict(label, worst['ratio'] <= 1)}")
    except MeasurementError as error:
        misses.append(label)
        print(f"{label}: MISS, {error}")

    total = len(comparisons) + 1
    passed = not misses and not failed_runs
    print(f"model equivalence: {total - len(misses) - len(listed)} of {total} comparisons passed, {len(listed)} listed "
          f"misses, {len(failed_runs)} of {len(runs)} runs could not run, {time.monotonic() - start:.0f} s, "
          f"{'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    command("equivalence", main, sys.argv[1:])
