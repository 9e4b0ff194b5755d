import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nosdm import model, trim
from nosdm.waves import MeasurementError

ROOT = Path(__file__).parents[1]
CYCLES = 1 << 16
AT_TRIM = dict(corner="tt", temp=27.0, vdd=3.3)


def source(**conditions):
    return model.capture_source(**{**AT_TRIM, "parameters": model.IDEAL, **conditions})


def with_changes(**changes):
    return {**model.IDEAL, **changes}


# rc-nearest code

@pytest.mark.parametrize("rc, code", [(1.0, 15), (1.21, 6), (0.81, 27), (1.10, 10), (0.90, 21)])
def test_rc_nearest_code_of_a_common_factor(rc, code):
    assert source(rc=rc).rc_nearest_code == code


# one path 10% slow puts the worst path nearest at code 13, where the mean of the paths would give 14
@pytest.mark.parametrize("slow", [("rcfs_in1",), ("rcfs_dac1", "rcfs_in2", "rcfs_dac2")])
def test_rc_nearest_code_follows_the_worst_path(slow):
    values = with_changes(**{name: model.IDEAL[name] * 1.10 for name in slow})
    assert model.rc_nearest_code(values) == 13


def test_tie_in_rc_goes_to_the_lower_code():
    # 1/0.99 lies 1% from code 14 (0.98) and 1% from code 15 (1.00)
    assert source(rc=2 / (0.98 + 1.0)).rc_nearest_code == 14


# captures

def test_capture_holds_the_test_tone():
    figure = trim.measure(source(), 15, CYCLES)
    assert figure.tone.frequency == pytest.approx(107.0, abs=0.2)
    assert figure.tone.dbfs == pytest.approx(-6.02, abs=0.1)
    assert figure.longest_run < 8


def test_nominal_rc_holds_rc_while_k0_follows_the_code():
    bits = source(rc="nominal")(3, 3000)
    held, _ = model.run(3000, code=15, amplitude=0.5, frequency=107.0, parameters=with_changes(ck_over_c2=0.109375 / 0.76))
    plain = source()(3, 3000)
    assert np.array_equal(bits[:1000], held[:1000])
    assert not np.array_equal(bits, plain)


def test_rc_factor_replaces_the_parameter_set():
    parameters = with_changes(rcfs_in1=5.0, rcfs_dac1=3.0)
    bits = source(parameters=parameters, rc=1.1)(15, 3000)
    scaled, _ = model.run(3000, amplitude=0.5, frequency=107.0,
                          parameters=with_changes(rcfs_in1=4.4, rcfs_dac1=4.4, rcfs_in2=2.2, rcfs_dac2=4.4))
    assert np.array_equal(bits[:1000], scaled[:1000])


def test_captures_do_not_depend_on_their_order():
    part = source()
    first = part(6, 2000)
    part(27, 2000)
    assert np.array_equal(part(6, 2000), first)


def test_parameter_file_is_read_as_the_model_reads_it(tmp_path):
    path = tmp_path / "parameters"
    model.write_parameters(path, with_changes(lag_k0_ns=52.0, ota1_gain_db=56.0))
    path.write_text("# a comment\n\n" + path.read_text().replace("lag_k0_ns 52.0", "lag_k0_ns 52.0  # with C_k's resistor"))
    assert model.read_parameters(path) == with_changes(lag_k0_ns=52.0, ota1_gain_db=56.0)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_representative_sets_are_complete(corner):
    values = model.read_parameters(ROOT / "tests" / "cases" / "model" / f"{corner}.params")
    assert set(values) == set(model.IDEAL)


# refusals

@pytest.mark.parametrize("change, message", [
    ("rcfs_in1 4.0\n", "given twice"),
    ("rcfs_in3 4.0\n", "unknown parameter"),
    ("lag_in1_ns 16 ns\n", "a name and a value"),
])
def test_bad_parameter_file_fails(tmp_path, change, message):
    path = tmp_path / "parameters"
    model.write_parameters(path, model.IDEAL)
    path.write_text(path.read_text() + change)
    with pytest.raises(MeasurementError, match=message):
        model.read_parameters(path)


