import argparse
import math
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from . import spectrum
from .waves import MeasurementError

BINARY = Path(__file__).resolve().parents[1] / "build" / "model" / "sdm_model"
FS = 1e6

# ideal blocks at code 15, exactly what the model runs without a parameter file
IDEAL = {
    "rcfs_in1": 4.0,
    "rcfs_dac1": 4.0,
    "rcfs_in2": 2.0,
    "rcfs_dac2": 4.0,
    "ck_over_c2": 0.109375,
    "lag_in1_ns": 0.0,
    "lag_dac1_ns": 0.0,
    "lag_in2_ns": 0.0,
    "lag_dac2_ns": 0.0,
    "lag_k0_ns": 0.0,
    "ota1_gain_db": math.inf,
    "ota2_gain_db": math.inf,
    "ota1_ugf_mhz": math.inf,
    "ota2_ugf_mhz": math.inf,
    "ota1_limit_v": math.inf,
    "ota2_limit_v": math.inf,
    "comparator_offset_mv": 0.0,
    "comparator_hysteresis_mv": 0.0,
    "dac_rise_delay_ns": 500.0,
    "dac_fall_delay_ns": 500.0,
    "in1_white_nv": 0.0,
    "in1_flicker_nv": 0.0,
    "in2_white_nv": 0.0,
    "in2_flicker_nv": 0.0,
}
CODES = range(32)
RC_PATHS = ("rcfs_in1", "rcfs_dac1", "rcfs_in2", "rcfs_dac2")
BANK_OF_PATH = {"rcfs_in1": 1, "rcfs_dac1": 1, "rcfs_in2": 2, "rcfs_dac2": 2}


def bank_name(integrator, code):
    return f"bank{integrator}_ratio_{code:02d}"


# C(code) / C(15) of each trim bank, binary as drawn
IDEAL.update({bank_name(integrator, code): 0.70 + 0.02 * code for integrator in (1, 2) for code in CODES})
NOISE = ("in1_white_nv", "in1_flicker_nv", "in2_white_nv", "in2_flicker_nv")
MAY_BE_INFINITE = {"ota1_gain_db", "ota2_gain_db", "ota1_ugf_mhz", "ota2_ugf_mhz", "ota1_limit_v", "ota2_limit_v"}
REPORT = ("blocks", "cycles", "x1_peak_v", "x2_peak_v", "clamped_substeps")

SNDR_LENGTH = 1 << 20
SNDR_SETTLE = 4096
SNDR_TONE_BIN = 113
SNDR_AMPLITUDE = 0.5

# production trim
TRIM_TONE_HZ = 107.0
TRIM_AMPLITUDE = 0.5
TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 3.3


