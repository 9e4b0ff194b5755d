import math
import sys

from . import spice
from .loopgain import DC_PATHS, bias_nets
from .waves import MeasurementError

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


def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def code_lines(vdd, code):
    return [f"alter vt{bit} dc = {vdd * value}" for bit, value in enumerate(bits(code))]


def circuit(header, cells):
    ota_bias = bias_nets(cells, "integ1")[9:13]
    bias1 = " ".join(f"{net}1" for net in ota_bias)
    bias2 = " ".join(f"{net}2" for net in ota_bias)
    return [header, ".include cells.spice", "",
            "vdda vdda 0 {vdd}", "vrefp vrefp 0 {vrefp}", "vrefn vrefn 0 {vrefn}", "ibias vdda ibias 5u",
            "vinp in1p 0 dc 1.65 ac 0", "vinn in1n 0 dc 1.65 ac 0 180",
            "vd1p d1p 0 dc 1.65 ac 0", "vd1n d1n 0 dc 1.65 ac 0 180",
            "vd2p d2p 0 dc 1.65 ac 0", "vd2n d2n 0 dc 1.65 ac 0 180",
            "vk2p k2p 0 dc 1.65 ac 0", "vk2n k2n 0 dc 1.65 ac 0 180",
            *(f"vt{bit} t{bit} 0 0" for bit in range(5)),
            f"xbias vdda 0 ibias vrefp vrefn vcm {bias1} {bias2} bias",
            f"xi1 vdda 0 in1p in1n d1p d1n x1p x1n vcm {bias1} t0 t1 t2 t3 t4 integ1",
            f"xi2 vdda 0 x1p x1n d2p d2n k2p k2n x2p x2n vcm {bias2} t0 t1 t2 t3 t4 integ2",
            "cw_x1p x1p 0 20f", "cw_x1n x1n 0 20f", "cw_x2p x2p 0 20f", "cw_x2n x2n 0 20f", *DC_PATHS]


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
    # every operating point starts from code 15's, because at ss_cold code 6 from scratch failed gmin
    # and source stepping and fell back to a transient operating point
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
            omega = 2 * math.pi * FREQUENCY
            ideal = -math.pi / 2 if sign > 0 else math.pi / 2
            excess = math.remainder(phase - ideal, 2 * math.pi)
            paths[path] = {"error_pct": 100 * (1 / (omega * magnitude) / design - 1), "lag_ns": -excess / omega * 1e9}
        paths["kratio"] = figures.get(f"kratio_{code}")
        result[code] = paths
    return result


def worst_error(paths):
    return max(abs(paths[path]["error_pct"]) for path in PATHS)


def main():
    folder, header, cells = spice.bench_files()
    (folder / "cells.spice").write_text(cells)
    vdd = float(spice.environment("SIGNOFF_VDD"))

    # the code that the production trim picks on the model at 27 C and 3.3 V, then held at the corner
    from .trimrun import production_trim, write_search
    result = production_trim(folder, header, cells, spice.environment("SIGNOFF_CORNER"))
    write_search(folder / "trim_search.csv", result)
    code = result.code
    corner = sweep(folder, "corner", header, cells, sorted({code, MID_CODE}), vdd)

    print(f"trim_code = {code}")
    print(f"rc_nearest_code = {result.rc_nearest_code}")
    for path in PATHS:
        print(f"error_{path}_pct = {corner[code][path]['error_pct']:.3f}")
        print(f"lag_{path}_ns = {corner[code][path]['lag_ns']:.2f}")
    print(f"k0_ratio = {corner[code]['kratio']:.4f}")
    print(f"rc_error_pct = {worst_error(corner[code]):.3f}")
    print(f"untrimmed_error_pct = {worst_error(corner[MID_CODE]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"rctrim: {error}")
