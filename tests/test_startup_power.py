import re
from pathlib import Path

import numpy as np
import pytest

from nosdm import settle
from nosdm.density import FIRST_EDGE, PERIOD
from nosdm.waves import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
LIMIT = 64
VCM = 1.65
HIGH = 1.2
GRID = 50e-9


def stop_time(deck):
    found = re.findall(r"(?m)^\.tran \S+ ([\d.]+)u\b", (ROOT / "benches" / deck).read_text())
    assert len(found) == 1
    return float(found[0]) * 1e-6


def first_cycle():
    return int(np.ceil((0.9 * settle.RAMP_END - FIRST_EDGE) / PERIOD))


def record(path, bits, common_error, stop=None):
    """A start-up record as the deck writes it: each bit held by the register around its sample, each
    common-mode error held around its own sample time."""
    stop = stop_time("startup.sp") if stop is None else stop
    time = np.arange(0, stop + GRID / 2, GRID)
    register_cycle = np.clip(np.floor((time - FIRST_EDGE) / PERIOD - 0.75).astype(int), 0, len(bits) - 1)
    common_cycle = np.clip(np.floor((time - FIRST_EDGE) / PERIOD - 0.25).astype(int), 0, len(bits) - 1)
    register = HIGH * np.asarray(bits, dtype=float)[register_cycle]
    common = VCM + np.asarray(common_error, dtype=float)[common_cycle]
    columns = [register, common + 0.3, common - 0.3, common + 0.1, common - 0.1, np.full(len(time), VCM)]
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows, fmt="%.9e")
    return path


def alternating(cycles):
    return np.arange(cycles) % 2


def common_mode_until(cycle, cycles=settle.CYCLES):
    """Common mode out of tolerance up to and including cycle, then settled."""
    error = np.full(cycles, 0.01)
    error[:cycle + 1] = 0.2
    return error


def test_startup_deck_runs_just_past_the_last_sample():
    last_sample = FIRST_EDGE + PERIOD * (settle.CYCLES - 1 + 1.25)
    assert last_sample <= stop_time("startup.sp") <= last_sample + 2 * PERIOD


def test_startup_record_holds_the_limit_and_its_window():
    assert first_cycle() == 9
    assert settle.CYCLES - settle.WINDOW - first_cycle() >= LIMIT


def test_settle_at_the_limit_is_measured(tmp_path):
    cycle = first_cycle() + LIMIT - 1
    path = record(tmp_path / "startup.txt", alternating(settle.CYCLES), common_mode_until(cycle))
    assert settle.startup_cycles(path) == LIMIT


def test_settle_just_past_the_limit_reads_as_its_count(tmp_path):
    cycle = first_cycle() + LIMIT
    path = record(tmp_path / "startup.txt", alternating(settle.CYCLES), common_mode_until(cycle))
    assert settle.startup_cycles(path) == LIMIT + 1


def test_density_settle_at_and_past_the_limit(tmp_path):
    # ones up to cycle c, alternating after it: the first window within tolerance starts at c - 7
    for settled, figure in ((LIMIT, LIMIT), (LIMIT + 1, LIMIT + 1)):
        ones = first_cycle() + settled + 7
        bits = np.concatenate([np.ones(ones, dtype=int), alternating(settle.CYCLES - ones)])
        path = record(tmp_path / f"startup_{settled}.txt", bits, np.full(settle.CYCLES, 0.01))
        assert settle.startup_cycles(path) == figure


def test_settle_beyond_the_record_is_refused(tmp_path):
    latest = settle.CYCLES - settle.WINDOW - first_cycle()
    path = record(tmp_path / "last.txt", alternating(settle.CYCLES), common_mode_until(first_cycle() + latest - 1))
    assert settle.startup_cycles(path) == latest
    path = record(tmp_path / "late.txt", alternating(settle.CYCLES), common_mode_until(first_cycle() + latest))
    with pytest.raises(MeasurementError, match="did not settle"):
        settle.startup_cycles(path)


def test_startup_that_never_settles_is_refused(tmp_path):
    three_in_four = (np.arange(settle.CYCLES) % 4 != 0).astype(int)
    path = record(tmp_path / "dense.txt", three_in_four, np.full(settle.CYCLES, 0.01))
    with pytest.raises(MeasurementError, match="did not settle"):
        settle.startup_cycles(path)
    path = record(tmp_path / "ones.txt", np.ones(settle.CYCLES, dtype=int), np.full(settle.CYCLES, 0.01))
    with pytest.raises(MeasurementError, match="swings only"):
        settle.startup_cycles(path)
    path = record(tmp_path / "common.txt", alternating(settle.CYCLES), np.full(settle.CYCLES, 0.2))
    with pytest.raises(MeasurementError, match="did not settle"):
        settle.startup_cycles(path)


def test_startup_record_cut_short_is_refused(tmp_path):
    path = record(tmp_path / "short.txt", alternating(settle.CYCLES), np.full(settle.CYCLES, 0.01), stop=100e-6)
    with pytest.raises(MeasurementError, match="outside the record"):
        settle.startup_cycles(path)



def test_garbled_startup_record_is_refused(tmp_path):
    path = record(tmp_path / "startup.txt", alternating(settle.CYCLES), np.full(settle.CYCLES, 0.01))
    original = path.read_text().splitlines()
    lines = list(original)
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a row of numbers"):
        settle.startup_cycles(path)
    lines[500] = " ".join(original[500].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="finite numbers"):
        settle.startup_cycles(path)

def power_windows():
    text = (ROOT / "benches" / "power.sp").read_text()
    return {(float(low), float(high)) for low, high in re.findall(r"(?m)^meas tran \w+ avg \S+ from=([\d.]+)u to=([\d.]+)u$", text)}


def test_power_averages_whole_cycles_up_to_the_end_of_the_run():
    windows = power_windows()
    assert len(windows) == 1
    low, high = windows.pop()
    edges = [(value * 1e-6 - FIRST_EDGE) / PERIOD for value in (low, high)]
    assert all(edge == pytest.approx(round(edge)) for edge in edges)
    assert round(edges[1] - edges[0]) == 16 and round(edges[0]) == 8
    assert high * 1e-6 == pytest.approx(stop_time("power.sp"))
