import argparse
import itertools
import json
import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import limited
from .waves import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
INPUTS = [-0.9, -0.6, -0.3, 0.0, 0.3, 0.6, 0.9]
ORDERS = [None, 1, 2]


def plan(corners, inputs, orders):
    return [{"corner": corner, "xin": xin, "order": order} for order, corner, xin in itertools.product(orders, corners, inputs)]


def name_of(run):
    order = "base" if run["order"] is None else f"order{run['order']}"
    return f"{run['corner']}_{run['xin']:+.2f}_{order}"


def row(result):
    """One line of the record: a stop with its time and node, or the run's figures."""
    where = f"{result['corner']:8s} xin {result['xin']:+.2f} order {str(result['order']):4s}"
    if "error" in result:
        return f"{where} could not run: {result['error']}"
    if "stop" in result:
        stop = result["stop"]
        when = "at an unknown time" if not math.isfinite(stop["time"]) else f"at {1e6 * stop['time']:.3f} us"
        return f"{where} STOP {when}, node {stop['node']}"
    return (f"{where} ran, {result['seconds_per_cycle']:.2f} s a cycle, shortest step {result['min_step_ps']:.3g} ps, "
            f"excursion {result['junction_excursion_v']:.3f} V, swing margin {result['swing_margin_v']:.3f} V, "
            f"power {result['power_mw']:.4f} mW")


def summary(results):
    stops = sum("stop" in result for result in results)
    errors = sum("error" in result for result in results)
    ran = len(results) - stops - errors
    return stops, errors, f"{len(results)} runs: {ran} ran through, {stops} stopped, {errors} could not run"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nosdm.stress")
    parser.add_argument("--corners", nargs="+", default=list(limited.CORNERS))
    parser.add_argument("--inputs", nargs="+", type=float, default=INPUTS)
    parser.add_argument("--orders", nargs="+", default=["none", "1", "2"])
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--reltol", type=float, default=1e-3)
    parser.add_argument("--maxstep", default="50n")
    parser.add_argument("--models", default="limited", choices=["kit", "limited", "trace"])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build/stress"))
    options = parser.parse_args(argv)
    orders = [None if order == "none" else int(order) for order in options.orders]
    runs = plan(options.corners, options.inputs, orders)
    out = Path(options.out)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    def attempt(run):
        folder = out / name_of(run)
        try:
            result = limited.run_modulator(folder, run["corner"], run["xin"], options.models, options.cycles,
                                           options.reltol, options.maxstep, order=run["order"])
        except (MeasurementError, OSError) as error:
            result = dict(run, error=str(error))
        result["folder"] = str(folder)
        return result

    start = time.monotonic()
    results = []
    with open(out / "record.txt", "w") as record, open(out / "record.jsonl", "w") as lines:
        record.write(f"{options.cycles} cycles, reltol {options.reltol:g}, step limit {options.maxstep}, "
                     f"{options.models} models\n")
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            for result in pool.map(attempt, runs):
                results.append(result)
                text = row(result)
                print(text, flush=True)
                record.write(text + "\n")
                record.flush()
                lines.write(json.dumps(result) + "\n")
        stops, errors, text = summary(results)
        text += f", {(time.monotonic() - start) / 60:.1f} minutes"
        record.write(text + "\n")
    print(text)
    return 1 if stops or errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
