import math

from nosdm import rctrim, spice, trimrun
from nosdm.waves import MeasurementError, command


def main():
    folder, header, cells = spice.bench_files()
    vdd = float(spice.environment("SIGNOFF_VDD"))

    # the code that the production trim picks on the model at 27 C and 3.3 V, then held at the corner
    result = trimrun.production_trim(folder, header, cells, spice.environment("SIGNOFF_CORNER"))
    trimrun.write_search(folder / "trim_search.csv", result)
    code = result.code
    codes = sorted({*rctrim.step_codes(code), rctrim.MID_CODE})
    corner = rctrim.sweep(folder, "corner", header, cells, codes, vdd)
    kratio = corner[code]["kratio"]
    if kratio is None or not math.isfinite(kratio):
        raise MeasurementError(f"no C_k transfer printed at code {code}")

    print(f"trim_code = {code}")
    print(f"rc_nearest_code = {result.rc_nearest_code}")
    for path in rctrim.PATHS:
        print(f"error_{path}_pct = {corner[code][path]['error_pct']:.3f}")
        print(f"lag_{path}_ns = {corner[code][path]['lag_ns']:.2f}")
    print(f"k0_ratio = {kratio:.4f}")

    # the same code at 27 C and 3.3 V, so that each path's drift to the corner is printed
    at_test = rctrim.sweep(folder, "at_test", trimrun.header(header), cells, [code], trimrun.SUPPLY, with_k=False)
    for path in rctrim.PATHS:
        print(f"drift_{path}_pct = {rctrim.drift(corner[code][path], at_test[code][path]):.3f}")
    for neighbour, side in ((code - 1, "below"), (code + 1, "above")):
        if neighbour in corner:
            for path in rctrim.PATHS:
                print(f"error_{path}_{side}_pct = {corner[neighbour][path]['error_pct']:.3f}")
    print(f"rc_error_pct = {rctrim.worst_error(corner[code]):.3f}")
    print(f"rc_trim_one_step_pct = {rctrim.one_step_error(corner, code):.3f}")
    print(f"untrimmed_error_pct = {rctrim.worst_error(corner[rctrim.MID_CODE]):.3f}")


if __name__ == "__main__":
    command("rctrim", main)
