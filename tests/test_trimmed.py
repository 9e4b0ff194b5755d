import math
from pathlib import Path

import numpy as np
import pytest

from nosdm.netlist import inner_nets, subcircuits
from nosdm.trimmed import build, clock_pwl, node_range, node_watch, physical, set_param, settled_peak, step_floor
from nosdm.waves import MeasurementError

CELLS = """.subckt inner a b vdd
xm1 a b mid vdd sg13_hv_pmos w=1u l=1u
xr1 mid vdd vdd rppd w=0.5u l=10u b=0
cw_mid mid 0 5f
.ends inner
.subckt top in out vdd
xa in node vdd inner
xb node out
+ vdd inner
c1 node 0 1f
.ends top
"""


def test_subcircuits_join_continuation_lines():
    cells = subcircuits(CELLS)
    assert cells["top"][0] == ["in", "out", "vdd"]
    assert "xb node out vdd inner" in cells["top"][1]


def test_inner_nets_walk_down_the_hierarchy():
    assert inner_nets(CELLS, "top", "xdut.") == ["xdut.xa.mid", "xdut.xb.mid", "xdut.node"]


def test_inner_nets_refuse_a_missing_cell():
    with pytest.raises(MeasurementError):
        inner_nets(CELLS, "sdm", "xdut.")


def test_step_floor_finds_the_shortest_step():
    assert step_floor(np.array([0, 1e-9, 1e-9 + 1e-19, 2e-9])) == pytest.approx(1e-19)
    with pytest.raises(MeasurementError):
        step_floor(np.array([0, 1e-9, 1e-9]))


def test_settled_peak_leaves_out_the_edge_windows():
    time = np.arange(0, 2e-6, 1e-9)
    difference = np.full(len(time), 0.3)
    difference[(time >= 0.5e-6) & (time < 0.51e-6)] = -0.9
    difference[(time >= 1.5e-6) & (time < 1.51e-6)] = 0.8
    assert settled_peak(time, difference, [0.5e-6, 1.5e-6]) == pytest.approx(0.3)
    assert settled_peak(time, difference, [1.5e-6]) == pytest.approx(0.9)
    assert settled_peak(time, difference, [0.5e-6]) == pytest.approx(0.8)


def test_set_param_needs_exactly_one_line():
    assert ".param code=6" in set_param(".param code=15\n", "code", 6)
    with pytest.raises(MeasurementError):
        set_param(".param xin=0\n", "code", 6)


def test_node_watch_saves_and_reports_every_net():
    nets = [f"xdut.n{index}" for index in range(50)]
    saves, report = node_watch(nets)
    assert sum(line.count("v(") for line in saves) == 50
    assert sum(line.count("xdut.") for line in report if line.startswith("foreach")) == 50
    assert "print node_low_v node_high_v" in report




def pulse(time, delay=0.5e-6, rise=1e-9, fall=1e-9, width=499e-9, period=1e-6):
    phase = (time - delay) % period if time >= delay else -1
    if phase < 0:
        return 0.0
    if phase < rise:
        return phase / rise
    if phase < rise + width:
        return 1.0
    if phase < rise + width + fall:
        return 1 - (phase - rise - width) / fall
    return 0.0


def test_clock_pwl_is_the_pulse_it_replaces():
    points = clock_pwl(0.5e-6, 1e-9, 1e-9, 499e-9, 1e-6, 5e-6)
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points], dtype=float)
    assert np.all(np.diff(times) > 0)
    probe = np.linspace(0, 4.9e-6, 20011)
    assert np.max(np.abs(np.interp(probe, times, levels) - [pulse(time) for time in probe])) < 1e-6
    before = times[(times > 0.45e-6) & (times < 0.5e-6)]
    assert len(before) == 5 and before[-1] == pytest.approx(0.4996e-6)


def test_build_refuses_a_clock_it_cannot_read(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "sdm_drive.inc").write_text("vclk clks 0 sin(0 1 1meg)\n")
    (benches / "modulator.sp").write_text("title\n.include ../cells/sdm.spice\n.include sdm_drive.inc\n.tran 250n 321u 0 50n\nrun\n")
    (tmp_path / "cells").mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasurementError):
        build(str(benches / "modulator.sp"), "", "", {})


def bench_with_zero_state(tmp_path, monkeypatch, zero_state):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "sdm_drive.inc").write_text("vclk clks 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)\n")
    if zero_state is not None:
        (benches / "zero_state.inc").write_text(zero_state)
    (benches / "modulator.sp").write_text("title\n.include ../cells/sdm.spice\n.include sdm_drive.inc\n"
                                          ".include zero_state.inc\n.tran 250n 3u 0 5n\nrun\n")
    (tmp_path / "cells").mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return str(benches / "modulator.sp")