def write_parameters(path, values):
    names = set(values)
    if names != set(IDEAL):
        unknown = sorted(names - set(IDEAL))
        missing = sorted(set(IDEAL) - names)
        raise MeasurementError(f"parameters: unknown {unknown}, missing {missing}")
    lines = []
    for name in IDEAL:
        value = float(values[name])
        if math.isinf(value) and value > 0 and name in MAY_BE_INFINITE:
            text = "inf"
        elif math.isfinite(value):
            text = repr(value)
        else:
            raise MeasurementError(f"parameters: {name} = {value} is not allowed")
        lines.append(f"{name} {text}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """A parameter file as the model reads it, refused on the same faults."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"no parameter file {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, 1):
        words = line.partition("#")[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasurementError(f"{path}:{number}: expected a name and a value")
        name, text = words
        if name not in IDEAL:
            raise MeasurementError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        if text == "inf" and name in MAY_BE_INFINITE:
            values[name] = math.inf
            continue
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {text} is not a number") from None
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{path}:{number}: {text} is not a number")
    missing = [name for name in IDEAL if name not in values]
    if missing:
        raise MeasurementError(f"{path} gives no {', '.join(missing)}")
    return values


def read_bits(path, cycles):
    text = Path(path).read_bytes().strip()
    bits = np.frombuffer(text, dtype=np.uint8) - ord("0")
    if len(bits) != cycles or np.any(bits > 1):
        raise MeasurementError(f"{path}: expected {cycles} bits of 0 and 1")
    return bits


def read_report(text):
    report = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in REPORT:
            report[name] = value if name == "blocks" else float(value)
    missing = [name for name in REPORT if name not in report]
    if missing:
        raise MeasurementError(f"the model printed no {', '.join(missing)}")
    return report


def run(cycles, code=15, dc=None, amplitude=None, frequency=None, parameters=None, parameter_file=None,
        seed=1, binary=BINARY, keep=None):
    """Bits of the model for a DC input or a sine, with ideal blocks unless parameters are given."""
    if not Path(binary).is_file():
        raise MeasurementError(f"no model binary {binary}: run make model")
    if (dc is None) == (amplitude is None or frequency is None):
        raise MeasurementError("give either dc or amplitude and frequency")
    if parameters is not None and parameter_file is not None:
        raise MeasurementError("give parameters or a parameter file, not both")
    with tempfile.TemporaryDirectory() as folder:
        command = [str(binary), "--cycles", str(cycles), "--code", str(code), "--out", f"{folder}/bits", f"+seed={seed}"]
        command += ["--dc", repr(float(dc))] if dc is not None else ["--amplitude", repr(float(amplitude)), "--frequency", repr(float(frequency))]
        if parameters is not None:
            parameter_file = f"{folder}/parameters"
            write_parameters(parameter_file, parameters)
        if parameter_file is not None:
            command.append(f"+params={parameter_file}")
        start = time.perf_counter()
        result = subprocess.run(command, capture_output=True, text=True)
        seconds = time.perf_counter() - start
        if result.returncode != 0:
            message = (result.stderr.strip() or result.stdout.strip()).splitlines()
            raise MeasurementError(f"the model failed: {message[0] if message else f'exit status {result.returncode}'}")
        bits = read_bits(f"{folder}/bits", cycles)
        if keep is not None:
            shutil.copyfile(f"{folder}/bits", keep)
    report = read_report(result.stdout)
    if report["cycles"] != cycles - 1:
        raise MeasurementError(f"the model advanced {report['cycles']:.0f} periods for {cycles} bits")
    report["cycles_per_second"] = cycles / seconds
    return bits, report


def sndr(code=15, parameters=None, parameter_file=None, seed=1, length=SNDR_LENGTH, settle=SNDR_SETTLE,
         tone_bin=SNDR_TONE_BIN, amplitude=SNDR_AMPLITUDE, keep=None):
    """A coherent tone in band, the first cycles left out for settling."""
    frequency = tone_bin * FS / length
    bits, report = run(settle + length, code, amplitude=amplitude, frequency=frequency, parameters=parameters,
                       parameter_file=parameter_file, seed=seed, keep=keep)
    figures = spectrum.tone_figures(bits[settle:], tone_bin=tone_bin)
    return {**figures, "frequency_hz": frequency, **report}


def rc_at(values, path, code):
    """RC.fs of a path at a code, from its value at code 15 and its bank's ratio."""
    return values[path] * values[bank_name(BANK_OF_PATH[path], code)]


def rc_errors(values, code):
    """Each path's RC against design at a code."""
    return {path: rc_at(values, path, code) / IDEAL[path] - 1 for path in RC_PATHS}


def rc_nearest_code(values):
    """The code whose worst path lies nearest its design RC; a tie goes to the lower code."""
    def worst(code):
        return max(abs(error) for error in rc_errors(values, code).values())
    return min(CODES, key=lambda code: (worst(code), code))


class Part:
    """The model as a tester sees it: a -6 dBFS tone at 107 Hz on the input, and the bitstream at a code.

    Each capture starts the model from rest, so the captures do not depend on their order."""

    independent = True

    def __init__(self, values, nominal_rc=False, seed=1, tone=TRIM_TONE_HZ, amplitude=TRIM_AMPLITUDE):
        self.values = dict(values)
        self.nominal_rc = nominal_rc
        self.seed = seed
        self.tone = tone
        self.amplitude = amplitude
        self.rc_nearest_code = rc_nearest_code(self.values)

    def parameters(self, code):
        """The parameter set run at a code; at nominal RC each path is rescaled to its design RC at that code."""
        if not self.nominal_rc:
            return self.values
        return {**self.values, **{path: IDEAL[path] / self.values[bank_name(BANK_OF_PATH[path], code)] for path in RC_PATHS}}

    def __call__(self, code, cycles):
        if code not in CODES:
            raise MeasurementError(f"code {code} lies outside 0 to 31")
        bits, _ = run(cycles, code, amplitude=self.amplitude, frequency=self.tone,
                      parameters=self.parameters(code), seed=self.seed)
        return bits


def capture_source(corner=None, temp=None, vdd=None, parameters=None, rc=None, seed=1, **others):
    """The production trim's factory. parameters is a parameter file or a dictionary taken at 27 C and 3.3 V
    at the corner. rc=nominal holds every path at its design RC for every code while k0 follows the code, and
    a number sets every path's RC at code 15 to that factor of design."""
    if others:
        raise MeasurementError(f"the model source takes no condition {', '.join(sorted(others))}")
    if corner is None or parameters is None:
        raise MeasurementError("the model source needs a corner and its block parameters (parameters=FILE)")
    for name, value, wanted in (("temp", temp, TRIM_TEMPERATURE), ("vdd", vdd, TRIM_SUPPLY)):
        if not isinstance(value, float) or abs(value - wanted) > 1e-9:
            raise MeasurementError(f"the block parameters hold at {wanted:g} of {name}, not {value}")
    values = read_parameters(parameters) if isinstance(parameters, (str, Path)) else dict(parameters)
    if set(values) != set(IDEAL):
        raise MeasurementError(f"parameters: unknown {sorted(set(values) - set(IDEAL))}, missing {sorted(set(IDEAL) - set(values))}")
    nominal_rc = rc == "nominal"
    if rc is not None and not nominal_rc:
        if not isinstance(rc, float) or not 0.3 < rc < 3:
            raise MeasurementError(f"rc must be nominal or a factor of design RC, not {rc!r}")
        values.update({name: IDEAL[name] * rc for name in RC_PATHS})
    part = Part(values, nominal_rc=nominal_rc, seed=int(seed))
    part.corner = corner
    return part


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nosdm.model")
    parser.add_argument("--corner", default="tt", help="printed only: the blocks come from the parameter file")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--params", help="parameter file; ideal blocks without it")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cycles", type=int, default=SNDR_LENGTH, help="cycles in the spectrum, after settling")
    args = parser.parse_args(argv)
    try:
        figures = sndr(args.code, parameter_file=args.params, seed=args.seed, length=args.cycles)
    except MeasurementError as error:
        raise SystemExit(f"model: {error}") from None
    print(f"corner = {args.corner}, blocks = {args.params or 'ideal'}")
    print(f"code = {args.code}")
    print(f"cycles = {SNDR_SETTLE + args.cycles} ({SNDR_SETTLE} settling)")
    print(f"tone = {figures['frequency_hz']:.3f} Hz at {figures['tone_dbfs']:.2f} dBFS")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"snr_db = {figures['snr_db']:.2f}")
    print(f"noise_uvrms = {figures['noise_uvrms']:.3f}")
    print(f"x1_peak_v = {figures['x1_peak_v']:.3f}")
    print(f"x2_peak_v = {figures['x2_peak_v']:.3f}")
    print(f"cycles_per_second = {figures['cycles_per_second']:.0f}")


if __name__ == "__main__":
    main(sys.argv[1:])
