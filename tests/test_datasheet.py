import pytest

from nosdm.waves import MeasurementError
from scripts import datasheet


def test_a_run_without_values_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no values"):
        datasheet.read_values(tmp_path)


def test_a_garbled_values_table_is_refused(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row;where;value\nswing;tt;0.6\n")
    with pytest.raises(MeasurementError, match="not a table"):
        datasheet.read_values(tmp_path)


def test_printed_figures_are_read_and_other_lines_kept_out(tmp_path):
    (tmp_path / "command.log").write_text("trim_code = 14\nrc_nearest_code = 13\nsomething else\nsndr_db = 91.2\n")
    assert datasheet.printed(tmp_path) == {"trim_code": 14.0, "rc_nearest_code": 13.0, "sndr_db": 91.2}


def test_a_missing_bench_run_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no model run at tt"):
        datasheet.bench_folder(tmp_path, "model", "tt")


def test_results_give_every_row_with_its_source():
    records = [{"row": "model_sndr", "where": "ff_hot", "value": "89.5", "unit": "dB", "netlist": "extracted"},
               {"row": "model_sndr", "where": "tt", "value": "91.1", "unit": "dB", "netlist": "extracted"}]
    lines = datasheet.results(records, {"model_sndr"})
    line = next(line for line in lines if line.startswith("| model_sndr |"))
    assert "89.5 dB" in line and "ff_hot" in line and "| model | not run |" in line
    assert any(line.startswith("| swing |") and "not measured" in line for line in lines)
    assert "Unmet in these runs: model_sndr at ff_hot." in lines
