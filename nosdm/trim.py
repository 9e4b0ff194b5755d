"""Production trim: the code whose 20 to 100 kHz noise shape lies nearest the nominal table.

The conditions of the procedure, and what it refuses, are in the note Production trim under doc/.
"""

import argparse
import csv
import importlib
import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .overload import longest_run
from .waves import MeasurementError, command

FS = 1e6
WINDOW = (20e3, 100e3)
# the shape is read in four bands, because the mean over the window takes its nominal at two RC values on a slow part
BANDS = ((20e3, 40e3), (40e3, 60e3), (60e3, 80e3), (80e3, 100e3))
BAND = (10.0, 1e3)
TONE_FREQUENCY = 107.0
TONE_FREQUENCY_TOLERANCE = 1.0
TONE_RANGE = (97.0, 117.0)
CODES = range(32)
MID_CODE = 15
COARSE_CYCLES = 1 << 16
FINE_CYCLES = 1 << 18
FINE_COUNT = 3
# the nominal table is made once, so it is captured longer than the search, to keep its own estimate error small
NOMINAL_CYCLES = 1 << 20
SETTLE_CYCLES = 4096
NOMINAL_TABLE = Path(__file__).with_name("trim_nominal.csv")
NOMINAL_COLUMNS = ["code", *(f"band_{low / 1e3:g}_{high / 1e3:g}k_dbc_hz" for low, high in BANDS), "tone_amplitude"]
CONDITIONS = "tone at 107 Hz within 1 Hz and -6 dBFS, clk high time 500 ns within 3 ns during every capture, 27 C, 3.3 V"

# tone
LOBE = 3
TONE_ABOVE_BAND_DB = 60.0
AMPLITUDE_TOLERANCE_DB = 1.0

# overload
LONGEST_RUN = 32
TONE_SHIFT_DB = 1.0

# harmonics are left out only where the capture resolves them
HARMONIC_HALF_WIDTH = 2
HARMONIC_SPACING = 16


class TrimError(MeasurementError):
    pass


@dataclass
class Tone:
    frequency: float
    power: float

    @property
    def amplitude(self):
        return math.sqrt(2 * self.power)

    @property
    def dbfs(self):
        return 20 * math.log10(self.amplitude)


@dataclass
class Figure:
    code: int
    cycles: int
    window_db: float
    tone: Tone
    longest_run: int
    band_db: tuple = ()
    figure_db: float = math.nan
    distance_db: float = math.nan
    overload: str = ""


def bitstream(bits, cycles, code):
    """The first cycles bits of a capture, as +-1, after the settling cycles; a short or garbled capture is refused."""
    needed = SETTLE_CYCLES + cycles
    try:
        values = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise TrimError(f"the capture of code {code} is not a sequence of bits") from None
    if values.ndim != 1:
        raise TrimError(f"the capture of code {code} has {values.ndim} dimensions, and a bitstream has one")
    if len(values) < needed:
        raise TrimError(f"the capture of code {code} holds {len(values)} cycles, and {needed} are needed "
                        f"({SETTLE_CYCLES} settling and {cycles} measured)")
    values = values[SETTLE_CYCLES:needed]
    garbled = np.flatnonzero((values != 0) & (values != 1))
    if len(garbled):
        index = garbled[0]
        raise TrimError(f"the capture of code {code} holds {values[index]!r} at cycle {SETTLE_CYCLES + index}, "
                        "and a bitstream holds only 0 and 1")
    return 2 * values - 1


def spectrum(samples):
    """One-sided power spectral density in units of full scale squared per Hz, Hann window."""
    samples = np.asarray(samples, dtype=float)
    window = np.hanning(len(samples))
    return 2 * np.abs(np.fft.rfft(samples * window)) ** 2 / (FS * np.sum(window**2))


def tone(psd, cycles):
    """The tone's frequency and power, from its lobe; None when no tone stands out near 107 Hz."""
    resolution = FS / cycles
    low, high = (int(round(edge / resolution)) for edge in TONE_RANGE)
    if low - LOBE < 2:
        raise TrimError(f"a capture of {cycles} cycles does not resolve the tone from DC")
    peak = low + int(np.argmax(psd[low:high + 1]))
    lobe = np.arange(peak - LOBE, peak + LOBE + 1)
    band = np.arange(int(math.ceil(BAND[0] / resolution)), int(BAND[1] / resolution) + 1)
    floor = np.median(psd[np.setdiff1d(band, lobe)])
    if not psd[peak] > floor * 10 ** (TONE_ABOVE_BAND_DB / 10):
        return None

    # hann interpolation between the peak and its neighbours
    before, at, after = np.sqrt(psd[peak - 1:peak + 2])
    offset = 2 * (after - before) / (before + 2 * at + after)
    return Tone((peak + offset) * resolution, float(psd[lobe].sum() * resolution))


