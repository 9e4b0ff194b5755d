import cmath
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import loopgain, model, noise, rctrim, spice
from .netlist import bench_deck
from .waves import MeasurementError

FS = 1e6
FREQUENCY = rctrim.FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY
REFERENCE_CODE = rctrim.MID_CODE
# the bank ratio of every code comes from the in1 and in2 paths, which one source drives together
BANK_PATHS = {1: "in1", 2: "in2"}
INTEGRATOR_PATHS = {1: ("in1", "dac1"), 2: ("in2", "dac2")}
GAIN_FREQUENCY = 1e3
BANDWIDTH_FREQUENCY = 1e6
FEEDBACK = "10meg"
# the inductors that close the integrators of the transfer deck for dc
DC_PATHS = (("lop1p", "x1n", "xi1.sp"), ("lop1n", "x1p", "xi1.sn"), ("lop2p", "x2n", "xi2.sp"), ("lop2n", "x2p", "xi2.sn"))
# from the operating point at zero out to either end, where a start deep in the limit fails to converge
LIMIT_SWEEPS = ("dc vinp 0 0.15 0.005", "dc vinp 0 -0.15 -0.005")
SHARED_NETS = ("x1p", "x1n", "x2p", "x2n", "vcm", "ibias")
LIMIT_START = ("x1p", "x1n", "x2p", "x2n", "xi1.sp", "xi1.sn", "xi2.sp", "xi2.sn")
# the runs of measure(); integrators covers the transfers and the loop gains, whose fits need each other
RUNS = ("integrators", "limits", "edges", "comparator", "noise")


# model transfers, time in seconds

def ota_transfer(s, gain, bandwidth):
    """The model's OTA inside its integrator: output over capacitor voltage."""
    if math.isinf(bandwidth):
        return 1.0 if math.isinf(gain) else gain / (1 + gain)
    return bandwidth / (s + bandwidth * (1 + (0 if math.isinf(gain) else 1 / gain)))


def integrator_core(s, conductance, gain, bandwidth):
    """Output over the charge a path delivers, for the model's integrator with summing-node leak conductance (1/RC sum)."""
    transfer = ota_transfer(s, gain, bandwidth)
    return transfer / (s + conductance * (1 - transfer))


def path_transfer(s, rc, lag, conductance, gain, bandwidth):
    return integrator_core(s, conductance, gain, bandwidth) / (rc * (1 + s * lag))


def fit_paths(measured, gain, bandwidth, omega=OMEGA, iterations=20):
    """RC and lag of an integrator's two resistive paths from their measured transfers at one frequency.

    measured maps each path to its transfer with the ideal 1/(sRC) sign. The paths share the
    summing node, so their conductance is iterated together."""
    if len(measured) != 2:
        raise MeasurementError("an integrator has two resistive paths")
    s = 1j * omega
    for path, value in measured.items():
        if not cmath.isfinite(value) or value == 0:
            raise MeasurementError(f"{path}: the transfer {value} is not a finite nonzero number")
        if abs(cmath.phase(value * s)) > math.pi / 4:
            raise MeasurementError(f"{path}: the transfer is {math.degrees(cmath.phase(value * s)):.0f} degrees from an integrator")
    rc = {path: 1 / abs(value * s) for path, value in measured.items()}
    lag = {}
    for _ in range(iterations):
        conductance = sum(1 / value for value in rc.values())
        core = integrator_core(s, conductance, gain, bandwidth)
        for path, value in measured.items():
            inverse = core / value
            rc[path] = inverse.real
            lag[path] = inverse.imag / (omega * inverse.real)
    if any(value <= 0 for value in rc.values()):
        raise MeasurementError(f"the fit gives a nonpositive RC: {rc}")
    return rc, lag


def fit_branch(measured, conductance, gain, bandwidth, omega=OMEGA):
    """k0 and lag of the C_k branch from its measured transfer, signed as its DAC path."""
    s = 1j * omega
    if not cmath.isfinite(measured) or measured == 0:
        raise MeasurementError(f"C_k branch: the transfer {measured} is not a finite nonzero number")
    inverse = s * integrator_core(s, conductance, gain, bandwidth) / measured
    if inverse.real <= 0:
        raise MeasurementError("the C_k branch acts against its DAC path")
    k0 = 1 / inverse.real
    return k0, inverse.imag * k0 / omega


