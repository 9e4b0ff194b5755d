import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import standin
from nosdm import trim

ROOT = Path(__file__).parents[1]
CYCLES = 1 << 16
FS = trim.FS

spec = importlib.util.spec_from_file_location("trim_nominal", ROOT / "scripts" / "trim_nominal.py")
trim_nominal = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_nominal)


def sine(amplitude, frequency=107.3, cycles=CYCLES, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(cycles) / FS + phase)


def first_order(samples):
    state, bits = 0.0, np.empty(len(samples), dtype=np.uint8)
    for n, value in enumerate(samples.tolist()):
        bits[n] = state >= 0
        state += value - (2.0 * bits[n] - 1)
    return bits


def shaped_noise(sigma, cycles=CYCLES, seed=11):
    """White gaussian noise through (1 - z^-1)^2, so its one-sided density is 2 sigma^2 / fs (2 sin(pi f / fs))^4."""
    white = np.random.default_rng(seed).normal(0, sigma, cycles + 2)
    return white[2:] - 2 * white[1:-1] + white[:-2]


def shaped_density(sigma, cycles, tone_frequency=107.0):
    resolution = FS / cycles
    bins = np.arange(int(math.ceil(trim.WINDOW[0] / resolution)), int(trim.WINDOW[1] / resolution) + 1)
    return np.mean(2 * sigma**2 / FS * (2 * np.sin(np.pi * bins * resolution / FS)) ** 4)


def settled(bits):
    return np.concatenate([np.zeros(trim.SETTLE_CYCLES, dtype=np.uint8), np.asarray(bits, dtype=np.uint8)])


def fresh(rc_corner, **options):
    """A capture source that starts every capture from rest, so the figures do not depend on the order of the codes."""
    def capture(code, cycles):
        return standin.Part(rc_corner, **options)(code, cycles)
    return capture


@pytest.fixture(scope="session")
def nominal(tmp_path_factory):
    rows = trim_nominal.nominal_rows(standin.capture_source("tt", rc="nominal"), CYCLES)
    path = tmp_path_factory.mktemp("nominal") / "nominal.csv"
    trim.write_nominal(path, rows, "tests/test_trim.py from the stand-in at nominal RC")
    return path


def test_nominal_table_round_trip(nominal):
    table = trim.read_nominal(nominal)
    assert sorted(table) == list(trim.CODES)
    assert all(amplitude == pytest.approx(0.5, rel=1e-3) for _, amplitude in table.values())
    # k0 follows the code, so the nominal moves by several dB over the codes
    assert all(high - low > 2 for high, low in zip(table[31][0], table[11][0]))


def test_nominal_table_refuses_a_railed_capture():
    with pytest.raises(trim.TrimError):
        trim_nominal.nominal_rows(railed_at(set(), standin.capture_source("tt", rc="nominal")), CYCLES)


def short_search(capture, nominal, **options):
    return trim.search(capture, trim.read_nominal(nominal), coarse_cycles=CYCLES, fine_cycles=CYCLES, **options)


# tone

@pytest.mark.parametrize("amplitude", [0.5, 0.25])
def test_tone_power_of_a_sine(amplitude):
    found = trim.tone(trim.spectrum(sine(amplitude) + np.random.default_rng(2).normal(0, 1e-3, CYCLES)), CYCLES)
    assert 10 * math.log10(found.power / (amplitude**2 / 2)) == pytest.approx(0, abs=0.1)
    assert found.frequency == pytest.approx(107.3, abs=0.2)


def test_tone_power_of_a_bitstream():
    bits = first_order(sine(0.5))
    found = trim.tone(trim.spectrum(trim.bitstream(settled(bits), CYCLES, 15)), CYCLES)
    assert found.dbfs == pytest.approx(20 * math.log10(0.5), abs=0.1)


def test_no_tone_is_found_in_noise():
    assert trim.tone(trim.spectrum(np.random.default_rng(4).normal(0, 0.1, CYCLES)), CYCLES) is None


# window figure

