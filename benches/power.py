import resource
import sys

from nosdm import spice, trimmed
from nosdm.trimcode import production_code
from nosdm.waves import MeasurementError

DECK = "benches/power.sp"


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(one.ru_utime + one.ru_stime for one in usage)


def main():
    folder, header, cells = spice.bench_files()
    (folder / "cells.spice").write_text(cells)
    before = cpu_seconds()
    code, result = production_code(folder, header, cells)
    trim_cpu = cpu_seconds() - before
    figures = spice.run(trimmed.build(DECK, header, cells, {"code": code}), folder, "power")

    print(f"trim_code = {code}")
    if result is not None:
        print(f"rc_nearest_code = {result.rc_nearest_code}")
        print(f"trim_cpu_s = {trim_cpu:.1f}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"power: {error}")