def window_mean(psd, cycles, tone_frequency, window=WINDOW):
    """Mean density in the window (20 to 100 kHz unless given), with the bins beside each harmonic of the tone left out
    where resolved."""
    resolution = FS / cycles
    bins = np.arange(int(math.ceil(window[0] / resolution)), int(window[1] / resolution) + 1)
    spacing = tone_frequency / resolution
    if spacing >= HARMONIC_SPACING:
        distance = np.abs(bins - np.round(bins / spacing) * spacing)
        bins = bins[distance > HARMONIC_HALF_WIDTH]
    return float(np.mean(psd[bins]))


def measure(capture, code, cycles, tone_frequency=None):
    """The figures of one capture; harmonics are placed by the given tone frequency, or by the capture's own tone."""
    samples = bitstream(capture(code, SETTLE_CYCLES + cycles), cycles, code)
    psd = spectrum(samples)
    found = tone(psd, cycles)
    if tone_frequency is None:
        if found is None:
            raise TrimError(f"no tone between {TONE_RANGE[0]:g} and {TONE_RANGE[1]:g} Hz in the capture of code {code}")
        tone_frequency = found.frequency
    window_db = 10 * math.log10(window_mean(psd, cycles, tone_frequency))
    band_db = tuple(10 * math.log10(window_mean(psd, cycles, tone_frequency, band)) for band in BANDS)
    return Figure(code, cycles, window_db, found, longest_run((samples > 0).astype(int)), band_db)


def shape_distance(band_figures, nominal_bands):
    """Root mean square of the band figures less their nominals, in dB."""
    if len(band_figures) != len(BANDS) or len(nominal_bands) != len(BANDS):
        raise TrimError(f"a noise shape has {len(BANDS)} bands")
    return math.sqrt(sum((figure - nominal) ** 2 for figure, nominal in zip(band_figures, nominal_bands)) / len(BANDS))


def overload(figure, reference):
    """Why a capture shows the loop overloaded, or an empty string. The tone is compared with the mid code's."""
    if figure.longest_run > LONGEST_RUN:
        return f"{figure.longest_run} equal bits in a row"
    if figure.tone is None:
        return "no tone"
    shift = 10 * math.log10(figure.tone.power / reference.power)
    if abs(shift) > TONE_SHIFT_DB:
        return f"tone {shift:+.1f} dB from the mid code's"
    return ""


