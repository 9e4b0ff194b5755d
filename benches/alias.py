from concurrent.futures import ThreadPoolExecutor

from nosdm import alias, spice, trimmed
from nosdm.trimcode import production_code
from nosdm.waves import command

DECK = "benches/alias.sp"


def one_run(folder, header, cells, watch, vdd, code, tone_v, phase):
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    deck = trimmed.build(DECK, header, cells, {"code": code, "tone": tone_v, "phase": phase}, watch)
    spice.run(deck, folder, "alias")
    # nets on vdda follow the tone, so the upper rail is the supply's crest
    result = trimmed.modulator(folder, "alias", vdd + tone_v, 0.0)
    result["seconds_per_cycle"] = trimmed.seconds_per_cycle(folder / "alias.log")
    return result


def main():
    folder, header, cells = spice.bench_files()
    vdd = float(spice.environment("SIGNOFF_VDD"))
    code, _ = production_code(folder, header, cells)
    watch = trimmed.macro_nets(cells)

    with ThreadPoolExecutor(len(alias.RUNS)) as pool:
        futures = {label: pool.submit(one_run, folder / f"run_{label}", header, cells, watch, vdd, code, tone_v, phase)
                   for label, tone_v, phase in alias.RUNS}
    runs = {label: future.result() for label, future in futures.items()}

    print(f"trim_code = {code}")
    for label, result in runs.items():
        for key in ("density", "x1_peak_v", "x2_peak_v", "junction_excursion_v", "min_step_ps", "seconds_per_cycle"):
            print(f"{key}_{label} = {result[key]:.6g}")
    for key, value in alias.worst_run(runs).items():
        print(f"{key} = {value:.6g}")
    for key, value in alias.alias_figures(runs["quiet"]["density"], runs["0"]["density"], runs["90"]["density"]).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    command("alias", main)
