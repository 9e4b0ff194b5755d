import pytest

import json

from scripts.results_table import (abouts, at_crossings, crossing_misses, crossings, failed_rows, notes, read,
                                  report_of, table, worst)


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
    text = table([record(0.6, "ff_hot xin=0.5"), record(1.1, "tt xin=0")], "a test run", {}, set(), {})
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


NAMES = {"Largest RC.fs error": "rc_trim", "Common-mode margin": "pm_cm_ota1", "Cycles to settle": "startup"}
NOTE = """Some text.

| Row | Limit | ss_cold | ff_wcs_hot |
|---|---|---|---|
| Largest RC.fs error | at most 5 | 1.731 %, met on the schematic | 4.631 %, met on the schematic |
| Common-mode margin | at least 45 | 106.19 deg, met on the schematic | 114.22 deg, met on the schematic |
| Cycles to settle | at most 64 | 2, met on the schematic | 1, met on the schematic |
| Spread of something else | no limit | 20 ps, measured on the schematic (stretch) | 10 ps, measured on the schematic (stretch) |
"""


def test_crossings_give_each_row_its_figures_by_crossing():
    found = crossings(NOTE, NAMES)
    assert found["rc_trim"] == [(1.731, "%", "ss_cold"), (4.631, "%", "ff_wcs_hot")]
    assert found["startup"] == [(2.0, "", "ss_cold"), (1.0, "", "ff_wcs_hot")]
    assert set(found) == {"rc_trim", "pm_cm_ota1", "startup"}


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_crossing_in_both_orders(order):
    found = crossings(NOTE, NAMES)
    assert at_crossings(found["rc_trim"][::order], "max") == "4.631 %, ff_wcs_hot"
    assert at_crossings(found["pm_cm_ota1"][::order], "min") == "106.2 deg, ss_cold"
    assert at_crossings(found["startup"][::order], "max") == "2, ss_cold"
    assert at_crossings([], "max") == "not run"


def test_the_table_puts_the_crossing_beside_the_row():
    rc = {"row": "rc_trim", "where": "ff_hot", "value": "2.088", "unit": "%", "netlist": "schematic"}
    line = next(line for line in table([rc], "a test run", crossings(NOTE, NAMES), set(), {}).splitlines()
                if line.startswith("| rc_trim |"))
    assert line.endswith("| 2.088 % | ff_hot | schematic | 4.631 %, ff_wcs_hot |")


@pytest.mark.parametrize("order", [1, -1])
def test_a_crossing_without_a_figure_is_named_beside_the_worst(order):
    found = crossings(NOTE.replace("| 1.731 %, met on the schematic |", "| not measured |"), NAMES)
    assert found["rc_trim"] == [(None, "not measured", "ss_cold"), (4.631, "%", "ff_wcs_hot")]
    assert at_crossings(found["rc_trim"][::order], "max") == "4.631 %, ff_wcs_hot; not measured at ss_cold"
    assert at_crossings([(None, "not measured", "ss_cold")], "min") == "not measured at ss_cold"


def test_a_bench_left_out_at_crossings_is_named():
    found = crossings(NOTE.replace("| 2, met on the schematic | 1, met on the schematic |", "| not run | not run |"), NAMES)
    assert at_crossings(found["startup"], "max") == "not run at ss_cold, ff_wcs_hot"


@pytest.mark.parametrize("text", [
    "no table here",
    NOTE.replace("4.631 %, met", "not measured, met"),
    NOTE.replace("4.631 %, met", "high, met"),
    NOTE.replace("| 4.631 %, met on the schematic |", "|"),
    NOTE.replace("| Row | Limit | ss_cold | ff_wcs_hot |", "| Row | Limit |"),
    NOTE.replace("Largest RC.fs error", "A row of another kind").replace("Common-mode margin", "x").replace(
        "Cycles to settle", "y"),
])
def test_garbled_crossings_fail(text):
    with pytest.raises(SystemExit):
        crossings(text, NAMES)


def test_the_committed_crossings_note_reads():
    found = crossings(open("doc/crossings.md").read(), abouts())
    assert at_crossings(found["rc_trim"], "max").endswith("ss_wcs_hot")


def report(tmp_path, name, items):
    path = tmp_path / name
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"status": "open", "items": items}}}))
    return path


def test_failed_rows_are_those_the_report_judged_failed(tmp_path):
    first = report(tmp_path, "first.json", [{"name": "swing", "status": "pass"}, {"name": "psrr", "status": "fail"}])
    second = report(tmp_path, "second.json", [{"name": "rc_trim", "status": "fail"}])
    assert failed_rows([first]) == {"psrr"}
    assert failed_rows([first, second]) == failed_rows([second, first]) == {"psrr", "rc_trim"}


@pytest.mark.parametrize("text", [
    "", "{", "[]", json.dumps({"checks": {}}), json.dumps({"checks": {"spec": {"items": []}}}),
    json.dumps({"checks": {"spec": {"items": [{"name": "swing", "status": "open"}]}}}),
    json.dumps({"checks": {"spec": {"items": [{"status": "fail"}]}}}),
])
def test_garbled_reports_fail(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(SystemExit):
        failed_rows([path])


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        failed_rows([tmp_path / "report.json"])


def test_the_report_sits_beside_the_spec_folder():
    assert str(report_of("build/signoff/nosdmtrim/spec/values.csv")) == "build/signoff/nosdmtrim/report.json"


def test_crossing_misses_follow_the_cells_own_verdict():
    missed = NOTE.replace("4.631 %, met", "6.476 %, missed").replace("| 2, met on", "| 70, failed on")
    assert crossing_misses(missed, NAMES) == {"rc_trim": ["ff_wcs_hot"], "startup": ["ss_cold"]}
    assert crossing_misses(NOTE, NAMES) == {}


def test_notes_name_each_unmet_row_where_it_is_worst():
    values = [record(0.6, "ff_hot xin=0.5"), record(0.4, "ss_cold xin=0"), record(1.1, "tt xin=0")]
    text = "\n".join(notes(values, {"swing"}, {"rc_trim": ["ff_wcs_hot", "ss_wcs_hot"]}))
    assert "Unmet in these runs: swing at ss_cold xin=0." in text
    assert "Unmet at the crossings: rc_trim at ff_wcs_hot and ss_wcs_hot." in text
    assert "20 fF" in text
    clean = "\n".join(notes(values[::-1], set(), {}))
    assert "No row is unmet in these runs." in clean and "No row is unmet at the crossings." in clean


def test_the_table_carries_its_notes():
    text = table([record(0.6, "ff_hot xin=0.5")], "a test run", {}, {"swing"}, {})
    assert "Unmet in these runs: swing at ff_hot xin=0.5." in text
    assert text.index("Unmet") < text.index("<!-- end of results table -->")