def read_nominal(path=NOMINAL_TABLE):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TrimError(f"no nominal table {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("# generated by "):
        raise TrimError(f"{path}: the first line must say what generated the table")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != NOMINAL_COLUMNS:
        raise TrimError(f"{path}: the columns must be {', '.join(NOMINAL_COLUMNS)}")
    table = {}
    for number, row in enumerate(rows[1:], 3):
        try:
            code, bands, amplitude = int(row[0]), tuple(float(value) for value in row[1:-1]), float(row[-1])
        except (ValueError, IndexError):
            raise TrimError(f"{path}:{number}: not a row of code, band figures and amplitude") from None
        if (len(row) != len(NOMINAL_COLUMNS) or code not in CODES or code in table
                or not (all(math.isfinite(value) for value in bands) and amplitude > 0)):
            raise TrimError(f"{path}:{number}: a bad or repeated row")
        table[code] = (bands, amplitude)
    if sorted(table) != list(CODES):
        raise TrimError(f"{path}: the table must hold every code from {CODES[0]} to {CODES[-1]}")
    return table


def write_nominal(path, rows, generator):
    lines = [f"# generated by {generator}", ",".join(NOMINAL_COLUMNS)]
    lines += [",".join([str(code), *(f"{value:.4f}" for value in bands), f"{amplitude:.5f}"]) for code, bands, amplitude in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def nearest(figures):
    """The usable code whose distance from the nominal is least; ties go to the lower code."""
    usable = [figure for figure in figures if not figure.overload]
    if not usable:
        raise TrimError("every code overloaded the loop")
    return min(usable, key=lambda figure: (abs(figure.distance_db), figure.code)).code


def workers():
    """One worker for each CPU that this process may use, which taskset narrows."""
    return len(os.sched_getaffinity(0))


def in_order(capture, function, items):
    """function of each item, in the items' order. A part on a tester is captured one code after another,
    each capture starting from the state the last one left; a source that starts every capture from rest
    says so (independent) and is captured side by side."""
    if not getattr(capture, "independent", False):
        return [function(item) for item in items]
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return list(pool.map(function, items))


def search(capture, nominal, codes=CODES, coarse_cycles=COARSE_CYCLES, fine_cycles=FINE_CYCLES, fine_count=FINE_COUNT):
    """The chosen code, with the coarse and the fine figures of every code measured."""
    mid = measure(capture, MID_CODE, coarse_cycles)
    reference = mid.tone
    if abs(reference.frequency - TONE_FREQUENCY) > TONE_FREQUENCY_TOLERANCE:
        raise TrimError(f"the tone is at {reference.frequency:.2f} Hz, and the procedure needs "
                        f"{TONE_FREQUENCY:g} Hz within {TONE_FREQUENCY_TOLERANCE:g} Hz")
    made_at = 20 * math.log10(nominal[MID_CODE][1])
    if abs(reference.dbfs - made_at) > AMPLITUDE_TOLERANCE_DB:
        raise TrimError(f"the tone is at {reference.dbfs:.2f} dBFS and the nominal table was made at {made_at:.2f} dBFS, "
                        f"which must agree within {AMPLITUDE_TOLERANCE_DB:g} dB")
    reference_db = 10 * math.log10(reference.power)

    def judged(figure):
        figure.figure_db = figure.window_db - reference_db
        figure.distance_db = shape_distance([band - reference_db for band in figure.band_db], nominal[figure.code][0])
        figure.overload = overload(figure, reference)
        return figure

    coarse = in_order(capture, lambda code: judged(mid if code == MID_CODE else measure(capture, code, coarse_cycles, reference.frequency)), codes)
    usable = sorted((figure for figure in coarse if not figure.overload), key=lambda figure: (abs(figure.distance_db), figure.code))
    if not usable:
        raise TrimError("every code overloaded the loop")
    fine = in_order(capture, lambda figure: judged(measure(capture, figure.code, fine_cycles, reference.frequency)), usable[:fine_count])
    return nearest(fine), reference, coarse, fine


def file_source(folder):
    """Captures from a tester, one file of 0 and 1 characters for each code (code00.bits to code31.bits)."""
    folder = Path(folder)

    def capture(code, cycles):
        path = folder / f"code{code:02d}.bits"
        try:
            text = path.read_bytes()
        except OSError as error:
            raise TrimError(f"no capture file {path}: {error.strerror}") from None
        digits = np.frombuffer(text.translate(None, b" \t\r\n"), dtype=np.uint8).astype(int) - ord("0")
        garbled = np.flatnonzero((digits != 0) & (digits != 1))
        if len(garbled):
            raise TrimError(f"{path} holds {chr(digits[garbled[0]] + ord('0'))!r} at bit {garbled[0]}, "
                            "and a capture file holds only 0 and 1")
        return digits[:cycles]

    return capture


def capture_source(name, conditions):
    """A capture(code, cycles) function by name: model, files:FOLDER, or module:factory called with the conditions."""
    if name.startswith("files:"):
        return file_source(name[len("files:"):])
    module_name, _, attribute = ("nosdm.model:capture_source" if name == "model" else name).partition(":")
    try:
        module = importlib.import_module(module_name)
    except ModuleNotFoundError as error:
        raise TrimError(f"the capture source {name} needs the module {error.name}, which is not there") from None
    factory = getattr(module, attribute or "capture_source", None)
    if factory is None:
        raise TrimError(f"the module {module_name} has no {attribute or 'capture_source'}")
    return factory(**conditions)


def conditions(pairs):
    result = {}
    for pair in pairs:
        key, equals, value = pair.partition("=")
        if not equals or not key:
            raise TrimError(f"--at takes KEY=VALUE, not {pair}")
        try:
            result[key] = float(value)
        except ValueError:
            result[key] = value
    return result


def report(code, reference, coarse, fine, rc_nearest=None):
    print(f"conditions: {CONDITIONS}")
    print(f"tone: {reference.frequency:.2f} Hz, {reference.dbfs:.2f} dBFS, measured at code {MID_CODE}")
    print("code  cycles    figure_dbc_hz  shape_distance_db  overload")
    for figure in coarse + fine:
        print(f"{figure.code:4d}  {figure.cycles:8d}  {figure.figure_db:13.3f}  {figure.distance_db:17.3f}  {figure.overload or '-'}")
    print(f"code = {code}")
    if rc_nearest is None:
        print("rc_nearest_code = not given by the source")
    else:
        print(f"rc_nearest_code = {rc_nearest}")
        print(f"code_error = {code - rc_nearest}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--source", required=True, help="model, files:FOLDER or module:factory")
    parser.add_argument("--at", action="append", default=[], metavar="KEY=VALUE", help="a condition for the source")
    parser.add_argument("--nominal", default=NOMINAL_TABLE, help="the nominal table")
    args = parser.parse_args(argv)
    nominal = read_nominal(args.nominal)
    capture = capture_source(args.source, conditions(args.at))
    code, reference, coarse, fine = search(capture, nominal)
    report(code, reference, coarse, fine, getattr(capture, "rc_nearest_code", None))


if __name__ == "__main__":
    command("trim", main)
