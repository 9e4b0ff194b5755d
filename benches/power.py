import sys

from nosdm import spice, trimmed
from nosdm.trimcode import production_code
from nosdm.waves import MeasurementError

DECK = "benches/power.sp"


def main():
    folder, header, cells = spice.bench_files()
    (folder / "cells.spice").write_text(cells)
    code, result = production_code(folder, header, cells)
    figures = spice.run(trimmed.build(DECK, header, cells, {"code": code}), folder, "power")

    print(f"trim_code = {code}")
    if result is not None:
        print(f"rc_nearest_code = {result.rc_nearest_code}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"power: {error}")