def test_garbled_or_missing_value_fails(tmp_path):
    path = tmp_path / "parameters"
    model.write_parameters(path, model.IDEAL)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(["rcfs_in1 4.0x"] + lines[1:]) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        model.read_parameters(path)
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasurementError, match="gives no rcfs_in1"):
        model.read_parameters(path)
    with pytest.raises(MeasurementError, match="no parameter file"):
        model.read_parameters(tmp_path / "none")


@pytest.mark.parametrize("conditions, message", [
    (dict(parameters=None), "block parameters"),
    (dict(temp=85.0), "27 of temp"),
    (dict(vdd=3.0), "3.3 of vdd"),
    (dict(rc="fast"), "rc must be"),
    (dict(rc=0.0), "rc must be"),
    (dict(kit="nokit"), "no condition kit"),
    (dict(parameters={**model.IDEAL, "rcfs_in3": 4.0}), "unknown"),
])
def test_source_refuses_bad_conditions(conditions, message):
    with pytest.raises(MeasurementError, match=message):
        source(**conditions)


def test_code_out_of_range_fails():
    with pytest.raises(MeasurementError, match="outside 0 to 31"):
        source()(32, 100)


def test_command_without_block_parameters_fails(tmp_path):
    table = tmp_path / "nominal.csv"
    trim.write_nominal(table, [(code, (-60.0,) * len(trim.BANDS), 0.5) for code in trim.CODES], "tests/test_trim_model.py")
    result = subprocess.run([sys.executable, "-m", "nosdm.trim", "--source", "model", "--nominal", str(table),
                             "--at", "corner=tt", "--at", "temp=27", "--at", "vdd=3.3"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("trim: ") and "parameters=FILE" in result.stderr


# search

def test_search_on_the_model_lands_on_the_fast_side():
    codes = [15, *range(19, 24)]
    table = {}
    for code in codes:
        figure = trim.measure(source(rc="nominal"), code, CYCLES)
        table[code] = (tuple(band - 10 * math.log10(figure.tone.power) for band in figure.band_db), figure.tone.amplitude)
    part = source(rc=0.90)
    code, *_ = trim.search(part, table, codes=codes, coarse_cycles=CYCLES, fine_cycles=CYCLES, fine_count=2)
    assert part.rc_nearest_code == 21
    assert abs(code - 21) <= 1


# figure against rc

def load_trim_slope():
    spec = importlib.util.spec_from_file_location("trim_slope", ROOT / "scripts" / "trim_slope.py")
    trim_slope = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(trim_slope)
    return trim_slope


@pytest.mark.parametrize("per_percent", [0.1, -0.2])
def test_slope_per_percent_of_rc(per_percent):
    factors = [0.94, 0.97, 1.0, 1.03, 1.06]
    values = [-62.0 + per_percent * 100 * (factor - 1) for factor in factors]
    assert load_trim_slope().slope(factors, values) == pytest.approx(per_percent)


def test_slope_needs_two_factors():
    with pytest.raises(MeasurementError, match="two RC factors"):
        load_trim_slope().slope([1.0], [-62.0])


def test_figures_without_a_tone_fail():
    def silent(code, cycles):
        return np.arange(cycles) % 2
    with pytest.raises(trim.TrimError, match="no tone"):
        load_trim_slope().figures(silent, 15, CYCLES, [trim.WINDOW])


def test_window_can_be_moved():
    resolution = model.FS / CYCLES
    psd = np.ones(CYCLES // 2 + 1)
    psd[int(100e3 / resolution) + 1:] = 1e3
    assert trim.window_mean(psd, CYCLES, 107.0) == pytest.approx(1)
    assert trim.window_mean(psd, CYCLES, 107.0, window=(100e3, 200e3)) == pytest.approx(1e3, rel=1e-3)
