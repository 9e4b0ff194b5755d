import pytest

from scripts.results_table import read, table, worst


def record(value, where):
    return {"row": "swing", "where": where, "value": str(value), "unit": "V", "netlist": "schematic"}


def test_worst_takes_the_least_of_a_minimum_row_in_both_orders():
    low, high = record(0.6, "ff_hot xin=0.5"), record(1.1, "tt xin=0")
    assert worst([low, high], "min") is low
    assert worst([high, low], "min") is low
    assert worst([high, low], "max") is high
    assert worst([low, high], "max") is high


def test_worst_refuses_an_unknown_direction():
    with pytest.raises(ValueError):
        worst([record(1, "tt")], "mean")


def test_table_names_the_corner_and_netlist():
    text = table([record(0.6, "ff_hot xin=0.5"), record(1.1, "tt xin=0")], "a test run")
    line = next(line for line in text.splitlines() if line.startswith("| swing |"))
    assert "0.6 V" in line and "ff_hot xin=0.5" in line and "schematic" in line
    assert "| psrr |" in text and "not measured" in text


def test_read_refuses_garbled_tables(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\nswing,tt,1.1,V,schematic\n")
    assert read([good])[0]["value"] == "1.1"
    bad = tmp_path / "bad.csv"
    bad.write_text("row,value\nswing,1.1\n")
    with pytest.raises(SystemExit):
        read([bad])
    word = tmp_path / "word.csv"
    word.write_text("row,where,value,unit,netlist\nswing,tt,high,V,schematic\n")
    with pytest.raises(SystemExit):
        read([word])
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(SystemExit):
        read([empty])


def test_read_refuses_a_table_with_only_its_header(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\nswing,tt,1.1,V,schematic\n")
    header = tmp_path / "header.csv"
    header.write_text("row,where,value,unit,netlist\n")
    for paths in ([header], [good, header], [header, good]):
        with pytest.raises(SystemExit, match="no values"):
            read(paths)


def test_model_and_logic_rows_name_their_source():
    from scripts.results_table import source
    assert source("model_sndr", {"netlist": "extracted"}) == "model"
    assert source("flow_setup", {"netlist": ""}) == "flow"
    assert source("swing", {"netlist": "extracted"}) == "extracted"