def test_build_writes_the_zero_state_into_the_deck(tmp_path, monkeypatch):
    deck = build(bench_with_zero_state(tmp_path, monkeypatch, ".ic v(xdut.xret.slave)=0\n"), "", "", {})
    assert ".ic v(xdut.xret.slave)=0" in deck and ".include zero_state.inc" not in deck


def test_build_refuses_a_missing_include(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError):
        build(bench_with_zero_state(tmp_path, monkeypatch, None), "", "", {})


def test_every_zero_state_sets_both_retimer_latches():
    text = (Path(__file__).resolve().parents[1] / "benches/zero_state.inc").read_text()
    for node in ("xret.master_in", "xret.master_out", "xret.master_fb", "xret.slave", "xret.slave_b", "qr", "qrb"):
        assert f"v(xdut.{node})=" in text


def watch_log(low="-2.000000e-01", high="3.400000e+00", lowest="xdut.xi1.sp", highest="xdut.xi2.x2p"):
    return (f"No. of Data Rows : 232\nnode_low_v = {low}\nnode_high_v = {high}\n"
            f"lowest node {lowest}\nhighest node {highest}\nNote: Simulation executed from .control section\n")


@pytest.mark.parametrize("low, high, expected", [("-2.0e-01", "3.4", 0.2), ("-5.0e-02", "3.6", 0.3), ("0.1", "3.2", 0.0)])
def test_node_range_takes_the_worse_side(low, high, expected):
    result = node_range(watch_log(low, high), 3.3)
    assert result["junction_excursion_v"] == pytest.approx(expected, abs=1e-12)
    assert result["lowest_node"] == "xdut.xi1.sp" and result["highest_node"] == "xdut.xi2.x2p"


def test_node_range_of_a_watch_that_measured_nothing_is_refused():
    _, report = node_watch(["xdut.a"])
    low = next(line for line in report if line.startswith("let node_low_v"))
    high = next(line for line in report if line.startswith("let node_high_v"))
    start_low, start_high = low.split("= ")[1], high.split("= ")[1]
    for log in (watch_log(low=start_low), watch_log(high=start_high), watch_log(start_low, start_high, "none", "none"),
                watch_log(lowest="none"), watch_log(highest="none")):
        with pytest.raises(MeasurementError):
            node_range(log, 3.3)


@pytest.mark.parametrize("log", [
    "", watch_log().replace("node_low_v = -2.000000e-01\n", ""), watch_log().replace("highest node xdut.xi2.x2p\n", ""),
    watch_log() + "node_high_v = 3.5\n", watch_log(low="low"), watch_log(low="nan"), watch_log(high="inf"),
    watch_log(low="0.5", high="0.2"),
])
def test_garbled_or_missing_node_watch_lines_are_refused(log):
    with pytest.raises(MeasurementError):
        node_range(log, 3.3)


def test_node_range_needs_a_rail():
    with pytest.raises(MeasurementError):
        node_range(watch_log(), math.nan)


def write_run(folder, log, times):
    (folder / "run.log").write_text(log)
    (folder / "steps.txt").write_text("".join(f"{time:.9e} 1.65\n" for time in times))


@pytest.mark.parametrize("times", [[0.0, 2e-15, 1e-9, 2e-9], [0.0, 1e-9, 2e-9, 2e-9 + 2e-15]])
def test_physical_gives_the_excursion_and_the_shortest_step_wherever_it_falls(tmp_path, times):
    write_run(tmp_path, watch_log("-0.25", "3.35"), times)
    result = physical(tmp_path, "run", 3.3, "steps.txt")
    assert result["junction_excursion_v"] == pytest.approx(0.25)
    assert result["min_step_ps"] == pytest.approx(0.002, rel=1e-3)


def test_physical_refuses_a_garbled_record_or_a_missing_log(tmp_path):
    write_run(tmp_path, watch_log(), [0.0, 2e-9, 1e-9])
    with pytest.raises(MeasurementError):
        physical(tmp_path, "run", 3.3, "steps.txt")
    (tmp_path / "steps.txt").write_text("time value\nnot numbers\n")
    with pytest.raises(MeasurementError):
        physical(tmp_path, "run", 3.3, "steps.txt")
    with pytest.raises(MeasurementError):
        physical(tmp_path, "missing", 3.3, "steps.txt")
