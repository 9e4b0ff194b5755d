import re
from pathlib import Path

import numpy as np
import pytest

from benches import powerdown
from nosdm import settle, wake
from nosdm.density import FIRST_EDGE, PERIOD
from nosdm.netlist import subcircuits
from nosdm.waves import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
LIMIT = 64
VCM = 1.65
HIGH = 1.2
GRID = 50e-9


def record(path, bits, common_error):
    """A wake-up record as the deck writes it, each bit held by the register and each common-mode error
    held around its own sample time."""
    cycles = len(bits)
    time = np.arange(0, FIRST_EDGE + PERIOD * (cycles + 1.5), GRID)
    register_cycle = np.clip(np.floor((time - FIRST_EDGE) / PERIOD - 0.75).astype(int), 0, cycles - 1)
    common_cycle = np.clip(np.floor((time - FIRST_EDGE) / PERIOD - 0.25).astype(int), 0, cycles - 1)
    register = HIGH * np.asarray(bits, dtype=float)[register_cycle]
    common = VCM + np.asarray(common_error, dtype=float)[common_cycle]
    columns = [register, common + 0.3, common - 0.3, common + 0.1, common - 0.1, np.full(len(time), VCM)]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]), fmt="%.9e")
    return path


def edge(cycle):
    """Rising clock edge of a cycle."""
    return FIRST_EDGE + PERIOD * cycle


def stray(cycles, spans):
    """Common-mode error settled everywhere but in the given spans of cycles."""
    error = np.full(cycles, 0.01)
    for first, last in spans:
        error[first:last + 1] = 0.2
    return error


def alternating(cycles):
    return np.arange(cycles) % 2


# mean current

def test_mean_current_of_a_constant_and_a_ramp():
    time = np.linspace(0, 1e-6, 11)
    assert wake.mean_current(time, np.full(11, -3e-9), 0.2e-6, 0.9e-6) == pytest.approx(-3e-9)
    assert wake.mean_current(time, time * 1e-3, 0.25e-6, 0.75e-6) == pytest.approx(0.5e-9)


def test_mean_current_weights_by_time_not_by_point():
    # dense points while the current is low must not pull the mean down
    time = np.concatenate([np.linspace(0, 0.5e-6, 1001), [1e-6]])
    current = np.where(time <= 0.5e-6, 1.0, 3.0)
    current[-2] = 1.0
    # 1 over the first half, a ramp from 1 to 3 over the second; the mean of the points is about 1
    mean = wake.mean_current(time, current, 0, 1e-6)
    assert mean == pytest.approx(1.5, rel=1e-3)


def test_mean_current_refuses_a_window_outside_the_record_or_empty():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        wake.mean_current(time, np.ones(11), 0.5e-6, 1.5e-6)
    with pytest.raises(MeasurementError):
        wake.mean_current(time, np.ones(11), 0.5e-6, 0.5e-6)


def test_idle_currents_are_drawn_current_with_their_units(tmp_path, monkeypatch):
    monkeypatch.setattr(powerdown, "WINDOW", (1e-6, 2e-6))
    time = np.linspace(0, 3e-6, 31)
    columns = [np.full(31, -40e-9), np.full(31, -2.5e-6), np.full(31, 2.0e-6), np.full(31, -1e-9)]
    path = tmp_path / "supplies.txt"
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))
    figures = powerdown.idle_currents(path)
    assert figures["vdda_pd_na"] == pytest.approx(40)
    assert figures["vrefp_pd_ua"] == pytest.approx(2.5)
    assert figures["vrefn_pd_ua"] == pytest.approx(-2.0)
    assert figures["vddd_pd_na"] == pytest.approx(1)


def test_idle_currents_refuse_a_garbled_record(tmp_path):
    path = tmp_path / "supplies.txt"
    path.write_text("0 -1e-9 0 -2e-6 0 2e-6\n1e-6 -1e-9 1e-6 nan 1e-6 2e-6\n")
    with pytest.raises(MeasurementError):
        powerdown.idle_currents(path)


# wake-up count

def test_cycles_after_an_edge():
    assert wake.first_cycle_after(edge(24) - 0.3e-6) == 24
    assert wake.first_cycle_after(edge(24)) == 24
    assert wake.first_cycle_after(edge(24) + 1e-9) == 25


def test_wake_counts_each_stretch_alone(tmp_path):
    cycles = 300
    bits = alternating(cycles)
    # pd from cycle 10 to 20, common mode out until 5 cycles after; pulse at 150, out until 40 after
    error = stray(cycles, [(10, 24), (150, 190)])
    path = record(tmp_path / "wake.txt", bits, error)
    fall, pulse_rise, pulse_fall = edge(20) - 0.3e-6, edge(149) + 0.3e-6, edge(150) + 0.2e-6
    counts = wake.wake_cycles(path, [(fall, pulse_rise), (pulse_fall, None)], cycles)
    assert counts == [5, 40]


def test_wake_counts_in_the_other_order(tmp_path):
    cycles = 300
    error = stray(cycles, [(10, 59), (150, 154)])
    path = record(tmp_path / "wake.txt", alternating(cycles), error)
    counts = wake.wake_cycles(path, [(edge(20) - 0.3e-6, edge(149) + 0.3e-6), (edge(150) + 0.2e-6, None)], cycles)
    assert counts == [40, 4]


