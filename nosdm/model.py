import argparse
import math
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
MAY_BE_INFINITE = {"ota1_gain_db", "ota2_gain_db", "ota1_ugf_mhz", "ota2_ugf_mhz", "ota1_limit_v", "ota2_limit_v"}
REPORT = ("blocks", "cycles", "x1_peak_v", "x2_peak_v", "clamped_substeps")

SNDR_LENGTH = 1 << 20
SNDR_SETTLE = 4096
SNDR_TONE_BIN = 113
SNDR_AMPLITUDE = 0.5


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
        seed=1, binary=BINARY):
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
    report = read_report(result.stdout)
    if report["cycles"] != cycles - 1:
        raise MeasurementError(f"the model advanced {report['cycles']:.0f} periods for {cycles} bits")
    report["cycles_per_second"] = cycles / seconds
    return bits, report


def sndr(code=15, parameters=None, parameter_file=None, seed=1, length=SNDR_LENGTH, settle=SNDR_SETTLE,
         tone_bin=SNDR_TONE_BIN, amplitude=SNDR_AMPLITUDE):
    """A coherent tone in band, the first cycles left out for settling."""
    frequency = tone_bin * FS / length
    bits, report = run(settle + length, code, amplitude=amplitude, frequency=frequency, parameters=parameters,
                       parameter_file=parameter_file, seed=seed)
    figures = spectrum.tone_figures(bits[settle:], tone_bin=tone_bin)
    return {**figures, "frequency_hz": frequency, **report}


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
