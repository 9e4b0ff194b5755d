import math

from nosdm import stress

RAN = {"corner": "tt", "xin": 0.5, "order": None, "seconds_per_cycle": 1.61, "min_step_ps": 4.78,
       "junction_excursion_v": 0.337, "swing_margin_v": 1.2, "power_mw": 0.621}
STOPPED = {"corner": "ff_hot", "xin": -0.9, "order": 2, "stop": {"time": 31.5e-6, "node": "xdut.clk"}}


def test_plan_covers_corners_inputs_and_orders():
    runs = stress.plan(["tt", "ss_cold", "ff_hot"], stress.INPUTS, stress.ORDERS)
    assert len(runs) == 63 and len({stress.name_of(run) for run in runs}) == 63
    assert {run["xin"] for run in runs} == set(stress.INPUTS) and min(stress.INPUTS) == -0.9 and max(stress.INPUTS) == 0.9


def test_rows():
    assert "STOP at 31.500 us, node xdut.clk" in stress.row(STOPPED)
    assert "ran, 1.61 s a cycle" in stress.row(RAN)
    unknown = dict(STOPPED, stop={"time": math.nan, "node": "ngspice exit 1"})
    assert "unknown time" in stress.row(unknown)
    assert "could not run" in stress.row(dict(RAN, error="no netlist"))


def test_summary_counts_stops_and_errors():
    stops, errors, text = stress.summary([RAN, STOPPED, dict(RAN, error="no netlist"), RAN])
    assert (stops, errors) == (1, 1)
    assert text == "4 runs: 2 ran through, 1 stopped, 1 could not run"
