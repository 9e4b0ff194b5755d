"""The trim figure against RC at some codes, from the model with one parameter set, and its slope in dB per 1% of RC."""

import argparse
import math
import os

import numpy as np

from nosdm import model, trim
from nosdm.waves import MeasurementError, command


def figures(part, code, cycles, windows):
    samples = trim.bitstream(part(code, trim.SETTLE_CYCLES + cycles), cycles, code)
    psd = trim.spectrum(samples)
    tone = trim.tone(psd, cycles)
    if tone is None:
        raise trim.TrimError(f"no tone in the capture of code {code}")
    return [10 * math.log10(trim.window_mean(psd, cycles, tone.frequency, window) / tone.power) for window in windows]


def slope(factors, values):
    """dB per 1% of RC, from a straight line through every factor."""
    if len(factors) < 2:
        raise MeasurementError("a slope needs at least two RC factors")
    return float(np.polyfit(100 * (np.asarray(factors) - 1), values, 1)[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True, help="parameter file of the blocks")
    parser.add_argument("--codes", default="0,6,15,27,31")
    parser.add_argument("--rc", default="0.94,0.97,1.00,1.03,1.06", help="RC at the code, as factors of design")
    parser.add_argument("--windows", default="20e3-100e3,100e3-200e3", help="windows in Hz, LOW-HIGH")
    parser.add_argument("--cycles", type=int, default=trim.FINE_CYCLES)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    codes = [int(code) for code in args.codes.split(",")]
    factors = [float(factor) for factor in args.rc.split(",")]
    windows = [tuple(float(edge) for edge in window.split("-")) for window in args.windows.split(",")]
    if len(factors) < 2:
        raise MeasurementError("a slope needs at least two RC factors")

    print("code  rc_at_code  " + "  ".join(f"{low / 1e3:g}-{high / 1e3:g}k_dbc_hz" for low, high in windows), flush=True)
    slopes = {}
    for code in codes:
        rows = []
        for factor in factors:
            # the part's factor at code 15 that puts this code's RC at the factor
            part = model.capture_source(corner="tt", temp=27.0, vdd=3.3, parameters=args.parameters,
                                        rc=factor / (0.70 + 0.02 * code), seed=args.seed)
            rows.append(figures(part, code, args.cycles, windows))
            print(f"{code:4d}  {factor:10.3f}  " + "  ".join(f"{value:17.3f}" for value in rows[-1]), flush=True)
        rows = np.array(rows)
        slopes[code] = [slope(factors, rows[:, column]) for column in range(len(windows))]
    print("slope in dB per 1% of RC, a straight line through every factor")
    for code, values in slopes.items():
        print(f"code {code:2d}: " + ", ".join(f"{low / 1e3:g} to {high / 1e3:g} kHz {value:+.3f}" for (low, high), value in zip(windows, values)))
    used = os.times()
    print(f"model_cpu_seconds = {used.children_user + used.children_system:.0f}")


if __name__ == "__main__":
    command("trim_slope", main)
