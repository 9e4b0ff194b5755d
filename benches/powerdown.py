from nosdm import spice, trimmed, wake
from nosdm.trimcode import production_code
from nosdm.waves import MeasurementError, command, read_columns

DECK = "benches/powerdown.sp"

# A long power-down enters and leaves in low clock phases. The short pulse starts and ends in high
# phases, so that it cuts one clock pulse short and lets the next one through late.
PD_RISE = 8.2e-6
PD_FALL = 24.2e-6
PULSE_RISE = 155.8e-6
PULSE_FALL = 156.7e-6
EDGE = 1e-9
CURRENT_RAMP = 10e-9
BENCH_CURRENT = 5e-6

# idle currents over the last 8 us of the long power-down
WINDOW = (PD_FALL - 8e-6, PD_FALL)

# each wake-up gets 64 cycles, its 64-bit window and 3 cycles more, as the start-up record does
CYCLES = 288


def pd_source():
    points = [(0, "0")]
    for rise, fall in ((PD_RISE, PD_FALL), (PULSE_RISE, PULSE_FALL)):
        points += [(rise, "0"), (rise + EDGE, "{vddd}"), (fall, "{vddd}"), (fall + EDGE, "0")]
    return "vpd pds 0 pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def bench_current():
    points = [(0, BENCH_CURRENT)]
    for rise, fall in ((PD_RISE, PD_FALL), (PULSE_RISE, PULSE_FALL)):
        points += [(rise, BENCH_CURRENT), (rise + CURRENT_RAMP, 0), (fall, 0), (fall + CURRENT_RAMP, BENCH_CURRENT)]
    return "ibias gen ibias pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def replace_once(deck, old, new):
    if deck.count(old) != 1:
        raise MeasurementError(f"the deck does not hold '{old.strip()}' exactly once")
    return deck.replace(old, new)


def idle_currents(path):
    """Mean current drawn from each supply and reference in power-down, with the bench current off."""
    time, currents = read_columns(path, ["vdda", "vrefp", "vrefn", "vddd"])
    drawn = {name: -wake.mean_current(time, current, *WINDOW) for name, current in currents.items()}
    return {"vdda_pd_na": 1e9 * drawn["vdda"], "vddd_pd_na": 1e9 * drawn["vddd"],
            "vrefp_pd_ua": 1e6 * drawn["vrefp"], "vrefn_pd_ua": 1e6 * drawn["vrefn"]}


def main():
    folder, header, cells = spice.bench_files()
    vdd = float(spice.environment("SIGNOFF_VDD"))
    code, result = production_code(folder, header, cells)
    watch = trimmed.macro_nets(cells)

    deck = trimmed.build(DECK, header, cells, {"code": code}, watch)
    deck = replace_once(deck, "\nvpd pds 0 0\n", f"\n{pd_source()}\n")
    deck = replace_once(deck, "\nibias gen ibias 5u\n", f"\n{bench_current()}\n")
    figures = spice.run(deck, folder, "powerdown")

    print(f"trim_code = {code}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for key, value in idle_currents(folder / "supplies.txt").items():
        print(f"{key} = {value:.6g}")
    wake_count, pulse_count = wake.wake_cycles(folder / "wake.txt", [(PD_FALL, PULSE_RISE), (PULSE_FALL, None)], CYCLES)
    print(f"wake_cycles = {wake_count}")
    print(f"pulse_recovery_cycles = {pulse_count}")
    watched = trimmed.physical(folder, "powerdown", vdd, "supplies.txt")
    print(f"junction_excursion_v = {watched['junction_excursion_v']:.6g}")
    print(f"min_step_ps = {watched['min_step_ps']:.6g}")
    print(f"lowest node {watched['lowest_node']}, highest node {watched['highest_node']}")


if __name__ == "__main__":
    command("powerdown", main)