def ota_from_loop(frequency, loop, conductance, branch=0.0, gain_frequency=GAIN_FREQUENCY,
                  bandwidth_frequency=BANDWIDTH_FREQUENCY):
    """DC gain and unity-gain frequency (rad/s) of a one-pole OTA from its integrator's loop gain.

    The capacitor feeds the output back to a summing node loaded by the resistors and C_k,
    so the feedback factor is s / (conductance + s (1 + branch))."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(loop) != len(frequency) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the loop gain needs rising frequencies, one gain each")
    if not np.all(np.isfinite(loop)):
        raise MeasurementError("the loop gain holds a value that is not finite")
    if not frequency[0] <= gain_frequency < bandwidth_frequency <= frequency[-1]:
        raise MeasurementError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz misses {gain_frequency:g} or {bandwidth_frequency:g} Hz")

    def ota(at):
        s = 2j * math.pi * at
        value = np.interp(math.log(at), np.log(frequency), loop.real) + 1j * np.interp(math.log(at), np.log(frequency), loop.imag)
        return abs(value * (conductance + s * (1 + branch)) / s)

    gain = ota(gain_frequency)
    high = ota(bandwidth_frequency)
    if not gain > high > 0:
        raise MeasurementError(f"the OTA's gain does not fall from {gain:.3g} at {gain_frequency:g} Hz to {high:.3g} at {bandwidth_frequency:g} Hz")
    bandwidth = 2 * math.pi * bandwidth_frequency * gain / math.sqrt(gain ** 2 / high ** 2 - 1)
    return gain, bandwidth


def limit_from_sweep(outputs):
    """Differential output limit: the lesser of the two extremes that a sweep driven far past both ends reached."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 1 or len(outputs) < 3 or not np.all(np.isfinite(outputs)):
        raise MeasurementError("the limit sweep needs three or more finite outputs")
    high, low = float(outputs.max()), float(outputs.min())
    if not low < 0 < high:
        raise MeasurementError(f"the output ran from {low:.3g} to {high:.3g} V and did not cross zero")
    return min(high, -low)


def comparator_from_thresholds(rising_mv, falling_mv):
    """Offset and full hysteresis from the thresholds of a rising and a falling ramp."""
    if not (math.isfinite(rising_mv) and math.isfinite(falling_mv)):
        raise MeasurementError("a comparator threshold is not a number")
    return (rising_mv + falling_mv) / 2, rising_mv - falling_mv


# decks

def from_template(name, header, changes=()):
    """A bench deck with the corner's header and the bench's cells in place of its own includes."""
    title, lines = bench_deck(name)
    body = "\n".join([*lines, ".end", ""])
    for old, new in changes:
        if body.count(old) != 1:
            raise MeasurementError(f"{name} does not hold '{old}' exactly once")
        body = body.replace(old, new)
    return f"{title}\n{header}\n.include cells.spice\n{body}"


def ac_control(vdd, bank_codes):
    lines = [".control"]
    for code in sorted(set(bank_codes) | {REFERENCE_CODE}):
        lines += rctrim.code_lines(vdd, code)
        groups = rctrim.excitations() if code == REFERENCE_CODE else {(("vinn", 0.5), ("vinp", 0.5)): ["in1", "in2"]}
        drives = list(groups.items())
        if code == REFERENCE_CODE:
            drives.append(((("vk2n", 0.5), ("vk2p", 0.5)), ["k"]))
        for driven, paths in drives:
            lines += [f"alter @{source}[acmag] = {dict(driven).get(source, 0)}" for source in rctrim.SOURCES]
            lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            for path in paths:
                outp, outn, inp, inn = ("x2p", "x2n", "k2p", "k2n") if path == "k" else (*rctrim.PATHS[path][1], *rctrim.PATHS[path][2])
                lines += [f"let h = (v({outp}) - v({outn})) / (v({inp}) - v({inn}))",
                          f"let re_{path}_{code} = real(h)", f"let im_{path}_{code} = imag(h)",
                          f"print re_{path}_{code} im_{path}_{code}"]
    return lines + [".endc", ".end", ""]


def transfers(folder, header, cells, vdd, bank_codes):
    circuit = ["block transfers", *rctrim.circuit(header, cells)]
    start = spice.operating_point(circuit, folder, "transfers_op", rctrim.code_lines(vdd, REFERENCE_CODE))
    deck = "\n".join([*circuit, *spice.nodesets(start), *ac_control(vdd, bank_codes)])
    figures = spice.run(deck, folder, "transfers")

    def value(path, code):
        try:
            return complex(figures[f"re_{path}_{code}"], figures[f"im_{path}_{code}"])
        except KeyError:
            raise MeasurementError(f"no transfer printed for {path} at code {code}") from None

    reference = {path: rctrim.PATHS[path][4] * value(path, REFERENCE_CODE) for path in rctrim.PATHS}
    reference["k"] = -value("k", REFERENCE_CODE)
    banks = {}
    for integrator, path in BANK_PATHS.items():
        for code in sorted(set(bank_codes) | {REFERENCE_CODE}):
            # RC at a code against RC at code 15, from the magnitude at one frequency
            banks[model.bank_name(integrator, code)] = abs(value(path, REFERENCE_CODE) / value(path, code))
    return reference, banks, start