def test_wake_at_and_past_the_limit(tmp_path):
    cycles = powerdown.CYCLES
    for settled in (LIMIT, LIMIT + 1):
        error = stray(cycles, [(0, 24 + settled - 1)])
        path = record(tmp_path / "wake.txt", alternating(cycles), error)
        assert wake.wake_cycles(path, [(edge(24) - 0.3e-6, None)], cycles) == [settled]


def test_wake_waits_for_the_density(tmp_path):
    cycles = 200
    # ones after the fall, alternating from cycle 50: the first window within 0.05 of one half starts at 43
    bits = np.concatenate([np.zeros(20, dtype=int), np.ones(30, dtype=int), alternating(cycles - 50)])
    path = record(tmp_path / "wake.txt", bits, np.full(cycles, 0.01))
    assert wake.wake_cycles(path, [(edge(20) - 0.3e-6, None)], cycles) == [23]


def test_wake_that_never_settles_fails(tmp_path):
    cycles = 150
    path = record(tmp_path / "wake.txt", np.ones(cycles, dtype=int), np.full(cycles, 0.01))
    with pytest.raises(MeasurementError):
        wake.wake_cycles(path, [(edge(10), None)], cycles)


def test_wake_refuses_a_stretch_outside_the_record(tmp_path):
    cycles = 150
    path = record(tmp_path / "wake.txt", alternating(cycles), np.full(cycles, 0.01))
    with pytest.raises(MeasurementError):
        wake.wake_cycles(path, [(edge(160), None)], cycles)
    with pytest.raises(MeasurementError):
        wake.wake_cycles(path, [(edge(20), edge(10))], cycles)


def test_wake_refuses_a_garbled_record(tmp_path):
    cycles = 150
    path = record(tmp_path / "wake.txt", alternating(cycles), np.full(cycles, 0.01))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        wake.wake_cycles(path, [(edge(10), None)], cycles)


# bench timing

def clock_high(time):
    return 0 < (time - FIRST_EDGE) % PERIOD < PERIOD / 2


def test_pd_edges_fall_in_the_phases_that_the_bench_means():
    assert not clock_high(powerdown.PD_RISE) and not clock_high(powerdown.PD_FALL)
    assert clock_high(powerdown.PULSE_RISE) and clock_high(powerdown.PULSE_FALL)
    assert powerdown.PULSE_FALL - powerdown.PULSE_RISE < PERIOD
    assert powerdown.WINDOW[1] <= powerdown.PD_FALL and powerdown.WINDOW[0] - powerdown.PD_RISE >= 8 * PERIOD


def test_each_wake_up_has_its_limit_window_and_margin():
    stretches = [(powerdown.PD_FALL, powerdown.PULSE_RISE), (powerdown.PULSE_FALL, None)]
    for fall, end in stretches:
        last = powerdown.CYCLES if end is None else wake.first_cycle_after(end)
        assert last - wake.first_cycle_after(fall) >= LIMIT + settle.WINDOW + 3


def test_deck_runs_just_past_the_last_sample():
    stop = re.findall(r"(?m)^\.tran \S+ ([\d.]+)u\b", (ROOT / "benches/powerdown.sp").read_text())
    last_sample = FIRST_EDGE + PERIOD * (powerdown.CYCLES - 1 + 1.25)
    assert len(stop) == 1 and last_sample <= float(stop[0]) * 1e-6 <= last_sample + PERIOD


def test_pd_and_bench_current_move_together():
    pd = re.fullmatch(r"vpd pds 0 pwl\((.*)\)", powerdown.pd_source())[1].split()
    current = re.fullmatch(r"ibias gen ibias pwl\((.*)\)", powerdown.bench_current())[1].split()
    pd_times = [float(word) for word in pd[0::2]]
    current_times = [float(word) for word in current[0::2]]
    assert pd_times == sorted(pd_times) and current_times == sorted(current_times)
    high = [float(time) for time, level in zip(pd[0::2], pd[1::2]) if level == "{vddd}"]
    off = [float(time) for time, level in zip(current[0::2], current[1::2]) if float(level) == 0]
    assert high == pytest.approx([powerdown.PD_RISE + powerdown.EDGE, powerdown.PD_FALL,
                                  powerdown.PULSE_RISE + powerdown.EDGE, powerdown.PULSE_FALL], abs=1e-12)
    assert off == pytest.approx([powerdown.PD_RISE + powerdown.CURRENT_RAMP, powerdown.PD_FALL,
                                 powerdown.PULSE_RISE + powerdown.CURRENT_RAMP, powerdown.PULSE_FALL], abs=1e-12)


def test_every_bench_holds_pd_low_through_the_pin_resistance():
    ports, _ = subcircuits((ROOT / "cells/sdm.spice").read_text())["sdm"]
    assert "pd" in ports
    drive = (ROOT / "benches/sdm_drive.inc").read_text()
    instance = re.findall(r"(?m)^xdut (.*) sdm$", drive)
    assert len(instance) == 1 and len(instance[0].split()) == len(ports)
    assert instance[0].split()[ports.index("pd")] == "pd"
    assert re.search(r"(?m)^vpd pds 0 0$", drive) and re.search(r"(?m)^rpd pds pd \{rsrc\}$", drive)
    for deck in (ROOT / "benches").glob("*.sp"):
        assert not re.search(r"(?m)^x\S* .* sdm$", deck.read_text()), f"{deck.name} holds its own sdm instance"
