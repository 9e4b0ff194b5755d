"""Nominal table of the production trim: every code's band figures at nominal RC, with that code's k0."""

import argparse
import math
import shlex
from concurrent.futures import ThreadPoolExecutor

from nosdm import trim
from nosdm.waves import command


def nominal_row(capture, code, cycles):
    figure = trim.measure(capture, code, cycles)
    if figure.longest_run > trim.LONGEST_RUN:
        raise trim.TrimError(f"code {code} overloaded the loop at nominal RC ({figure.longest_run} equal bits in a row)")
    reference_db = 10 * math.log10(figure.tone.power)
    return code, tuple(band - reference_db for band in figure.band_db), figure.tone.amplitude


def nominal_rows(capture, cycles, jobs=None):
    """Every code's row. A source that starts every capture from rest (independent) is captured side by side,
    any other one code after another."""
    jobs = (jobs or trim.workers()) if getattr(capture, "independent", False) else 1
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(lambda code: nominal_row(capture, code, cycles), trim.CODES))
    for code, bands, amplitude in rows:
        print(f"code {code:2d}: " + ", ".join(f"{value:.3f}" for value in bands) + f" dBc/Hz, tone amplitude {amplitude:.5f}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", required=True, help="model, or module:factory")
    parser.add_argument("--at", action="append", default=[], metavar="KEY=VALUE", help="a condition for the source")
    parser.add_argument("--cycles", type=int, default=trim.NOMINAL_CYCLES)
    parser.add_argument("--out", default=trim.NOMINAL_TABLE)
    parser.add_argument("--jobs", type=int, help="captures run side by side, one for each CPU this process may use "
                        "unless given; the table does not depend on it")
    args = parser.parse_args()

    # the source holds RC at design for every code, while k0 follows the code's C2
    capture = trim.capture_source(args.source, {**trim.conditions(args.at), "rc": "nominal"})
    rows = nominal_rows(capture, args.cycles, args.jobs)

    command = shlex.join(["scripts/trim_nominal.py", "--source", args.source,
                          *(word for pair in args.at for word in ("--at", pair)), "--cycles", str(args.cycles)])
    trim.write_nominal(args.out, rows, f"{command}, at nominal RC with k0 following the code")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    command("trim_nominal", main)
