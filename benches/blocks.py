import sys

from nosdm import blocks, model, spice, trimrun
from nosdm.waves import MeasurementError, command


def main(argv):
    folder, header, cells = spice.bench_files()
    vdd = float(spice.environment("SIGNOFF_VDD"))
    if argv == ["--production"]:
        header, vdd = trimrun.header(header), trimrun.SUPPLY
    elif argv:
        raise MeasurementError("the only option is --production (27 C, 3.3 V and the nominal core supply)")
    values, extra = blocks.measure(folder / "blocks", header, cells, vdd)
    model.write_parameters(folder / "blocks.params", values)
    for name, value in {**values, **extra}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command("blocks", main, sys.argv[1:])