@pytest.mark.parametrize("cycles", [CYCLES, 1 << 20])
def test_shaped_noise_density(cycles):
    noise = shaped_noise(0.1, cycles)
    measured = trim.window_mean(trim.spectrum(noise), cycles, 107.0)
    assert 10 * math.log10(measured / shaped_density(0.1, cycles)) == pytest.approx(0, abs=0.3)


def test_doubled_noise_reads_six_db_higher():
    low = trim.window_mean(trim.spectrum(shaped_noise(0.1)), CYCLES, 107.0)
    high = trim.window_mean(trim.spectrum(shaped_noise(0.2)), CYCLES, 107.0)
    assert 10 * math.log10(high / low) == pytest.approx(6.02, abs=0.01)


def test_figure_is_taken_against_the_tone():
    samples = sine(0.5) + shaped_noise(0.01)
    psd = trim.spectrum(samples)
    figure = 10 * math.log10(trim.window_mean(psd, CYCLES, 107.3) / trim.tone(psd, CYCLES).power)
    assert figure == pytest.approx(10 * math.log10(shaped_density(0.01, CYCLES) / 0.125), abs=0.3)


def harmonic_lines(cycles):
    resolution = FS / cycles
    psd = np.ones(cycles // 2 + 1)
    psd[np.round(np.arange(150, 1000) * 107.0 / resolution).astype(int)] = 1e4
    return psd


def test_harmonics_are_left_out_where_resolved():
    assert trim.window_mean(harmonic_lines(1 << 20), 1 << 20, 107.0) == pytest.approx(1)
    assert trim.window_mean(harmonic_lines(1 << 20), 1 << 20, 109.0) > 10


def test_unresolved_harmonics_stay_in():
    assert trim.window_mean(harmonic_lines(CYCLES), CYCLES, 107.0) > 10


# refusals

def test_truncated_capture_fails():
    with pytest.raises(trim.TrimError, match="holds"):
        trim.bitstream(np.ones(trim.SETTLE_CYCLES + CYCLES - 1), CYCLES, 15)


def test_truncated_capture_in_the_sweep_fails(nominal):
    part = standin.Part(1.0)

    def capture(code, cycles):
        bits = part(code, cycles)
        return bits[:-1] if code == 20 else bits

    with pytest.raises(trim.TrimError, match="code 20 holds"):
        short_search(capture, nominal)


@pytest.mark.parametrize("value", [2, -1, 0.5, np.nan])
def test_garbled_bits_fail(value):
    bits = settled(first_order(sine(0.5))).astype(float)
    bits[trim.SETTLE_CYCLES + 100] = value
    with pytest.raises(trim.TrimError, match="only 0 and 1"):
        trim.bitstream(bits, CYCLES, 15)


def test_two_dimensional_capture_is_refused():
    bits = settled(first_order(sine(0.5)))
    with pytest.raises(trim.TrimError, match="2 dimensions"):
        trim.bitstream(bits.reshape(2, -1), CYCLES // 2, 15)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "code15.bits").write_text("0110\n10x1\n")
    with pytest.raises(trim.TrimError, match="'x' at bit 6"):
        trim.file_source(tmp_path)(15, 8)


def test_capture_without_the_tone_fails(nominal):
    with pytest.raises(trim.TrimError, match="no tone"):
        short_search(standin.Part(1.0, amplitude=0.0), nominal)


@pytest.mark.parametrize("options", [dict(amplitude=0.3), dict(tone=112.0)])
def test_tone_off_its_condition_fails(nominal, options):
    with pytest.raises(trim.TrimError, match="the tone is at"):
        short_search(standin.Part(1.0, **options), nominal)


@pytest.mark.parametrize("change", ["header", "missing", "repeated", "garbled"])
def test_bad_nominal_table_fails(nominal, tmp_path, change):
    lines = Path(nominal).read_text().splitlines()
    if change == "header":
        lines = lines[1:]
    elif change == "missing":
        del lines[10]
    elif change == "repeated":
        lines[10] = lines[11]
    else:
        lines[10] = lines[10].replace(",", ";")
    path = tmp_path / "nominal.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(trim.TrimError):
        trim.read_nominal(path)


def test_short_capture_does_not_resolve_the_tone():
    with pytest.raises(trim.TrimError, match="does not resolve"):
        trim.tone(np.ones((1 << 12) // 2 + 1), 1 << 12)


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "nosdm.trim", *arguments], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("content", ["01" * 100, "0120" * 10000])
def test_command_refuses_a_bad_file_with_an_exit_code(nominal, tmp_path, content):
    (tmp_path / "code15.bits").write_text(content)
    result = run_command("--source", f"files:{tmp_path}", "--nominal", str(nominal))
    assert result.returncode != 0
    assert result.stderr.startswith("trim: ") and "holds" in result.stderr


def test_command_refuses_a_missing_source(nominal):
    result = run_command("--source", "nokit_model:capture_source", "--nominal", str(nominal))
    assert result.returncode != 0
    assert "nokit_model" in result.stderr


# overload

def test_longest_run_of_a_capture():
    bits = [0] * trim.SETTLE_CYCLES + [1, 0, 0, 0, 1, 1] * 11000
    figure = trim.measure(lambda code, cycles: bits[:cycles], 15, 1 << 16, 107.0)
    assert figure.longest_run == 3


def test_overload_marks_a_shifted_tone_either_way():
    reference = trim.Tone(107.0, 0.125)
    for power in (0.125 * 10**0.15, 0.125 * 10**-0.15):
        figure = trim.Figure(3, CYCLES, -60.0, trim.Tone(107.0, power), 5)
        assert "dB from the mid code" in trim.overload(figure, reference)
    assert trim.overload(trim.Figure(3, CYCLES, -60.0, trim.Tone(107.0, 0.126), 5), reference) == ""


def railed_at(codes, source):
    """Code 0 railed for its whole capture, and any other listed code stuck high half-way through."""
    def capture(code, cycles):
        bits = source(code, cycles).copy()
        if code == 0:
            bits[:] = 1
        elif code in codes:
            bits[len(bits) // 2:] = 1
        return bits
    return capture


def test_railed_codes_are_passed_over(nominal):
    clean = short_search(standin.Part(1.0), nominal, fine_count=3)
    railed = short_search(railed_at({0, 22}, standin.Part(1.0)), nominal, fine_count=3)
    overloaded = {figure.code: figure.overload for figure in railed[2] if figure.overload}
    assert sorted(overloaded) == [0, 22]
    assert "equal bits" in overloaded[0]
    assert railed[0] == clean[0]
    assert [figure.distance_db for figure in railed[3]] == [figure.distance_db for figure in clean[3]]


def test_code_after_an_overload_starts_clean():
    # both integrators left at their limits, as an overloaded code leaves them
    railed = standin.Part(1.0)
    railed.state = (standin.LIMIT, standin.LIMIT, 1.0)
    after = trim.measure(railed, 15, CYCLES, 107.0)
    alone = trim.measure(standin.Part(1.0), 15, CYCLES, 107.0)
    assert after.longest_run == alone.longest_run
    assert after.window_db == pytest.approx(alone.window_db, abs=0.3)
    assert 10 * math.log10(after.tone.power / alone.tone.power) == pytest.approx(0, abs=0.01)


# pick

@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_in_either_order(order):
    distances = {5: 0.31, 6: -0.12, 7: 0.20, 8: -0.50}
    figures = [trim.Figure(code, CYCLES, 0.0, None, 5, distance_db=distance) for code, distance in distances.items()][::order]
    assert trim.nearest(figures) == 6


@pytest.mark.parametrize("order", [1, -1])
def test_overloaded_code_is_never_picked(order):
    figures = [trim.Figure(5, CYCLES, 0.0, None, 5, distance_db=0.01, overload="40 equal bits in a row"),
               trim.Figure(6, CYCLES, 0.0, None, 5, distance_db=0.3)][::order]
    assert trim.nearest(figures) == 6


def test_tie_goes_to_the_lower_code():
    figures = [trim.Figure(code, CYCLES, 0.0, None, 5, distance_db=distance) for code, distance in ((9, 0.1), (8, -0.1))]
    assert trim.nearest(figures) == 8


def test_search_does_not_depend_on_the_order_of_the_codes(nominal):
    forward = short_search(fresh(1.0), nominal, codes=range(10, 21), fine_count=2)
    backward = short_search(fresh(1.0), nominal, codes=range(20, 9, -1), fine_count=2)
    assert forward[0] == backward[0]


@pytest.mark.parametrize("corner", ["tt", pytest.param("ss_cold", marks=pytest.mark.xfail(
    strict=True, reason="the stand-in's ss_cold part takes the far root: code 17 against the RC-nearest 6, "
    "with the fine pass on three codes at 2^16 cycles")), "ff_hot"])
def test_search_lands_near_the_rc_nearest_code(nominal, corner):
    part = standin.capture_source(corner)
    code, *_ = short_search(part, nominal)
    assert abs(code - part.rc_nearest_code) <= 1


# stand-in

def test_standin_follows_the_ideal_loop():
    spec = importlib.util.spec_from_file_location("lag_cost", ROOT / "scripts" / "lag_cost.py")
    lag_cost = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lag_cost)
    cycles = 4096
    reference = lag_cost.simulate(dict(in1=0, dac1=0, in2=0, dac2=0, k0=0), cycles)
    bits = 2.0 * standin.Part(1.0, delay_ns=0.0, tone=7 * FS / cycles)(15, cycles) - 1
    assert np.array_equal(bits[8:], reference[8:])


def test_standin_rc_nearest_codes():
    assert [standin.capture_source(corner).rc_nearest_code for corner in ("tt", "ss_cold", "ff_hot")] == [15, 6, 27]


def test_shape_distance_sees_a_tilt_that_the_mean_hides():
    assert trim.shape_distance((-62.0, -61.0, -60.0, -59.0), (-62.0, -61.0, -60.0, -59.0)) == 0.0
    assert trim.shape_distance((1.0, -1.0, 1.0, -1.0), (0.0, 0.0, 0.0, 0.0)) == pytest.approx(1.0)
    assert trim.shape_distance((0.0, 0.0, 0.0, 0.0), (0.5, 0.5, 0.5, 0.5)) == pytest.approx(0.5)


def test_shape_distance_needs_every_band():
    with pytest.raises(trim.TrimError, match="bands"):
        trim.shape_distance((0.0, 0.0, 0.0), (0.0, 0.0, 0.0, 0.0))


# captures side by side

class FromRest:
    """A stand-in part started from rest at every capture, captured side by side when independent."""

    def __init__(self, independent):
        self.independent = independent

    def __call__(self, code, cycles):
        return standin.Part(1.0)(code, cycles)


def test_side_by_side_captures_give_the_same_search(nominal):
    one_by_one = short_search(FromRest(False), nominal, fine_count=3)
    side_by_side = short_search(FromRest(True), nominal, fine_count=3)
    assert side_by_side[0] == one_by_one[0]
    for alone, together in zip(one_by_one[2] + one_by_one[3], side_by_side[2] + side_by_side[3]):
        assert (together.code, together.distance_db, together.overload) == (alone.code, alone.distance_db, alone.overload)


@pytest.mark.parametrize("independent", [False, True])
def test_captures_keep_their_order_and_first_failure(independent):
    def capture(code):
        if code in (3, 9):
            raise trim.TrimError(f"capture {code} failed")
        return 2 * code

    assert trim.in_order(FromRest(independent), capture, range(3)) == [0, 2, 4]
    with pytest.raises(trim.TrimError, match="capture 3"):
        trim.in_order(FromRest(independent), capture, range(12))


def test_workers_follow_the_cpus_this_process_may_use(monkeypatch):
    monkeypatch.setattr(trim.os, "sched_getaffinity", lambda pid: {0, 5, 6})
    assert trim.workers() == 3


def test_production_procedure_imports_no_bench_code():
    code = "import sys, nosdm.production; print(' '.join(sorted(sys.modules)))"
    loaded = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    benches = {"nosdm.blocks", "nosdm.loopgain", "nosdm.noise", "nosdm.rctrim", "nosdm.spice", "nosdm.trimmed", "nosdm.trimrun"}
    assert "nosdm.production" in loaded
    assert not benches & set(loaded)
