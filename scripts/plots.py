"""Writes the datasheet's plots from the files that a signoff run leaves in its build folder."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nosdm.density import register_bits
from nosdm.waves import read_columns


def loop_gain(folder, out, caption):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for loop, label in (("dm1", "OTA1 differential"), ("dm2", "OTA2 differential"), ("cm1", "OTA1 common mode"), ("cm2", "OTA2 common mode")):
        data = np.loadtxt(folder / f"{loop}_gain.txt")
        gain = data[:, 1] + 1j * data[:, 2]
        magnitude.semilogx(data[:, 0], 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(data[:, 0], np.degrees(np.unwrap(np.angle(gain))), label=label)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7)
    magnitude.set_title(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def modulator(path, out, caption):
    time, columns = read_columns(path, ["register", "x1p", "x1n", "x2p", "x2n"])
    bits = register_bits(time, columns["register"], 320)
    figure, (states, stream) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), gridspec_kw={"height_ratios": [3, 1]})
    states.plot(time * 1e6, columns["x1p"] - columns["x1n"], label="x1 (differential)")
    states.plot(time * 1e6, columns["x2p"] - columns["x2n"], label="x2 (differential)")
    states.set_ylabel("V")
    states.legend(fontsize=7)
    states.set_title(caption, fontsize=8)
    stream.step(0.5 + np.arange(320), bits, where="post", linewidth=0.6)
    stream.set_ylabel("bit")
    stream.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loopgain", type=Path, help="run folder of the loopgain bench")
    parser.add_argument("--modulator", type=Path, help="bits.txt of a modulator run")
    parser.add_argument("--caption", default="")
    parser.add_argument("--out", type=Path, default=Path("doc/figures"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    if arguments.loopgain:
        loop_gain(arguments.loopgain, arguments.out / "loop_gain_tt.png", arguments.caption)
    if arguments.modulator:
        modulator(arguments.modulator, arguments.out / "modulator_tt.png", arguments.caption)


if __name__ == "__main__":
    main()
