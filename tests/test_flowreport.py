import json
import shutil
from pathlib import Path

import pytest

from nosdm.flowreport import count, drc_items, figures, metric, read_metrics
from nosdm.waves import MeasurementError

CASES = Path(__file__).parent / "cases" / "flow"


def flow_work(tmp_path, final=None, route=None):
    logs = tmp_path / "logs" / "ihp-sg13g2" / "sdm_ctrl" / "base"
    logs.mkdir(parents=True)
    for name, text in (("6_report.json", final), ("5_2_route.json", route)):
        if text is None:
            shutil.copy(CASES / name, logs / name)
        else:
            (logs / name).write_text(text)
    return tmp_path


def test_figures_of_a_flow(tmp_path):
    values = figures(flow_work(tmp_path), CASES / "drc_markers.lyrdb")
    assert values["setup_slack_ns"] == pytest.approx(494.309)
    assert values["hold_slack_ns"] == pytest.approx(0.104328)
    assert values["route_drc_errors"] == 3
    assert values["antenna_nets"] == 1
    assert values["drc_markers"] == 5
    assert values["violations"] == 9


def test_clean_drc_report_counts_nothing():
    assert drc_items(CASES / "drc_clean.lyrdb") == 0


def test_negative_slack_keeps_its_sign(tmp_path):
    metrics = json.loads((CASES / "6_report.json").read_text())
    metrics["finish__timing__setup__ws"] = -0.25
    metrics["finish__timing__hold__ws"] = -0.03
    values = figures(flow_work(tmp_path, final=json.dumps(metrics)), CASES / "drc_clean.lyrdb")
    assert values["setup_slack_ns"] == pytest.approx(-0.25)
    assert values["hold_slack_ns"] == pytest.approx(-0.03)
    assert values["violations"] == 4


@pytest.mark.parametrize("text", ["", "{\"finish__timing__setup__ws\": 494.3", "[1, 2]", "setup 494.3"])
def test_garbled_metrics_fail(tmp_path, text):
    path = tmp_path / "6_report.json"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_metrics(path)


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no metrics file"):
        read_metrics(tmp_path / "6_report.json")


@pytest.mark.parametrize("value", [None, "494.3", True, float("nan"), float("inf")])
def test_slack_that_is_no_number_fails(value):
    with pytest.raises(MeasurementError):
        metric({"finish__timing__setup__ws": value}, "finish__timing__setup__ws")


def test_missing_slack_fails(tmp_path):
    metrics = json.loads((CASES / "6_report.json").read_text())
    del metrics["finish__timing__hold__ws"]
    with pytest.raises(MeasurementError, match="finish__timing__hold__ws"):
        figures(flow_work(tmp_path, final=json.dumps(metrics)), CASES / "drc_clean.lyrdb")


@pytest.mark.parametrize("value", [-1, 2.5])
def test_count_that_is_no_count_fails(value):
    with pytest.raises(MeasurementError):
        count({"detailedroute__route__drc_errors": value}, "detailedroute__route__drc_errors")


def test_route_without_drc_count_fails(tmp_path):
    route = json.loads((CASES / "5_2_route.json").read_text())
    del route["detailedroute__route__drc_errors"]
    with pytest.raises(MeasurementError, match="detailedroute__route__drc_errors"):
        figures(flow_work(tmp_path, route=json.dumps(route)), CASES / "drc_clean.lyrdb")


def test_truncated_drc_report_fails():
    with pytest.raises(MeasurementError, match="not a KLayout report"):
        drc_items(CASES / "drc_truncated.lyrdb")


def test_drc_report_without_items_fails(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text("<report-database><categories/></report-database>")
    with pytest.raises(MeasurementError, match="no items"):
        drc_items(path)


def test_other_xml_is_no_drc_report(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text("<html><items/></html>")
    with pytest.raises(MeasurementError, match="top element html"):
        drc_items(path)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no DRC report"):
        drc_items(tmp_path / "drc.lyrdb")
