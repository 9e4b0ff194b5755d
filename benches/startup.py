from nosdm import settle, spice, trimmed
from nosdm.waves import command

DECK = "benches/startup.sp"


def main():
    folder, header, cells = spice.bench_files()
    code = trimmed.RESET_CODE
    figures = spice.run(trimmed.build(DECK, header, cells, {"code": code}), folder, "startup")

    print(f"trim_code = {code}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"settle_cycles = {settle.startup_cycles(folder / 'startup.txt')}")


if __name__ == "__main__":
    command("startup", main)
