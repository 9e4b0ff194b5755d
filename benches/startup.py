from nosdm import settle, spice, trimmed
from nosdm.waves import command

DECK = "benches/startup.sp"


def main():
    folder, header, cells = spice.bench_files()
    vdd = float(spice.environment("SIGNOFF_VDD"))
    code = trimmed.RESET_CODE
    deck = trimmed.build(DECK, header, cells, {"code": code}, trimmed.macro_nets(cells))
    figures = spice.run(deck, folder, "startup")
    watched = trimmed.physical(folder, "startup", vdd, "startup_steps.txt")

    print(f"trim_code = {code}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"junction_excursion_v = {watched['junction_excursion_v']:.6g}")
    print(f"min_step_ps = {watched['min_step_ps']:.6g}")
    print(f"lowest node {watched['lowest_node']}, highest node {watched['highest_node']}")
    print(f"settle_cycles = {settle.startup_cycles(folder / 'startup.txt')}")


if __name__ == "__main__":
    command("startup", main)
