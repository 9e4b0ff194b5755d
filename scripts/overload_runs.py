"""Longest run of equal bits of the ideal discrete-time loop, for the overload flag of sdm_ctrl."""

import argparse
import sys

import numpy as np

from nosdm.overload import longest_run

A1 = 0.5
A2 = 0.5
CYCLES = 16384
# loop gain of an untrimmed part at code 15: RC of 1.21 (wcs) and 0.81 (bcs) of nominal
GAINS = (1 / 1.21, 1.0, 1 / 0.81)
LEVELS = (0.5, 0.7, 0.8, 0.85, 0.9, 0.95, 0.96)


def ideal_bits(xin, cycles=CYCLES, gain=1.0):
    """CIFB loop from the zero state, both integrators scaled by gain; bit 1 feeds back +1."""
    x1 = x2 = 0.0
    bits = np.empty(cycles, dtype=int)
    for n in range(cycles):
        bit = 1 if x2 >= 0 else 0
        feedback = 2 * bit - 1
        x2 += gain * A2 * (x1 - feedback)
        x1 += gain * A1 * (xin - feedback)
        bits[n] = bit
    return bits


def survey(levels=LEVELS, gains=GAINS, cycles=CYCLES):
    return {(level, gain): longest_run(ideal_bits(level, cycles, gain)) for level in levels for gain in gains}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args(argv[1:])
    runs = survey(cycles=args.cycles)
    print("| xin | " + " | ".join(f"loop gain {gain:.2f}" for gain in GAINS) + " |")
    print("|---|" + "---|" * len(GAINS))
    for level in LEVELS:
        print(f"| {level:.2f} | " + " | ".join(str(runs[level, gain]) for gain in GAINS) + " |")
    below = survey(levels=np.linspace(0.0, 0.8, 81), cycles=args.cycles)
    print(f"\nlongest run from 0 to 0.8 of full scale: {max(below.values())}")
    above = survey(levels=np.linspace(0.9, 0.95, 11), cycles=args.cycles)
    print(f"least longest run from 0.9 to 0.95 of full scale: {min(above.values())}")


if __name__ == "__main__":
    main(sys.argv)
