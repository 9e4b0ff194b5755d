from concurrent.futures import ThreadPoolExecutor

from nosdm import blocks, density, model, spice, trimmed, trimrun
from nosdm.trimcode import production_code
from nosdm.waves import command

DECK = "benches/modulator.sp"


def model_density(folder, header, cells, vdd, temp, code, xin, result):
    """The model's weighted density at this corner, input, code and start state, over the transistor run's cycles."""
    if result is not None and trimrun.at_production(temp, vdd):
        values = result.values
    else:
        values, _ = blocks.measure(folder / "corner", header, cells, vdd)
    model.write_parameters(folder / "corner.params", values)
    bits, _ = model.run(density.SETTLE + density.LENGTH, code, dc=xin, parameters=values)
    return density.weighted_density(bits)


def main():
    folder, header, cells = spice.bench_files()
    vdd = float(spice.environment("SIGNOFF_VDD"))
    temp = float(spice.environment("SIGNOFF_TEMP"))
    xin = float(spice.environment("SIGNOFF_XIN"))
    code, result = production_code(folder, header, cells)
    watch = trimmed.macro_nets(cells)

    # the model's own block runs go beside the transistor run, which takes far longer
    with ThreadPoolExecutor(max_workers=1) as pool:
        agreement = pool.submit(model_density, folder, header, cells, vdd, temp, code, xin, result)
        figures = spice.run(trimmed.build(DECK, header, cells, {"code": code, "xin": xin}, watch), folder, "modulator")
        model_value = agreement.result()

    print(f"trim_code = {code}")
    if result is not None:
        print(f"rc_nearest_code = {result.rc_nearest_code}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    transistors = trimmed.modulator(folder, "modulator", vdd, xin)
    for key, value in transistors.items():
        print(f"{key} = {value:.6g}")
    print(f"model_density = {model_value:.6g}")
    print(f"model_density_delta = {abs(model_value - transistors['density']):.6g}")
    print(f"seconds_per_cycle = {trimmed.seconds_per_cycle(folder / 'modulator.log'):.3f}")


if __name__ == "__main__":
    command("modulator", main)
