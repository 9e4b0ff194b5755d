import numpy as np

from nosdm import loopgain, spice
from nosdm.loop import phase_margin
from nosdm.waves import command


def main():
    folder, header, cells = spice.bench_files()
    (folder / "cells_broken.spice").write_text(loopgain.break_loops(cells))
    table = loopgain.loops(loopgain.flat_integrators(cells))
    for loop in table:
        frequency, gain = loopgain.measure(folder, header, cells, loop, table)
        np.savetxt(folder / f"{loop}_gain.txt", np.column_stack([frequency, gain.real, gain.imag]))
        crossing, margin = phase_margin(frequency, gain)
        print(f"ugf_{loop}_mhz = {crossing / 1e6:.3f}")
        print(f"peak_loop_gain_{loop}_db = {20 * np.log10(np.max(np.abs(gain))):.2f}")
        print(f"pm_{loop}_deg = {margin:.2f}")


if __name__ == "__main__":
    command("loopgain", main)