def loop_gains(folder, header, cells, start):
    (folder / "cells_broken.spice").write_text(loopgain.break_loops(cells))
    table = loopgain.loops(loopgain.flat_integrators(cells))
    # the transfer circuit's operating point, on the nets that the loop-gain circuit shares with it
    shared = {node: value for node, value in start.items() if "." in node or node in SHARED_NETS}
    seeded = "\n".join([header, *spice.nodesets(shared)])
    return {stage: loopgain.measure(folder, seeded, cells, f"dm{stage}", table) for stage in (1, 2)}


def limits(folder, header, cells, vdd):
    """Both outputs driven far past their ends, with each integrator closed by a resistor for DC."""
    lines = rctrim.circuit(header, cells)
    drive = {"vinp in1p 0 dc 1.65 ac 0": "vinp in1p mid dc 0", "vinn in1n 0 dc 1.65 ac 0 180": "einn in1n mid in1p mid -1"}
    for name, plus, minus in DC_PATHS:
        drive[f"{name} {plus} {minus} 1g"] = f"r{name} {plus} {minus} {FEEDBACK}"
    for old, new in drive.items():
        if old not in lines:
            raise MeasurementError(f"the transfer circuit has no line '{old}'")
        lines[lines.index(old)] = new
    # Each integrator starts at vcm. Closed only by 10 Mohm, both loops otherwise leave gmin and
    # source stepping without a solution on the extracted integ1, and a transient op stands in.
    start = " ".join(f"v({node})=1.65" for node in LIMIT_START)
    lines += ["vmid mid 0 1.65", f".nodeset {start}", ".control", *rctrim.code_lines(vdd, REFERENCE_CODE)]
    for index, sweep in enumerate(LIMIT_SWEEPS):
        lines += [sweep, "let x1 = v(x1p) - v(x1n)", "let x2 = v(x2p) - v(x2n)", f"wrdata limits{index}.txt x1 x2"]
    spice.run("\n".join(["block output limits", *lines, ".endc", ".end", ""]), folder, "limits")
    try:
        data = np.vstack([np.loadtxt(folder / f"limits{index}.txt", ndmin=2) for index in range(len(LIMIT_SWEEPS))])
    except (OSError, ValueError) as error:
        raise MeasurementError(f"limit sweep: {error}") from None
    if data.shape[1] != 4:
        raise MeasurementError("the limit sweep does not hold two outputs")
    return limit_from_sweep(data[:, 1]), limit_from_sweep(data[:, 3])


EDGE_LINES = """let half_a = supply/2
meas tran sample01 when v(clk)=$&half_a rise=3
meas tran sample10 when v(clk)=$&half_a rise=2
compose edges01 values p1r n1f p2r n2f
compose edges10 values p1f n1r p2f n2r
let dac_rise_delay_ns = (mean(edges01) - sample01)*1e9
let dac_fall_delay_ns = (mean(edges10) - sample10)*1e9
print dac_rise_delay_ns dac_fall_delay_ns
.endc"""


# the mean delays need a 1 ns step limit only, against the 100 ps that the edges bench holds for its skews
EDGE_STEP = ("tran 10p 2.75u 0 100p", "tran 10p 2.75u 0 1n")
# The delays count from the shifted clock, so the shifter is driven directly, without the power-down
# gate ahead of it. The gate moved them by 2 ps, and that alone moved the trim's pick on the slow
# part from code 6 to 7, two steps from the RC-nearest code 5.
EDGE_CLOCK = ("xgate vddd 0 clkd 0 clkg clockgate\ncw_clkg clkg 0 5f\nxlclk vdda vddd 0 clkg clk levelup",
              "xlclk vdda vddd 0 clkd clk levelup")


def edges(folder, header):
    deck = from_template("edges.sp", header, [("save v(clkd)", "save v(clk) v(clkd)"), ("print skew_ps\n.endc", "print skew_ps\n" + EDGE_LINES),
                                              EDGE_STEP, EDGE_CLOCK])
    figures = spice.run(deck, folder, "edges")
    try:
        return figures["dac_rise_delay_ns"], figures["dac_fall_delay_ns"]
    except KeyError:
        raise MeasurementError("the edge run printed no DAC delays") from None


# a corner run has no mismatch, so the coarse ramp need only span a few millivolts
COMPARATOR_RAMP = [(".param start=-40m", ".param start=-4m"), (".param step=2m", ".param step=0.5m"), (".param steps=40", ".param steps=16")]


def comparator(folder, header):
    """Thresholds of a rising ramp, and of a falling one seen through swapped inputs and outputs."""
    rising = spice.run(from_template("comparator_offset.sp", header, COMPARATOR_RAMP), folder, "comparator_rising")
    swapped = from_template("comparator_offset.sp", header, [*COMPARATOR_RAMP, ("xcmp vdda 0 clk inp inn q qb comparator", "xcmp vdda 0 clk inn inp qb q comparator")])
    falling = spice.run(swapped, folder, "comparator_falling")
    if "offset_mv" not in rising or "offset_mv" not in falling:
        raise MeasurementError("a comparator ramp printed no threshold")
    return comparator_from_thresholds(rising["offset_mv"], -falling["offset_mv"])


def measure(folder, header, cells, vdd, bank_codes=model.CODES, runs=RUNS):
    """The model parameters of the given runs (every one unless told) from block runs at the header's corner,
    and what the fit left over."""
    unknown = set(runs) - set(RUNS)
    if unknown or not runs:
        raise MeasurementError(f"the block runs are {', '.join(RUNS)}, not {', '.join(sorted(unknown)) or 'none'}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    start = time.perf_counter()
    # the runs that need no operating point of another go beside the transfers and loop gains,
    # each a single-threaded ngspice of its own with files of its own names
    side = {"limits": (limits, folder, header, cells, vdd), "edges": (edges, folder, header),
            "comparator": (comparator, folder, header),
            "noise": (noise.densities, folder, header, cells, REFERENCE_CODE, vdd)}
    side = {name: call for name, call in side.items() if name in runs}
    with ThreadPoolExecutor(max_workers=max(1, min(len(side), len(os.sched_getaffinity(0)) - 1))) as pool:
        running = {name: pool.submit(*call) for name, call in side.items()}
        if "integrators" in runs:
            reference, banks, operating_point = transfers(folder, header, cells, vdd, bank_codes)
            gains = loop_gains(folder, header, cells, operating_point)
        results = {name: run.result() for name, run in running.items()}

    values, extra = {}, {}
    if "integrators" in runs:
        values, extra = integrator_parameters(reference, gains)
    if "limits" in runs:
        values["ota1_limit_v"], values["ota2_limit_v"] = results["limits"]
    if "edges" in runs:
        values["dac_rise_delay_ns"], values["dac_fall_delay_ns"] = results["edges"]
    if "comparator" in runs:
        values["comparator_offset_mv"], hysteresis = results["comparator"]
        values["comparator_hysteresis_mv"] = max(hysteresis, 0.0)
        extra["comparator_hysteresis_fit_mv"] = hysteresis
    if "noise" in runs:
        values.update(results["noise"])
    if "integrators" in runs:
        values.update(banks)
    extra["seconds"] = time.perf_counter() - start
    return values, extra


def integrator_parameters(reference, gains):
    """RC, lags, k0 and the OTAs of both integrators from the transfers at code 15 and the loop gains."""
    ideal = {path: 1 / (1j * OMEGA * reference[path]) for path in rctrim.PATHS}
    conductance = {integrator: sum(1 / ideal[path].real for path in paths) for integrator, paths in INTEGRATOR_PATHS.items()}
    branch = abs(reference["k"])
    ota = {1: ota_from_loop(*gains[1], conductance[1]), 2: ota_from_loop(*gains[2], conductance[2], branch)}

    values, extra = {}, {}
    for integrator, paths in INTEGRATOR_PATHS.items():
        gain, bandwidth = ota[integrator]
        rc, lag = fit_paths({path: reference[path] for path in paths}, gain, bandwidth)
        for path in paths:
            values[f"rcfs_{path}"] = rc[path] * FS
            values[f"lag_{path}_ns"] = max(lag[path], 0.0) * 1e9
            extra[f"lag_{path}_fit_ns"] = lag[path] * 1e9
        values[f"ota{integrator}_gain_db"] = 20 * math.log10(gain)
        values[f"ota{integrator}_ugf_mhz"] = bandwidth / (2 * math.pi * 1e6)
        if integrator == 2:
            k0, lag_k0 = fit_branch(reference["k"], sum(1 / rc[path] for path in paths), gain, bandwidth)
            values["ck_over_c2"] = k0
            values["lag_k0_ns"] = max(lag_k0, 0.0) * 1e9
            extra["lag_k0_fit_ns"] = lag_k0 * 1e9
    return values, extra
